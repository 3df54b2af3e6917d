* SUPPLY AND HOLD
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhold_source vhold_source 0 {vdd - hold_drop}
rhold vhold_source vhold 100
