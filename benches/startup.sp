startup: bias and fvf_buffer from a supply ramped from zero in 10 us

.param strain=0 tramp=10u tstop=150u
.include $ROOT/benches/sensor.inc
vstrain strain 0 {strain}

* RAMPED SUPPLY AND HOLD
vsupply vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 1
vhold_source vhold_source 0 pwl(0 0 {tramp} {vdd - hold_drop})
rhold vhold_source vhold 100

* CELLS
xbias vdd 0 ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump bias
xbuffer vdd 0 ina inb vhold vbn out fvf_buffer

* LOADS
xdac_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0
esum sum_level 0 vsum 0 1
vsum_sense sum_level out 0

.control
set num_threads=1

* TRANSIENT FROM ZERO
save v(ina) v(inb) v(vhold) v(vdd) v(out) v(vsum)
tran 20n 150u 0 50n uic

* SETTLING
* Final levels are taken at the end of the run, and each input's last exit from a 0.1 mV band around
* its final level marks its settling time.
let final_a = v(ina)[length(v(ina)) - 1]
let final_b = v(inb)[length(v(inb)) - 1]
let error_a = abs(v(ina) - final_a)
let error_b = abs(v(inb) - final_b)
let settle_a = -1
let settle_b = -1
meas tran settle_a when error_a=1e-4 fall=last
meas tran settle_b when error_b=1e-4 fall=last
let measure_failures = 0
if settle_a < 0
  let measure_failures = measure_failures + 1
end
if settle_b < 0
  let measure_failures = measure_failures + 1
end
let settle_us = 1e6*settle_a
if settle_b > settle_a
  let settle_us = 1e6*settle_b
end
let start_vdd = v(vdd)[0]
let start_ina = v(ina)[0]
echo "start_vdd = $&start_vdd"
echo "start_ina = $&start_ina"
let final_ina = final_a
let final_inb = final_b
echo "final_ina = $&final_ina"
echo "final_inb = $&final_inb"
echo "settle_us = $&settle_us"
echo "measure_failures = $&measure_failures"
.endc

.end
