fvf_loop: follower loops of fvf_buffer, opened at ya and yb by shunt injection

.include $ROOT/benches/sources.inc

* CELLS
xbias vdd 0 ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump bias
xbuffer vdd 0 ina inb vhold vbn out fvf_buffer

* LOADS
* The trim DAC loads vbp and shares the summing node, which is held at vsum. Its trim pins
* sit at code 64 through 1 kOhm.
xdac vdd 0 vbp t6 t5 t4 t3 t2 t1 t0 out trim_dac
vt6 t6_source 0 {vdd}
rt6 t6_source t6 1k
rt5 0 t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
esum sum_level 0 vsum 0 1
vsum_sense sum_level out 0

* LOOP PROBES
* A current injected at a loop's high-impedance node gives the closed-loop impedance there. Shorting
* the node that drives the loop's next gate in AC opens the loop, and then T = Z_open / Z_closed - 1.
* Loops a and b are the followers, r the replica that sets vg, s the level shift that sets pg.
vprobe_a probe_a xbuffer.ya 0
vprobe_b probe_b xbuffer.yb 0
vprobe_r probe_r xbuffer.r 0
vprobe_s probe_s xbuffer.pa 0
iprobe_a 0 probe_a dc 0 ac 0
iprobe_b 0 probe_b dc 0 ac 0
iprobe_r 0 probe_r dc 0 ac 0
iprobe_s 0 probe_s dc 0 ac 0
cshort_a ina 0 1e-18
cshort_b inb 0 1e-18
cshort_r xbuffer.vg 0 1e-18
cshort_s xbuffer.pg 0 1e-18

.control
set num_threads=1

* OPERATING POINT
op
let hold_error_mv = 1e3*max(abs(v(ina) - v(vhold)), abs(v(inb) - v(vhold)))
echo "hold_error_mv = $&hold_error_mv"

* LOOP GAINS
set failures = 0
foreach loop a b r s
  alter iprobe_$loop acmag = 1
  ac dec 40 1k 1g
  set closed = $curplot
  let z_closed = v(probe_$loop)
  alter cshort_$loop = 1
  ac dec 40 1k 1g
  let loop_gain = v(probe_$loop)/{$closed}.z_closed - 1
  let magnitude = abs(loop_gain)
  let phase = 180/pi*cph(loop_gain)
  let ugf = -1
  meas ac ugf when magnitude=1 fall=1
  let phase_ugf = 1000
  if ugf > 0
    meas ac phase_ugf find phase at=$&ugf
  end
  if phase_ugf = 1000
    let failures_now = $failures + 1
    set failures = "$&failures_now"
  end
  let margin = 180 + phase_ugf
  let dc_gain = magnitude[0]
  set ugf_$loop = "$&ugf"
  set pm_$loop = "$&margin"
  set dc_gain_$loop = "$&dc_gain"
  alter cshort_$loop = 1e-18
  alter iprobe_$loop acmag = 0
end

* FIGURES
* Vectors stay in their own plots, so the results were carried over as variables.
let measure_failures = $failures
let pm_a = $pm_a
let pm_b = $pm_b
let pm_deg = pm_a
let ugf_hz = $ugf_a
if pm_b < pm_a
  let pm_deg = pm_b
  let ugf_hz = $ugf_b
end
let loop_gain_db = 20*log10(min($dc_gain_a, $dc_gain_b))
let pm_replica_deg = $pm_r
let pm_shift_deg = $pm_s
echo "pm_a_deg = $&pm_a"
echo "pm_b_deg = $&pm_b"
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "loop_gain_db = $&loop_gain_db"
echo "pm_replica_deg = $&pm_replica_deg"
echo "pm_shift_deg = $&pm_shift_deg"
echo "measure_failures = $&measure_failures"
.endc

.end
