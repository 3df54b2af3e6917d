* SUPPLY AND HOLD
.param baseline_a=0 baseline_b=0 strain=0 ibias_nom=2u
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhold_source vhold_source 0 {vdd - hold_drop}
rhold vhold_source vhold 100

* SENSOR ELEMENTS
* Each element is read by a 0 V source on its bench side. The shared coefficient is referred to 27 C.
vmeas_active vdd active_top 0
ractive active_top ina {rsensor*(1+baseline_a)*(1+strain)} tc1={sensor_tc}
cpin_active ina 0 {cpin}
vmeas_reference vdd reference_top 0
rreference reference_top inb {rsensor*(1+baseline_b)} tc1={sensor_tc}
cpin_reference inb 0 {cpin}

* BIAS CURRENT
ibias_source vdd ibias {ibias_nom}
rbias_source vdd ibias 1G
cbias_source vdd ibias 1p

* REFERENCE CURRENTS
* Precision sources of 10 GOhm and 1 pF, each returned to its own rail
irefp_source vdd irefp {iref}
rrefp_source vdd irefp 10G
crefp_source vdd irefp 1p
irefn_source irefn 0 {iref}
rrefn_source irefn 0 10G
crefn_source irefn 0 1p
