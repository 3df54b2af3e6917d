startup: bias, fvf_buffer and trim_dac from a supply ramped from zero in 10 us

.param strain=0 tramp=10u tstop=150u
.include $ROOT/benches/sensor.inc
vstrain strain 0 {strain}

* RAMPED SUPPLY AND HOLD
* The dc values give the operating point that the transient must reach. The transient
* starts from zero with uic and follows the ramps.
vsupply vdd_source 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 1
vhold_source vhold_source 0 dc {vdd - hold_drop} pwl(0 0 {tramp} {vdd - hold_drop})
rhold vhold_source vhold 100

* TRIM PINS AT CODE 64
vt6 t6_source 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rt6 t6_source t6 1k
rt5 0 t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* CELLS
xbias vdd 0 ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump bias
xbuffer vdd 0 ina inb vhold vbn sum fvf_buffer
xdac vdd 0 vbp t6 t5 t4 t3 t2 t1 t0 sum trim_dac

* SUMMING NODE
* Held at vsum, as the integrator holds it. vsum_sense reads the current of the buffer and the DAC.
esum sum_level 0 vsum 0 1
vsum_sense sum_level sum 0

.control
set num_threads=1

* The summing-node current is the difference of two 1 uA halves, so the default tolerances
* leave the transient several nA off the operating point. 1e-5 brings it within 0.6 nA.
option reltol=1e-5 abstol=1e-14

* OPERATING POINT
op
let op_ina = v(ina)
let op_inb = v(inb)
let op_sum = i(vsum_sense)
set op_ina = "$&op_ina"
set op_inb = "$&op_inb"
set op_sum = "$&op_sum"

* TRANSIENT FROM ZERO
save v(ina) v(inb) v(vdd) v(vbp) i(vsum_sense)
tran 20n 150u 0 50n uic

* SETTLING
* The errors from the operating point go to scripts/startup_settle.py, which finds each level's last
* exit from its band, wherever it starts.
let error_a = v(ina) - $op_ina
let error_b = v(inb) - $op_inb
let error_sum = i(vsum_sense) - $op_sum
let last = length(time) - 1
wrdata startup.wave error_a error_b error_sum

* FIGURES
let start_vdd = v(vdd)[0]
let final_ina_error_mv = 1e3*(v(ina)[last] - $op_ina)
let final_inb_error_mv = 1e3*(v(inb)[last] - $op_inb)
let final_sum_error_na = 1e9*(i(vsum_sense)[last] - $op_sum)
echo "start_vdd = $&start_vdd"
echo "final_ina_error_mv = $&final_ina_error_mv"
echo "final_inb_error_mv = $&final_inb_error_mv"
echo "final_sum_error_na = $&final_sum_error_na"
.endc

.end
