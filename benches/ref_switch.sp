ref_switch: reference currents steered to the held summing node in both bit states

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* BIAS
vbias_source bias_vdd 0 {vdd}
ibias_source bias_vdd ibias 2u
rbias_source bias_vdd ibias 1G
cbias_source bias_vdd ibias 1p
xbias bias_vdd 0 ibias vbn vbp vbn_ota vbn_cmp vsum vth vdump bias

* REFERENCE CURRENTS
irefp_source vdd irefp {iref}
rrefp_source vdd irefp 10G
crefp_source vdd irefp 1p
irefn_source irefn 0 {iref}
rrefn_source irefn 0 10G
crefn_source irefn 0 1p

* BIT DRIVE
vbit bit_source 0 0
vbitb bitb_source 0 {vdd}
rbit bit_source bit 1k
rbitb bitb_source bitb 1k

* SUMMING NODE
esum sum_level 0 vsum 0 1
vmeas sum_level sum 0

xswitch vdd 0 irefp irefn bit bitb sum vdump ref_switch

.control
set num_threads=1

* BOTH BIT STATES
* bit = 0 sources irefp into sum (op1), bit = 1 sinks irefn from it (op2).
op
let supply = v(vdd)
set supply_volts = "$&supply"
alter vbit dc = $supply_volts
alter vbitb dc = 0
op

* FIGURES
* vmeas carries the current from the held level into sum, so the sourced current reads negative.
let ip_na = -1e9*op1.i(vmeas)
let in_na = 1e9*op2.i(vmeas)
let balance_na = ip_na - in_na
let irefp_margin_mv = 1e3*(op1.v(vdd) - op1.v(irefp))
let irefn_level_mv = 1e3*op2.v(irefn)
let irefp_shift_mv = 1e3*(op2.v(irefp) - op1.v(irefp))
let irefn_shift_mv = 1e3*(op2.v(irefn) - op1.v(irefn))
let dump_offset_mv = 1e3*(op1.v(vdump) - op1.v(vsum))
echo "ip_na = $&ip_na"
echo "in_na = $&in_na"
echo "balance_na = $&balance_na"
echo "irefp_margin_mv = $&irefp_margin_mv"
echo "irefn_level_mv = $&irefn_level_mv"
echo "irefp_shift_mv = $&irefp_shift_mv"
echo "irefn_shift_mv = $&irefn_shift_mv"
echo "dump_offset_mv = $&dump_offset_mv"
.endc

.end
