v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1000 480 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -1000 -400 0 1 {name=p3 lab=vbp}
C {devices/iopin.sym} 560 140 1 0 {name=p4 lab=t6}
C {devices/iopin.sym} 860 140 1 0 {name=p5 lab=t5}
C {devices/iopin.sym} 1160 140 1 0 {name=p6 lab=t4}
C {devices/iopin.sym} 1460 140 1 0 {name=p7 lab=t3}
C {devices/iopin.sym} 1760 140 1 0 {name=p8 lab=t2}
C {devices/iopin.sym} 2060 140 1 0 {name=p9 lab=t1}
C {devices/iopin.sym} 2360 140 1 0 {name=p10 lab=t0}
C {devices/iopin.sym} 2600 200 0 0 {name=p11 lab=out}
N -1000 -440 2640 -440 {lab=vdd}
N -1000 480 460 480 {lab=vss}
N -1000 -400 2440 -400 {lab=vbp}
N -680 -190 2440 -190 {lab=g}
N 420 200 2600 200 {lab=out}
T {CASCODE GATE LEVEL} -960 -620 0 0 0.4 0.4 {}
T {MPG, a sixteenth of the diode (62.5 nA), straight
from vbp, so g is pulled down whenever vbp is
low, even with every cascode off. MG runs at about
140 times the cascodes' current density, which puts
the units and the diode at 0.17 to 0.20 V of V_SD
(4 kT/q + 50 mV is 0.144 V at 0 C) and leaves the
cascodes 0.13 V or more into out} -960 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -340 0 0 {name=MPG
W=160
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -880 -370 -880 -440 {lab=vdd}
N -880 -340 -860 -340 {lab=vdd}
N -860 -340 -860 -370 {lab=vdd}
N -860 -370 -880 -370 {lab=vdd}
N -920 -340 -940 -340 {lab=vbp}
N -940 -340 -940 -400 {lab=vbp}
N -880 -310 -880 300 {lab=ngd}
N -880 300 -880 350 {lab=ngd}
N -880 300 -940 300 {lab=ngd}
N -940 300 -940 380 {lab=ngd}
N -940 380 -920 380 {lab=ngd}
C {sky130_fd_pr/nfet_01v8.sym} -900 380 0 0 {name=MNGD
W=1
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -880 410 -880 480 {lab=vss}
N -880 380 -860 380 {lab=vss}
N -860 380 -860 410 {lab=vss}
N -860 410 -880 410 {lab=vss}
N -880 300 -760 300 {lab=ngd}
N -760 300 -760 380 {lab=ngd}
N -760 380 -720 380 {lab=ngd}
C {sky130_fd_pr/nfet_01v8.sym} -700 380 0 0 {name=MNG
W=1
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {MNGD, MNG: 1/1 mirror,
62.5 nA into MG} -1000 520 0 0 0.2 0.2 {}
N -680 410 -680 480 {lab=vss}
N -680 380 -660 380 {lab=vss}
N -660 380 -660 410 {lab=vss}
N -660 410 -680 410 {lab=vss}
N -680 350 -680 -190 {lab=g}
C {sky130_fd_pr/pfet_01v8.sym} -700 -340 0 0 {name=MG
W=1
L=9
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -680 -370 -680 -440 {lab=vdd}
N -680 -340 -660 -340 {lab=vdd}
N -660 -340 -660 -370 {lab=vdd}
N -660 -370 -680 -370 {lab=vdd}
N -680 -310 -680 -250 {lab=g}
N -680 -250 -680 -190 {lab=g}
N -720 -340 -740 -340 {lab=g}
N -740 -340 -740 -250 {lab=g}
N -740 -250 -680 -250 {lab=g}
C {devices/lab_pin.sym} -600 -190 0 0 {name=l73 sig_type=std_logic lab=g}
T {NMOS CASCODE LEVEL} -500 -620 0 0 0.4 0.4 {}
T {MPV, an eighth of the diode (125 nA),
into MNV, a long NMOS diode whose V_GS
sits about 0.2 V above the cascodes',
so MND and MS work at 0.23 to 0.26 V} -500 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -450 -340 0 0 {name=MPV[1:0]
W=160
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -430 -370 -430 -440 {lab=vdd}
N -430 -340 -410 -340 {lab=vdd}
N -410 -340 -410 -370 {lab=vdd}
N -410 -370 -430 -370 {lab=vdd}
N -470 -340 -490 -340 {lab=vbp}
N -490 -340 -490 -400 {lab=vbp}
N -430 -310 -430 330 {lab=vcn}
N -430 330 -430 350 {lab=vcn}
N -430 330 -490 330 {lab=vcn}
N -490 330 -490 380 {lab=vcn}
N -490 380 -470 380 {lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} -450 380 0 0 {name=MNV
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -430 410 -430 480 {lab=vss}
N -430 380 -410 380 {lab=vss}
N -410 380 -410 410 {lab=vss}
N -410 410 -430 410 {lab=vss}
N -430 330 160 330 {lab=vcn}
C {devices/lab_pin.sym} -300 330 0 0 {name=l74 sig_type=std_logic lab=vcn}
T {REFERENCE} 0 -620 0 0 0.4 0.4 {}
T {vbp diode, 8 x W=320 (64 unit widths, one
column of the array each) at 1 uA, so a unit
carries 15.6 nA. Its gate comes from its
cascode's drain, so MR's drain sits at
g + V_SG(MF), the level of every unit's drain} -60 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=MR[7:0]
W=320
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -370 20 -440 {lab=vdd}
N 20 -340 40 -340 {lab=vdd}
N 40 -340 40 -370 {lab=vdd}
N 40 -370 20 -370 {lab=vdd}
N -20 -340 -40 -340 {lab=vbp}
N -40 -340 -40 -400 {lab=vbp}
N 20 -310 20 -290 {lab=r}
N 20 -290 20 -270 {lab=r}
N 20 -290 60 -290 {lab=r}
C {devices/lab_pin.sym} 60 -290 0 1 {name=l83 sig_type=std_logic lab=r}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MF[3:0]
W=128
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {cascodes W=128 L=2,
one per sixteen units} -200 -290 0 0 0.2 0.2 {}
N 20 -240 40 -240 {lab=vdd}
C {devices/lab_pin.sym} 40 -240 0 1 {name=l62 sig_type=std_logic lab=vdd}
N -20 -240 -40 -240 {lab=g}
N -40 -240 -40 -190 {lab=g}
N 20 -210 20 -150 {lab=vbp}
N 20 -150 -80 -150 {lab=vbp}
N -80 -150 -80 -400 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=MC[1:0]
W=320
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {copy of a quarter of the diode,
250 nA, two columns, cascoded
as the diode is} 240 -530 0 0 0.2 0.2 {}
N 220 -370 220 -440 {lab=vdd}
N 220 -340 240 -340 {lab=vdd}
N 240 -340 240 -370 {lab=vdd}
N 240 -370 220 -370 {lab=vdd}
N 180 -340 160 -340 {lab=vbp}
N 160 -340 160 -400 {lab=vbp}
N 220 -310 220 -290 {lab=rc}
N 220 -290 220 -270 {lab=rc}
N 220 -290 260 -290 {lab=rc}
C {devices/lab_pin.sym} 260 -290 0 1 {name=l84 sig_type=std_logic lab=rc}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=MFC
W=128
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 220 -240 240 -240 {lab=vdd}
C {devices/lab_pin.sym} 240 -240 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 180 -240 160 -240 {lab=g}
N 160 -240 160 -190 {lab=g}
N 220 -210 220 100 {lab=nref}
N 220 100 220 220 {lab=nref}
N 220 220 220 250 {lab=nref}
N 220 100 300 100 {lab=nref}
C {devices/lab_pin.sym} 300 100 0 1 {name=l75 sig_type=std_logic lab=nref}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=MNC
W=16
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 220 280 240 280 {lab=vss}
C {devices/lab_pin.sym} 240 280 0 1 {name=l64 sig_type=std_logic lab=vss}
N 220 310 220 350 {lab=nd}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=MND
W=4
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 220 410 220 480 {lab=vss}
N 220 380 240 380 {lab=vss}
N 240 380 240 410 {lab=vss}
N 240 410 220 410 {lab=vss}
N 220 220 120 220 {lab=nref}
N 120 220 120 380 {lab=nref}
N 120 380 180 380 {lab=nref}
N 120 380 120 440 {lab=nref}
N 120 440 360 440 {lab=nref}
N 360 440 360 380 {lab=nref}
N 360 380 380 380 {lab=nref}
N 160 330 160 280 {lab=vcn}
N 160 280 180 280 {lab=vcn}
N 160 330 370 330 {lab=vcn}
N 370 330 370 280 {lab=vcn}
N 370 280 380 280 {lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MSC[3:0]
W=16
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 280 440 280 {lab=vss}
C {devices/lab_pin.sym} 440 280 0 1 {name=l65 sig_type=std_logic lab=vss}
N 420 250 420 200 {lab=out}
N 420 310 420 330 {lab=ns}
N 420 330 420 350 {lab=ns}
N 420 330 460 330 {lab=ns}
C {devices/lab_pin.sym} 460 330 0 1 {name=l85 sig_type=std_logic lab=ns}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=MS[3:0]
W=4
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 410 420 480 {lab=vss}
N 420 380 440 380 {lab=vss}
N 440 380 440 410 {lab=vss}
N 440 410 420 410 {lab=vss}
T {sink diode MND and 4 x W=4 sink, 64 units
from the 250 nA copy, each under a W=16 L=2
cascode from vcn. The diode's gate comes from
its cascode's drain, so MND and MS sit at one
V_DS. MND is W=4 like MS, which leaves the
front end about 1 nA from its null at code 64
at tt. Mismatch here is only offset, which the
trim removes} -120 540 0 0 0.2 0.2 {}
T {BINARY GROUPS} 600 -620 0 0 0.4 0.4 {}
T {units of W=40 L=8 (320 um2 keeps the unit sigma
near 0.5%, as the 63 to 64 step carries the
mismatch of all 127 units). A group switches as a
whole, so each device here is one finger of the
layout: a column of eight units (W=320), or a half
of MU3, MU2 or MU1 placed on either side of the
array's centre. That keeps the group's current and
mismatch and spares the simulator 106 devices.
Weak inversion at 15.6 nA, so V_SD,sat is about 4 kT/q} 700 -580 0 0 0.2 0.2 {}
T {cascodes at the units' current density: W=8 L=2
per unit, drawn as fingers of W=128 per sixteen
units in the three largest groups. L=2 keeps the
units' drains within 2 mV of the diode's, where
L=1 left 13 mV from drain-induced barrier lowering} 1300 -580 0 0 0.2 0.2 {}
T {steering pairs W=0.5 x units, L=0.5, below
the cascodes, so their drop reaches neither
the units' drains nor the diode's. An inverter
makes each bit's complement} 1900 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -340 0 0 {name=MU6[7:0]
W=320
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 700 -370 700 -440 {lab=vdd}
N 700 -340 720 -340 {lab=vdd}
N 720 -340 720 -370 {lab=vdd}
N 720 -370 700 -370 {lab=vdd}
N 660 -340 640 -340 {lab=vbp}
N 640 -340 640 -400 {lab=vbp}
N 700 -310 700 -290 {lab=s6}
N 700 -290 700 -270 {lab=s6}
N 700 -290 780 -290 {lab=s6}
C {devices/lab_pin.sym} 780 -290 0 1 {name=l76 sig_type=std_logic lab=s6}
C {sky130_fd_pr/pfet_01v8.sym} 680 -240 0 0 {name=MK6[3:0]
W=128
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 700 -240 720 -240 {lab=vdd}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l66 sig_type=std_logic lab=vdd}
N 660 -240 640 -240 {lab=g}
N 640 -240 640 -190 {lab=g}
N 700 -210 700 -100 {lab=c6}
N 700 -100 700 -80 {lab=c6}
N 700 -100 800 -100 {lab=c6}
N 800 -100 800 -80 {lab=c6}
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
C {sky130_fd_pr/pfet_01v8.sym} 980 -340 0 0 {name=MU5[3:0]
W=320
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1000 -370 1000 -440 {lab=vdd}
N 1000 -340 1020 -340 {lab=vdd}
N 1020 -340 1020 -370 {lab=vdd}
N 1020 -370 1000 -370 {lab=vdd}
N 960 -340 940 -340 {lab=vbp}
N 940 -340 940 -400 {lab=vbp}
N 1000 -310 1000 -290 {lab=s5}
N 1000 -290 1000 -270 {lab=s5}
N 1000 -290 1080 -290 {lab=s5}
C {devices/lab_pin.sym} 1080 -290 0 1 {name=l77 sig_type=std_logic lab=s5}
C {sky130_fd_pr/pfet_01v8.sym} 980 -240 0 0 {name=MK5[1:0]
W=128
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1000 -240 1020 -240 {lab=vdd}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 960 -240 940 -240 {lab=g}
N 940 -240 940 -190 {lab=g}
N 1000 -210 1000 -100 {lab=c5}
N 1000 -100 1000 -80 {lab=c5}
N 1000 -100 1100 -100 {lab=c5}
N 1100 -100 1100 -80 {lab=c5}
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 -340 0 0 {name=MU4[1:0]
W=320
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1300 -370 1300 -440 {lab=vdd}
N 1300 -340 1320 -340 {lab=vdd}
N 1320 -340 1320 -370 {lab=vdd}
N 1320 -370 1300 -370 {lab=vdd}
N 1260 -340 1240 -340 {lab=vbp}
N 1240 -340 1240 -400 {lab=vbp}
N 1300 -310 1300 -290 {lab=s4}
N 1300 -290 1300 -270 {lab=s4}
N 1300 -290 1380 -290 {lab=s4}
C {devices/lab_pin.sym} 1380 -290 0 1 {name=l78 sig_type=std_logic lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -240 0 0 {name=MK4
W=128
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1300 -240 1320 -240 {lab=vdd}
C {devices/lab_pin.sym} 1320 -240 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 1260 -240 1240 -240 {lab=g}
N 1240 -240 1240 -190 {lab=g}
N 1300 -210 1300 -100 {lab=c4}
N 1300 -100 1300 -80 {lab=c4}
N 1300 -100 1400 -100 {lab=c4}
N 1400 -100 1400 -80 {lab=c4}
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
C {sky130_fd_pr/pfet_01v8.sym} 1580 -340 0 0 {name=MU3[1:0]
W=160
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1600 -370 1600 -440 {lab=vdd}
N 1600 -340 1620 -340 {lab=vdd}
N 1620 -340 1620 -370 {lab=vdd}
N 1620 -370 1600 -370 {lab=vdd}
N 1560 -340 1540 -340 {lab=vbp}
N 1540 -340 1540 -400 {lab=vbp}
N 1600 -310 1600 -290 {lab=s3}
N 1600 -290 1600 -270 {lab=s3}
N 1600 -290 1680 -290 {lab=s3}
C {devices/lab_pin.sym} 1680 -290 0 1 {name=l79 sig_type=std_logic lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -240 0 0 {name=MK3
W=64
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1600 -240 1620 -240 {lab=vdd}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 1560 -240 1540 -240 {lab=g}
N 1540 -240 1540 -190 {lab=g}
N 1600 -210 1600 -100 {lab=c3}
N 1600 -100 1600 -80 {lab=c3}
N 1600 -100 1700 -100 {lab=c3}
N 1700 -100 1700 -80 {lab=c3}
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
C {sky130_fd_pr/pfet_01v8.sym} 1880 -340 0 0 {name=MU2[1:0]
W=80
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1900 -370 1900 -440 {lab=vdd}
N 1900 -340 1920 -340 {lab=vdd}
N 1920 -340 1920 -370 {lab=vdd}
N 1920 -370 1900 -370 {lab=vdd}
N 1860 -340 1840 -340 {lab=vbp}
N 1840 -340 1840 -400 {lab=vbp}
N 1900 -310 1900 -290 {lab=s2}
N 1900 -290 1900 -270 {lab=s2}
N 1900 -290 1980 -290 {lab=s2}
C {devices/lab_pin.sym} 1980 -290 0 1 {name=l80 sig_type=std_logic lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -240 0 0 {name=MK2
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1900 -240 1920 -240 {lab=vdd}
C {devices/lab_pin.sym} 1920 -240 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 1860 -240 1840 -240 {lab=g}
N 1840 -240 1840 -190 {lab=g}
N 1900 -210 1900 -100 {lab=c2}
N 1900 -100 1900 -80 {lab=c2}
N 1900 -100 2000 -100 {lab=c2}
N 2000 -100 2000 -80 {lab=c2}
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
C {sky130_fd_pr/pfet_01v8.sym} 2180 -340 0 0 {name=MU1[1:0]
W=40
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2200 -370 2200 -440 {lab=vdd}
N 2200 -340 2220 -340 {lab=vdd}
N 2220 -340 2220 -370 {lab=vdd}
N 2220 -370 2200 -370 {lab=vdd}
N 2160 -340 2140 -340 {lab=vbp}
N 2140 -340 2140 -400 {lab=vbp}
N 2200 -310 2200 -290 {lab=s1}
N 2200 -290 2200 -270 {lab=s1}
N 2200 -290 2280 -290 {lab=s1}
C {devices/lab_pin.sym} 2280 -290 0 1 {name=l81 sig_type=std_logic lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -240 0 0 {name=MK1
W=16
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2200 -240 2220 -240 {lab=vdd}
C {devices/lab_pin.sym} 2220 -240 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 2160 -240 2140 -240 {lab=g}
N 2140 -240 2140 -190 {lab=g}
N 2200 -210 2200 -100 {lab=c1}
N 2200 -100 2200 -80 {lab=c1}
N 2200 -100 2300 -100 {lab=c1}
N 2300 -100 2300 -80 {lab=c1}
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
C {sky130_fd_pr/pfet_01v8.sym} 2480 -340 0 0 {name=MU0
W=40
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2500 -370 2500 -440 {lab=vdd}
N 2500 -340 2520 -340 {lab=vdd}
N 2520 -340 2520 -370 {lab=vdd}
N 2520 -370 2500 -370 {lab=vdd}
N 2460 -340 2440 -340 {lab=vbp}
N 2440 -340 2440 -400 {lab=vbp}
N 2500 -310 2500 -290 {lab=s0}
N 2500 -290 2500 -270 {lab=s0}
N 2500 -290 2580 -290 {lab=s0}
C {devices/lab_pin.sym} 2580 -290 0 1 {name=l82 sig_type=std_logic lab=s0}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -240 0 0 {name=MK0
W=8
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2500 -240 2520 -240 {lab=vdd}
C {devices/lab_pin.sym} 2520 -240 0 1 {name=l72 sig_type=std_logic lab=vdd}
N 2460 -240 2440 -240 {lab=g}
N 2440 -240 2440 -190 {lab=g}
N 2500 -210 2500 -100 {lab=c0}
N 2500 -100 2500 -80 {lab=c0}
N 2500 -100 2600 -100 {lab=c0}
N 2600 -100 2600 -80 {lab=c0}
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
