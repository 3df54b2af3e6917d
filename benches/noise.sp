noise: buffer, trim DAC, reference switch and integrator, referred to the summing-node current

* SUPPLY AND HOLD
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhold_source vhold_source 0 {vdd - hold_drop}
rhold vhold_source vhold 100

* SENSOR ELEMENTS
* Plain resistors with the elements' value and temperature coefficient, because the behavioural elements
* of the other benches make no noise.
ractive vdd ina {rsensor} tc1={sensor_tc}
rreference vdd inb {rsensor} tc1={sensor_tc}
cpin_active ina 0 {cpin}
cpin_reference inb 0 {cpin}

* BIAS AND REFERENCE CURRENTS
ibias_source vdd ibias 2u
rbias_source vdd ibias 1G
cbias_source vdd ibias 1p
irefp_source vdd irefp {iref}
rrefp_source vdd irefp 10G
crefp_source vdd irefp 1p
irefn_source irefn 0 {iref}
rrefn_source irefn 0 10G
crefn_source irefn 0 1p

* TRIM PINS AT CODE 64
vt6 t6_source 0 {vdd}
rt6 t6_source t6 1k
rt5 0 t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k

* HELD BIT
vbit bit_source 0 {vdd}
rbit bit_source bit 1k
vbitb bitb_source 0 0
rbitb bitb_source bitb 1k

* CELLS
xbias vdd 0 ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump bias
xbuffer vdd 0 ina inb vhold vbn sum fvf_buffer
xdac vdd 0 vbp t6 t5 t4 t3 t2 t1 t0 sum trim_dac
xswitch vdd 0 irefp irefn bit bitb sum vdump ref_switch

* INTEGRATOR
* C_INT as in the channel. The 1 TH inductor carries the held bit's net current and sets the operating
* point. Every current into sum sees the same feedback, so the inductor does not move the input-referred
* figure, and it only takes an eighth of the OTA's own noise current at 0.1 Hz, where that term is negligible.
xota vdd 0 sum vsum vint vbn_ota ota
xcint1 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint2 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint3 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint4 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint5 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint6 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint7 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint8 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
ldc vint sum 1T
csum sum 0 50f
cvint vint 0 30f

* COMPARATOR AS LOAD
* Held in its reset phase (phi2 high), so its latch stays defined at the operating point
xcompare vdd 0 vth vint phi1 phi2 decision decisionb vbn_cmp comparator
vphi1 phi1_source 0 0
rphi1 phi1_source phi1 1k
vphi2 phi2_source 0 {vdd}
rphi2 phi2_source phi2 1k

* TEST CURRENT
* Output noise at vint over the gain from itest gives the noise as a current into the summing node.
itest 0 sum dc 0 ac 1

* KLU breaks the noise analysis.
.option sparse

* LEVELS FOR THE CONTROL SECTION
vclock_level clock_level 0 {fclk}
vreference_level reference_level 0 {iref}

.control
set num_threads=1

* OPERATING POINT
op
let supply = v(vdd_source)
set supply_volts = "$&supply"

* BOTH BIT STATES
* Each noise run starts two plots, the densities (noise1, noise3) and their plain totals.
noise v(vint) itest dec 40 0.1 1meg 1
alter vbit dc=0
alter vbitb dc=$supply_volts
noise v(vint) itest dec 40 0.1 1meg 1

* DENSITY
* The worse state at each frequency, in A^2/Hz
let f = noise1.frequency
let high = noise1.inoise_spectrum^2
let low = noise3.inoise_spectrum^2
let density = high*(high ge low) + low*(low gt high)
let points = length(f)

* SENSOR SHARE
* Zero if the elements make no noise. Point 120 is 100 Hz at 40 points a decade from 0.1 Hz.
let sensor = (noise1.onoise_ractive^2 + noise1.onoise_rreference^2)/noise1.onoise_spectrum^2
let sensor_share_pct = 100*sensor[120]
echo "sensor_share_100hz_pct = $&sensor_share_pct"

* WINDOWED INTEGRALS
* A count of n clocks averages the current over T = n/fclk, so the density is weighted by sinc^2(f T).
* Above 4/T the lobes are finer than the frequency grid, and their mean 1/(2 (pi f T)^2) stands in.
let period = 1/op1.v(clock_level)
let reference = op1.v(reference_level)
let df = f[1,points-1] - f[0,points-2]

let x = pi*f*256*period
let power = density*((sin(x)/x)^2*(x lt 4*pi) + 0.5/x^2*(x ge 4*pi))
let area = mean((power[1,points-1] + power[0,points-2])*df/2)*(points - 1)
let noise_256_na = sqrt(area)*1e9
let noise_256_counts = noise_256_na/(2e9*reference/256)

let x = pi*f*1024*period
let power = density*((sin(x)/x)^2*(x lt 4*pi) + 0.5/x^2*(x ge 4*pi))
let area = mean((power[1,points-1] + power[0,points-2])*df/2)*(points - 1)
let noise_1024_na = sqrt(area)*1e9
let noise_1024_counts = noise_1024_na/(2e9*reference/1024)

echo "noise_256_na = $&noise_256_na"
echo "noise_256_counts = $&noise_256_counts"
echo "noise_1024_na = $&noise_1024_na"
echo "noise_1024_counts = $&noise_1024_counts"

* DENSITY TABLE
* For the datasheet's plot: frequency (Hz) and the worse state's density (A/sqrt(Hz)) in noise_density.txt
let density_root = sqrt(density)
setscale f
wrdata noise_density.txt density_root
.endc

.end
