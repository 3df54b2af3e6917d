* Sugrel channel

.subckt sugrel vdd vss ina inb vhold ibias irefp irefn clk t6 t5 t4 t3 t2 t1 t0 bit

* BIAS AND BUFFER
xbias vdd vss ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump bias
xbuffer vdd vss ina inb vhold vbn sum fvf_buffer

* TRIM AND REFERENCE
xdac vdd vss vbp t6 t5 t4 t3 t2 t1 t0 sum trim_dac
xswitch vdd vss irefp irefn bit bitb sum vdump ref_switch

* INTEGRATOR
* C_INT is eight 2.5 pF plates so that it tiles beside the OTA
xota vdd vss sum vsum vint vbn_ota ota
xcint1 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint2 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint3 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint4 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint5 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint6 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint7 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1
xcint8 sum vint sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 mult=1

* DECISION
* vth on the positive input and vint on the negative one, so bit = 1 while vint is below vth
xclock vdd vss clk phi1 phi1b phi2 phi2b clockgen
xcompare vdd vss vth vint phi1 phi2 decision decisionb vbn_cmp comparator
xflop vdd vss decision phi1b bit bitb dff

* ESTIMATED WIRE LOADS
csum sum vss 50f
cvint vint vss 30f
cbit bit vss 20f
cbitb bitb vss 10f

.ends sugrel
