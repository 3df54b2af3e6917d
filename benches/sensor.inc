* SENSOR ELEMENTS
* Each element conducts v/R with R = rsensor (1 + baseline) (1 + strain) (1 + tc (T - 27)), read by a
* 0 V source on its bench side. The active element's strain is the voltage of node strain.
.param baseline_a=0 baseline_b=0 ibias_nom=2u
vmeas_active vdd active_top 0
bactive active_top ina i = v(active_top, ina) / (rsensor * (1 + baseline_a) * (1 + v(strain)) * (1 + sensor_tc * (temper - 27)))
cpin_active ina 0 {cpin}
vmeas_reference vdd reference_top 0
breference reference_top inb i = v(reference_top, inb) / (rsensor * (1 + baseline_b) * (1 + sensor_tc * (temper - 27)))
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
