v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 400 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -100 -180 0 1 {name=p3 lab=vbp}
C {devices/iopin.sym} 560 140 1 0 {name=p4 lab=t6}
C {devices/iopin.sym} 860 140 1 0 {name=p5 lab=t5}
C {devices/iopin.sym} 1160 140 1 0 {name=p6 lab=t4}
C {devices/iopin.sym} 1460 140 1 0 {name=p7 lab=t3}
C {devices/iopin.sym} 1760 140 1 0 {name=p8 lab=t2}
C {devices/iopin.sym} 2060 140 1 0 {name=p9 lab=t1}
C {devices/iopin.sym} 2360 140 1 0 {name=p10 lab=t0}
C {devices/iopin.sym} 2600 200 0 0 {name=p11 lab=out}
N -100 -300 2640 -300 {lab=vdd}
N -100 400 460 400 {lab=vss}
N -100 -180 2440 -180 {lab=vbp}
N 420 200 2600 200 {lab=out}
T {REFERENCE} 0 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MR[15:0]
W=153.85
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {vbp diode, 16 x W=153.85 (61.5 unit widths)
at 1 uA. Narrower than 63.7 units because a
unit at 0.35 V of V_SD carries 3.5% less than
the diode, so the unit lands on 15.7 nA at tt} -60 -480 0 0 0.2 0.2 {}
N 20 -270 20 -300 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -240 40 -270 {lab=vdd}
N 40 -270 20 -270 {lab=vdd}
N -20 -240 -40 -240 {lab=vbp}
N -40 -240 -40 -180 {lab=vbp}
N 20 -210 20 -180 {lab=vbp}
N 100 -180 100 -150 {lab=vbp}
C {devices/capa.sym} 100 -120 0 0 {name=C1 m=1 value=50f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=MC[3:0]
W=153.85
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {copy of 4 diode
devices, 250 nA} 240 -340 0 0 0.2 0.2 {}
N 220 -270 220 -300 {lab=vdd}
N 220 -240 240 -240 {lab=vdd}
N 240 -240 240 -270 {lab=vdd}
N 240 -270 220 -270 {lab=vdd}
N 180 -240 160 -240 {lab=vbp}
N 160 -240 160 -180 {lab=vbp}
N 220 -210 220 40 {lab=nref}
N 220 40 220 170 {lab=nref}
N 220 170 220 230 {lab=nref}
N 220 40 300 40 {lab=nref}
N 300 40 300 70 {lab=nref}
C {devices/capa.sym} 300 100 0 0 {name=C2 m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 300 130 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MND
W=4.11
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {sink diode and 4 x W=4 sink, 64 units from
the 250 nA copy. The diode is 2.75% wide so
that the front end nulls at code 64 at tt,
within 0.1 LSB. Mismatch here is only
offset, which the trim removes} -120 440 0 0 0.2 0.2 {}
N 180 260 160 260 {lab=nref}
N 160 260 160 170 {lab=nref}
N 160 170 220 170 {lab=nref}
N 220 290 220 400 {lab=vss}
N 220 260 240 260 {lab=vss}
N 240 260 240 290 {lab=vss}
N 240 290 220 290 {lab=vss}
N 160 260 160 320 {lab=nref}
N 160 320 360 320 {lab=nref}
N 360 320 360 260 {lab=nref}
N 360 260 380 260 {lab=nref}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MS[3:0]
W=4
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 230 420 200 {lab=out}
N 420 290 420 400 {lab=vss}
N 420 260 440 260 {lab=vss}
N 440 260 440 290 {lab=vss}
N 440 290 420 290 {lab=vss}
N 2560 200 2560 210 {lab=out}
C {devices/capa.sym} 2560 240 0 0 {name=C3 m=1 value=20f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 2560 270 0 0 {name=l3 sig_type=std_logic lab=vss}
T {BINARY GROUPS} 600 -380 0 0 0.4 0.4 {}
T {units W=40 L=8. 320 um2 keeps the unit sigma
near 0.5%, as the 63 to 64 step carries the
mismatch of all 127 units. Biased near threshold,
so 0.35 V of V_SD keeps them saturated} 700 -480 0 0 0.2 0.2 {}
T {steering pairs W=0.5 x units, L=0.5. Every
group sees the same 1 mV drop, because the
units lose 0.1% of current for every 10 mV of
V_SD. An inverter makes each bit's complement} 1400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -240 0 0 {name=MU6[63:0]
W=40
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 700 -270 700 -300 {lab=vdd}
N 700 -240 720 -240 {lab=vdd}
N 720 -240 720 -270 {lab=vdd}
N 720 -270 700 -270 {lab=vdd}
N 660 -240 640 -240 {lab=vbp}
N 640 -240 640 -180 {lab=vbp}
N 700 -210 700 -170 {lab=s6}
N 700 -170 700 -100 {lab=s6}
N 700 -100 700 -80 {lab=s6}
N 700 -100 800 -100 {lab=s6}
N 800 -100 800 -80 {lab=s6}
N 700 -170 750 -170 {lab=s6}
C {devices/capa.sym} 750 -140 0 0 {name=C4 m=1 value=18f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 750 -110 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=MIP6
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 -110 620 -130 {lab=vdd}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 620 -80 640 -80 {lab=vdd}
C {devices/lab_pin.sym} 640 -80 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=MIN6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 50 620 70 {lab=vss}
C {devices/lab_pin.sym} 620 70 0 0 {name=l7 sig_type=std_logic lab=vss}
N 620 20 640 20 {lab=vss}
C {devices/lab_pin.sym} 640 20 0 1 {name=l8 sig_type=std_logic lab=vss}
N 620 -50 620 -10 {lab=tb6}
N 620 -50 660 -50 {lab=tb6}
N 580 -80 560 -80 {lab=t6}
N 560 -80 560 20 {lab=t6}
N 560 20 580 20 {lab=t6}
N 560 20 560 100 {lab=t6}
N 560 100 560 140 {lab=t6}
N 560 100 750 100 {lab=t6}
N 750 100 750 -50 {lab=t6}
N 750 -50 760 -50 {lab=t6}
C {sky130_fd_pr/pfet_01v8.sym} 680 -50 0 0 {name=MO6
W=32
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 700 -50 725 -50 {lab=vdd}
C {devices/lab_pin.sym} 725 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 700 -20 700 200 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 780 -50 0 0 {name=MD6
W=32
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 800 -50 820 -50 {lab=vdd}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 800 -20 800 0 {lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 -240 0 0 {name=MU5[31:0]
W=40
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1000 -270 1000 -300 {lab=vdd}
N 1000 -240 1020 -240 {lab=vdd}
N 1020 -240 1020 -270 {lab=vdd}
N 1020 -270 1000 -270 {lab=vdd}
N 960 -240 940 -240 {lab=vbp}
N 940 -240 940 -180 {lab=vbp}
N 1000 -210 1000 -170 {lab=s5}
N 1000 -170 1000 -100 {lab=s5}
N 1000 -100 1000 -80 {lab=s5}
N 1000 -100 1100 -100 {lab=s5}
N 1100 -100 1100 -80 {lab=s5}
N 1000 -170 1050 -170 {lab=s5}
C {devices/capa.sym} 1050 -140 0 0 {name=C5 m=1 value=10f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1050 -110 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=MIP5
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 -110 920 -130 {lab=vdd}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 920 -80 940 -80 {lab=vdd}
C {devices/lab_pin.sym} 940 -80 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=MIN5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 50 920 70 {lab=vss}
C {devices/lab_pin.sym} 920 70 0 0 {name=l15 sig_type=std_logic lab=vss}
N 920 20 940 20 {lab=vss}
C {devices/lab_pin.sym} 940 20 0 1 {name=l16 sig_type=std_logic lab=vss}
N 920 -50 920 -10 {lab=tb5}
N 920 -50 960 -50 {lab=tb5}
N 880 -80 860 -80 {lab=t5}
N 860 -80 860 20 {lab=t5}
N 860 20 880 20 {lab=t5}
N 860 20 860 100 {lab=t5}
N 860 100 860 140 {lab=t5}
N 860 100 1050 100 {lab=t5}
N 1050 100 1050 -50 {lab=t5}
N 1050 -50 1060 -50 {lab=t5}
C {sky130_fd_pr/pfet_01v8.sym} 980 -50 0 0 {name=MO5
W=16
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1000 -50 1025 -50 {lab=vdd}
C {devices/lab_pin.sym} 1025 -50 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1000 -20 1000 200 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -50 0 0 {name=MD5
W=16
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1100 -50 1120 -50 {lab=vdd}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 1100 -20 1100 0 {lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -240 0 0 {name=MU4[15:0]
W=40
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1300 -270 1300 -300 {lab=vdd}
N 1300 -240 1320 -240 {lab=vdd}
N 1320 -240 1320 -270 {lab=vdd}
N 1320 -270 1300 -270 {lab=vdd}
N 1260 -240 1240 -240 {lab=vbp}
N 1240 -240 1240 -180 {lab=vbp}
N 1300 -210 1300 -170 {lab=s4}
N 1300 -170 1300 -100 {lab=s4}
N 1300 -100 1300 -80 {lab=s4}
N 1300 -100 1400 -100 {lab=s4}
N 1400 -100 1400 -80 {lab=s4}
N 1300 -170 1350 -170 {lab=s4}
C {devices/capa.sym} 1350 -140 0 0 {name=C6 m=1 value=6f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1350 -110 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MIP4
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 -110 1220 -130 {lab=vdd}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l21 sig_type=std_logic lab=vdd}
N 1220 -80 1240 -80 {lab=vdd}
C {devices/lab_pin.sym} 1240 -80 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=MIN4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 50 1220 70 {lab=vss}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l23 sig_type=std_logic lab=vss}
N 1220 20 1240 20 {lab=vss}
C {devices/lab_pin.sym} 1240 20 0 1 {name=l24 sig_type=std_logic lab=vss}
N 1220 -50 1220 -10 {lab=tb4}
N 1220 -50 1260 -50 {lab=tb4}
N 1180 -80 1160 -80 {lab=t4}
N 1160 -80 1160 20 {lab=t4}
N 1160 20 1180 20 {lab=t4}
N 1160 20 1160 100 {lab=t4}
N 1160 100 1160 140 {lab=t4}
N 1160 100 1350 100 {lab=t4}
N 1350 100 1350 -50 {lab=t4}
N 1350 -50 1360 -50 {lab=t4}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -50 0 0 {name=MO4
W=8
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1300 -50 1325 -50 {lab=vdd}
C {devices/lab_pin.sym} 1325 -50 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1300 -20 1300 200 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -50 0 0 {name=MD4
W=8
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1400 -50 1420 -50 {lab=vdd}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 1400 -20 1400 0 {lab=vss}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -240 0 0 {name=MU3[7:0]
W=40
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1600 -270 1600 -300 {lab=vdd}
N 1600 -240 1620 -240 {lab=vdd}
N 1620 -240 1620 -270 {lab=vdd}
N 1620 -270 1600 -270 {lab=vdd}
N 1560 -240 1540 -240 {lab=vbp}
N 1540 -240 1540 -180 {lab=vbp}
N 1600 -210 1600 -170 {lab=s3}
N 1600 -170 1600 -100 {lab=s3}
N 1600 -100 1600 -80 {lab=s3}
N 1600 -100 1700 -100 {lab=s3}
N 1700 -100 1700 -80 {lab=s3}
N 1600 -170 1650 -170 {lab=s3}
C {devices/capa.sym} 1650 -140 0 0 {name=C7 m=1 value=4f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1650 -110 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -80 0 0 {name=MIP3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1520 -110 1520 -130 {lab=vdd}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 1520 -80 1540 -80 {lab=vdd}
C {devices/lab_pin.sym} 1540 -80 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 20 0 0 {name=MIN3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 50 1520 70 {lab=vss}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l31 sig_type=std_logic lab=vss}
N 1520 20 1540 20 {lab=vss}
C {devices/lab_pin.sym} 1540 20 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1520 -50 1520 -10 {lab=tb3}
N 1520 -50 1560 -50 {lab=tb3}
N 1480 -80 1460 -80 {lab=t3}
N 1460 -80 1460 20 {lab=t3}
N 1460 20 1480 20 {lab=t3}
N 1460 20 1460 100 {lab=t3}
N 1460 100 1460 140 {lab=t3}
N 1460 100 1650 100 {lab=t3}
N 1650 100 1650 -50 {lab=t3}
N 1650 -50 1660 -50 {lab=t3}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -50 0 0 {name=MO3
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1600 -50 1625 -50 {lab=vdd}
C {devices/lab_pin.sym} 1625 -50 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 1600 -20 1600 200 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -50 0 0 {name=MD3
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1700 -50 1720 -50 {lab=vdd}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 1700 -20 1700 0 {lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -240 0 0 {name=MU2[3:0]
W=40
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1900 -270 1900 -300 {lab=vdd}
N 1900 -240 1920 -240 {lab=vdd}
N 1920 -240 1920 -270 {lab=vdd}
N 1920 -270 1900 -270 {lab=vdd}
N 1860 -240 1840 -240 {lab=vbp}
N 1840 -240 1840 -180 {lab=vbp}
N 1900 -210 1900 -170 {lab=s2}
N 1900 -170 1900 -100 {lab=s2}
N 1900 -100 1900 -80 {lab=s2}
N 1900 -100 2000 -100 {lab=s2}
N 2000 -100 2000 -80 {lab=s2}
N 1900 -170 1950 -170 {lab=s2}
C {devices/capa.sym} 1950 -140 0 0 {name=C8 m=1 value=3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1950 -110 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -80 0 0 {name=MIP2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 -110 1820 -130 {lab=vdd}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l37 sig_type=std_logic lab=vdd}
N 1820 -80 1840 -80 {lab=vdd}
C {devices/lab_pin.sym} 1840 -80 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 20 0 0 {name=MIN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 50 1820 70 {lab=vss}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l39 sig_type=std_logic lab=vss}
N 1820 20 1840 20 {lab=vss}
C {devices/lab_pin.sym} 1840 20 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1820 -50 1820 -10 {lab=tb2}
N 1820 -50 1860 -50 {lab=tb2}
N 1780 -80 1760 -80 {lab=t2}
N 1760 -80 1760 20 {lab=t2}
N 1760 20 1780 20 {lab=t2}
N 1760 20 1760 100 {lab=t2}
N 1760 100 1760 140 {lab=t2}
N 1760 100 1950 100 {lab=t2}
N 1950 100 1950 -50 {lab=t2}
N 1950 -50 1960 -50 {lab=t2}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -50 0 0 {name=MO2
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1900 -50 1925 -50 {lab=vdd}
C {devices/lab_pin.sym} 1925 -50 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1900 -20 1900 200 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -50 0 0 {name=MD2
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2000 -50 2020 -50 {lab=vdd}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 2000 -20 2000 0 {lab=vss}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -240 0 0 {name=MU1[1:0]
W=40
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2200 -270 2200 -300 {lab=vdd}
N 2200 -240 2220 -240 {lab=vdd}
N 2220 -240 2220 -270 {lab=vdd}
N 2220 -270 2200 -270 {lab=vdd}
N 2160 -240 2140 -240 {lab=vbp}
N 2140 -240 2140 -180 {lab=vbp}
N 2200 -210 2200 -170 {lab=s1}
N 2200 -170 2200 -100 {lab=s1}
N 2200 -100 2200 -80 {lab=s1}
N 2200 -100 2300 -100 {lab=s1}
N 2300 -100 2300 -80 {lab=s1}
N 2200 -170 2250 -170 {lab=s1}
C {devices/capa.sym} 2250 -140 0 0 {name=C9 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 2250 -110 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -80 0 0 {name=MIP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2120 -110 2120 -130 {lab=vdd}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l45 sig_type=std_logic lab=vdd}
N 2120 -80 2140 -80 {lab=vdd}
C {devices/lab_pin.sym} 2140 -80 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 20 0 0 {name=MIN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 50 2120 70 {lab=vss}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l47 sig_type=std_logic lab=vss}
N 2120 20 2140 20 {lab=vss}
C {devices/lab_pin.sym} 2140 20 0 1 {name=l48 sig_type=std_logic lab=vss}
N 2120 -50 2120 -10 {lab=tb1}
N 2120 -50 2160 -50 {lab=tb1}
N 2080 -80 2060 -80 {lab=t1}
N 2060 -80 2060 20 {lab=t1}
N 2060 20 2080 20 {lab=t1}
N 2060 20 2060 100 {lab=t1}
N 2060 100 2060 140 {lab=t1}
N 2060 100 2250 100 {lab=t1}
N 2250 100 2250 -50 {lab=t1}
N 2250 -50 2260 -50 {lab=t1}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -50 0 0 {name=MO1
W=1.0
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2200 -50 2225 -50 {lab=vdd}
C {devices/lab_pin.sym} 2225 -50 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 2200 -20 2200 200 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -50 0 0 {name=MD1
W=1.0
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2300 -50 2320 -50 {lab=vdd}
C {devices/lab_pin.sym} 2320 -50 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 2300 -20 2300 0 {lab=vss}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -240 0 0 {name=MU0
W=40
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2500 -270 2500 -300 {lab=vdd}
N 2500 -240 2520 -240 {lab=vdd}
N 2520 -240 2520 -270 {lab=vdd}
N 2520 -270 2500 -270 {lab=vdd}
N 2460 -240 2440 -240 {lab=vbp}
N 2440 -240 2440 -180 {lab=vbp}
N 2500 -210 2500 -170 {lab=s0}
N 2500 -170 2500 -100 {lab=s0}
N 2500 -100 2500 -80 {lab=s0}
N 2500 -100 2600 -100 {lab=s0}
N 2600 -100 2600 -80 {lab=s0}
N 2500 -170 2550 -170 {lab=s0}
C {devices/capa.sym} 2550 -140 0 0 {name=C10 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 2550 -110 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -80 0 0 {name=MIP0
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2420 -110 2420 -130 {lab=vdd}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 2420 -80 2440 -80 {lab=vdd}
C {devices/lab_pin.sym} 2440 -80 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 20 0 0 {name=MIN0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2420 50 2420 70 {lab=vss}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l55 sig_type=std_logic lab=vss}
N 2420 20 2440 20 {lab=vss}
C {devices/lab_pin.sym} 2440 20 0 1 {name=l56 sig_type=std_logic lab=vss}
N 2420 -50 2420 -10 {lab=tb0}
N 2420 -50 2460 -50 {lab=tb0}
N 2380 -80 2360 -80 {lab=t0}
N 2360 -80 2360 20 {lab=t0}
N 2360 20 2380 20 {lab=t0}
N 2360 20 2360 100 {lab=t0}
N 2360 100 2360 140 {lab=t0}
N 2360 100 2550 100 {lab=t0}
N 2550 100 2550 -50 {lab=t0}
N 2550 -50 2560 -50 {lab=t0}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -50 0 0 {name=MO0
W=0.5
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2500 -50 2525 -50 {lab=vdd}
C {devices/lab_pin.sym} 2525 -50 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 2500 -20 2500 200 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -50 0 0 {name=MD0
W=0.5
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2600 -50 2620 -50 {lab=vdd}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 2600 -20 2600 0 {lab=vss}
C {devices/lab_pin.sym} 2600 0 0 0 {name=l59 sig_type=std_logic lab=vss}
