dac_alone: trim_dac steps from a bench reference current, out held 0.35 V below vdd

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* REFERENCE
* The bias block sinks 1 uA from vbp, so the bench does the same into the DAC's own diode.
ibp_sink vbp 0 1u
rbp_sink vbp 0 1G
cbp_sink vbp 0 1p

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

* SUMMING NODE HELD 0.35 V BELOW VDD
vout_level out_level 0 {vdd - 0.35}
vmeas out_level out 0

xdac vdd 0 vbp t6 t5 t4 t3 t2 t1 t0 out trim_dac

.control
set num_threads=1

* Each bit alone against all bits low gives every code, since out is held.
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

* WEIGHTS
* Current into out is -i(vmeas). Each op is its own plot, op1 with every bit low.
let base = -op1.i(vmeas)
let weight = vector(7)
let weight[0] = -op2.i(vmeas) - base
let weight[1] = -op3.i(vmeas) - base
let weight[2] = -op4.i(vmeas) - base
let weight[3] = -op5.i(vmeas) - base
let weight[4] = -op6.i(vmeas) - base
let weight[5] = -op7.i(vmeas) - base
let weight[6] = -op8.i(vmeas) - base
let mid_code = -op8.i(vmeas)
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
    if rest - 2*floor(rest/2) = 1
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

* FIGURES
let lsb_na = lsb*1e9
let step_max_lsb = step_max/lsb
let step_min_lsb = step_min/lsb
let mid_code_na = mid_code*1e9
let supply_ua = supply_current*1e6
echo "lsb_na = $&lsb_na"
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "mid_code_na = $&mid_code_na"
echo "supply_ua = $&supply_ua"

.endc

.end
