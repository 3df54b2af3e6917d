buffer_alone: difference-current gain of fvf_buffer from bench sources alone

.include $ROOT/benches/supply.inc
.include $ROOT/benches/sensor.inc
vstrain strain 0 0

* BIAS
* 1 uA into a diode sized as the bias block's vbn diode
ibn_source vdd vbn 1u
rbn_source vdd vbn 1G
xbias_diode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* CELL
xbuffer vdd 0 ina inb vhold vbn out fvf_buffer

* SUMMING NODE HELD 0.35 V BELOW VDD
vout_level out_level 0 {vdd - 0.35}
vmeas_out out_level out 0

.control
set num_threads=1
dc vstrain -0.01 0.01 0.01
let difference = i(vmeas_reference) - i(vmeas_active)
let delivered = -i(vmeas_out)
let gain = (delivered[2] - delivered[0]) / (difference[2] - difference[0])
let offset_na = 1e9 * (delivered[1] - difference[1])
echo "gain = $&gain"
echo "offset_na = $&offset_na"
.endc

.end
