* ota_loop: integrator OTA with the loop broken at its inverting input

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS
* The bias diode has its own supply so that supply_ua counts the integrator's OTA alone.
vbias_supply bias_top 0 {vdd}
ibias bias_top vbn 1u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
vsum_level vsum 0 {vdd - 0.35}

* INTEGRATOR
* The 1 TH inductors close the loop at DC only, so the integrator sits at vsum. The AC drive reaches inn
* through 1 F, and the loop gain is read from sum back to inn.
xloop vdd 0 inn vsum out vbn ota
xcint sum out sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
csum sum 0 2p
cload out 0 10f
lhold out sum 1T
lbreak sum inn 1T
cbreak drive inn 1
vdrive drive 0 dc 0 ac 1

* OPEN-LOOP GAIN
* Its own supply keeps it out of supply_ua.
vopen_supply open_top 0 {vdd}
xopen open_top 0 open_inn vsum open_out vbn ota
cload_open open_out 0 10f
lopen open_out open_shift 1T
vshift open_shift open_inn dc 0
copen drive open_inn 1

* PAIR REPLICAS
* Each copies one input device (M1, M2 in ota) at its own terminal levels, so its V_dsat can be read here.
eda replica_da 0 xloop.fa 0 1
eta replica_ta 0 xloop.tail 0 1
xreplica_a replica_da vsum replica_ta 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
edb replica_db 0 xloop.fb 0 1
etb replica_tb 0 xloop.tail 0 1
xreplica_b replica_db vsum replica_tb 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.control
set num_threads=1

* OPERATING POINT
op
let margin_a = v(xloop.fa) - v(xloop.tail) - @m.xreplica_a.msky130_fd_pr__nfet_01v8[vdsat]
let margin_b = v(xloop.fb) - v(xloop.tail) - @m.xreplica_b.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin = margin_a
if margin_b < pair_margin
  let pair_margin = margin_b
end
let offset_mv = (v(out) - v(vsum))*1e3
let supply_ua = -i(vsupply)*1e6
* Vectors do not carry over from the operating point's plot.
set pair_margin_v = "$&pair_margin"
set offset_mv = "$&offset_mv"
set supply_ua = "$&supply_ua"

* LOOP GAIN
ac dec 20 1m 100meg
let loop = -v(sum)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let open_db = db(v(open_out)/v(open_inn))
let measure_failures = 0
let ugf = -1
meas ac ugf when loop_db=0 fall=last
if ugf = -1
  let measure_failures = measure_failures + 1
end
let phase_ugf = 1000
meas ac phase_ugf find loop_phase at=$&ugf
if phase_ugf = 1000
  let measure_failures = measure_failures + 1
end
let phase_low = 1000
meas ac phase_low find loop_phase at=10
if phase_low = 1000
  let measure_failures = measure_failures + 1
end
let dc_gain = -1000
meas ac dc_gain find open_db at=1m
if dc_gain = -1000
  let measure_failures = measure_failures + 1
end

* FIGURES
* cph can pick up turns of 360 degrees below 1 Hz, where the inductors hand over to C_INT. The phase is
* referred to its value at 10 Hz, which lies between 0 and -180 degrees in the integrator.
let turns = floor((phase_low + 180)/360)
let pm = 180 + phase_ugf - 360*turns
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "dc_gain_db = $&dc_gain"
echo "pair_margin_v = $pair_margin_v"
echo "supply_ua = $supply_ua"
echo "offset_mv = $offset_mv"
set measure_failures = "$&measure_failures"

* OUTPUT SWING
* vshift moves the follower's output away from vsum. The swing is the output range over which the OTA's
* incremental gain stays above 60 dB. The small input steps need the tighter tolerances.
option reltol=1e-6 vntol=1e-9
dc vshift -1.6 0.45 10m
let local_db = db(abs(deriv(v(open_out)))/(abs(deriv(v(open_inn))) + 1e-15) + 1e-6)
let swing_failures = 0
let swing_low = -1
meas dc swing_low find v(open_out) when local_db=60 rise=1
if swing_low = -1
  let swing_failures = swing_failures + 1
end
let swing_high = -1
meas dc swing_high find v(open_out) when local_db=60 fall=last
if swing_high = -1
  let swing_failures = swing_failures + 1
end
let measure_failures = $measure_failures + swing_failures
echo "swing_low_v = $&swing_low"
echo "swing_high_v = $&swing_high"
echo "measure_failures = $&measure_failures"
.endc

.end
