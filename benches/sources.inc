* BENCH SOURCES AT A FIXED STRAIN
.param strain=0
.include supply.inc
.include sensor.inc
vstrain strain 0 {strain}
