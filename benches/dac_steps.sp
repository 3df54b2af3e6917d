* dac_steps: trim_dac steps with out held at vsum

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* BIAS
* The bias block has its own supply so that supply_ua counts the DAC alone.
vbias_supply bias_vdd 0 {vdd}
ibias_source bias_vdd ibias 2u
rbias_source bias_vdd ibias 1G
cbias_source bias_vdd ibias 1p
xbias bias_vdd 0 ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump bias

* TRIM PINS
vt6 t6_source 0 0
vt5 t5_source 0 0
vt4 t4_source 0 0
vt3 t3_source 0 0
vt2 t2_source 0 0
vt1 t1_source 0 0
vt0 t0_source 0 0
rt6 t6_source t6 1k
rt5 t5_source t5 1k
rt4 t4_source t4 1k
rt3 t3_source t3 1k
rt2 t2_source t2 1k
rt1 t1_source t1 1k
rt0 t0_source t0 1k

* SUMMING NODE
* Held at the bias block's vsum, as the integrator holds it in the channel.
esum sum 0 vsum 0 1
vmeas out sum 0

xdac vdd 0 vbp t6 t5 t4 t3 t2 t1 t0 out trim_dac

.control
set num_threads=1

* Because out is held, each bit's current adds independently: one run with every bit low
* and one with each bit alone give all 128 codes.
op
let supply = v(vdd)
set supply_volts = "$&supply"
alter vt0 dc = $supply_volts
op
alter vt0 dc = 0
alter vt1 dc = $supply_volts
op
alter vt1 dc = 0
alter vt2 dc = $supply_volts
op
alter vt2 dc = 0
alter vt3 dc = $supply_volts
op
alter vt3 dc = 0
alter vt4 dc = $supply_volts
op
alter vt4 dc = 0
alter vt5 dc = $supply_volts
op
alter vt5 dc = 0
alter vt6 dc = $supply_volts
op
alter vt6 dc = 0

* Every op starts its own plot (op1 to op8), so the results are read by plot name.
let base = op1.i(vmeas)
let weight = vector(7)
let weight[0] = op2.i(vmeas) - base
let weight[1] = op3.i(vmeas) - base
let weight[2] = op4.i(vmeas) - base
let weight[3] = op5.i(vmeas) - base
let weight[4] = op6.i(vmeas) - base
let weight[5] = op7.i(vmeas) - base
let weight[6] = op8.i(vmeas) - base
let zero_code = op8.i(vmeas)
let supply_current = -op8.i(vsupply)

* STEPS
let lsb = 0
let b = 0
while b < 7
  let lsb = lsb + weight[b]
  let b = b + 1
end
let lsb = lsb/127
let step_max = -1
let step_min = 1
let code = 0
while code < 127
  let step = 0
  let b = 0
  let rest = code
  while b < 7
    let low = rest - 2*floor(rest/2)
    if low = 1
      let step = step - weight[b]
    else
      let step = step + weight[b]
      let b = 7
    end
    let rest = floor(rest/2)
    let b = b + 1
  end
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end

* CURRENT BY CODE
* For the datasheet's plot: code and current (A) in dac_codes.txt
let code_number = vector(128)
let code_current = base + 0*code_number
let code = 0
while code < 128
  let rest = code
  let b = 0
  while b < 7
    if rest - 2*floor(rest/2) = 1
      let code_current[code] = code_current[code] + weight[b]
    end
    let rest = floor(rest/2)
    let b = b + 1
  end
  let code = code + 1
end
setscale code_number
wrdata dac_codes.txt code_number code_current

* FIGURES
let lsb_na = lsb*1e9
let step_max_lsb = step_max/lsb
let step_min_lsb = step_min/lsb
let zero_code_na = zero_code*1e9
let full_scale_na = 127*lsb*1e9
let code0_na = base*1e9
let supply_ua = supply_current*1e6
echo "lsb_na = $&lsb_na"
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "zero_code_na = $&zero_code_na"
echo "full_scale_na = $&full_scale_na"
echo "code0_na = $&code0_na"
echo "supply_ua = $&supply_ua"

.endc

.end
