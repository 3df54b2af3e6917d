* ff_hot
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.option seed=1
.temp 70
.param vdd=1.6
.param hold_drop=0.15
.param iref=2e-07
.param fclk=100000.0
.param rsensor=10000.0
.param sensor_tc=0.002
.param cpin=2e-12
