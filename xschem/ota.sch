v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -340 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 300 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 260 40 0 1 {name=p3 lab=inn}
C {devices/iopin.sym} 560 40 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} 900 40 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -80 200 0 1 {name=p6 lab=vbn}
N -100 -340 900 -340 {lab=vdd}
N -100 300 900 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MPB
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {PMOS source reference, wide so the
1 uA sink from vbn keeps 0.15 V of
margin at ss_cold} -260 -300 0 0 0.2 0.2 {}
N 20 -310 20 -340 {lab=vdd}
N 20 -280 40 -280 {lab=vdd}
N 40 -280 40 -340 {lab=vdd}
N -20 -280 -40 -280 {lab=pb}
N -40 -280 -40 -220 {lab=pb}
N -40 -220 20 -220 {lab=pb}
N 20 -250 20 -220 {lab=pb}
N 20 -220 20 170 {lab=pb}
N 20 -220 160 -220 {lab=pb}
N 160 -220 160 -280 {lab=pb}
N 160 -280 180 -280 {lab=pb}
N 160 -220 560 -220 {lab=pb}
N 560 -220 560 -280 {lab=pb}
N 560 -280 580 -280 {lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MBP
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {1 uA for the PMOS
source reference} -200 220 0 0 0.2 0.2 {}
N -20 200 -80 200 {lab=vbn}
N 20 230 20 300 {lab=vss}
N 20 200 40 200 {lab=vss}
N 40 200 40 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -280 0 0 {name=MFA[2:0]
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {folding sources, 3 units a side:
2 uA to the pair, 1 uA to the cascode} 260 -320 0 0 0.2 0.2 {}
N 220 -310 220 -340 {lab=vdd}
N 220 -280 240 -280 {lab=vdd}
N 240 -280 240 -340 {lab=vdd}
N 220 -250 220 -150 {lab=fa}
C {sky130_fd_pr/pfet_01v8.sym} 600 -280 0 0 {name=MFB[2:0]
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 -310 620 -340 {lab=vdd}
N 620 -280 640 -280 {lab=vdd}
N 640 -280 640 -340 {lab=vdd}
N 620 -250 620 -150 {lab=fb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MCA
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {cascodes, gates on vss: their V_SG
of about 1 V leaves the folding
sources 0.29 V at ss_cold} -300 -60 0 0 0.2 0.2 {}
N 180 -120 150 -120 {lab=vss}
C {devices/lab_pin.sym} 150 -120 0 0 {name=l1 sig_type=std_logic lab=vss}
N 220 -120 250 -120 {lab=vdd}
C {devices/lab_pin.sym} 250 -120 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 220 -90 220 140 {lab=ga}
N 220 140 220 170 {lab=ga}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MCB
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 580 -120 550 -120 {lab=vss}
C {devices/lab_pin.sym} 550 -120 0 0 {name=l3 sig_type=std_logic lab=vss}
N 620 -120 650 -120 {lab=vdd}
C {devices/lab_pin.sym} 650 -120 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 620 -90 620 10 {lab=o1}
N 620 10 620 60 {lab=o1}
N 620 60 620 170 {lab=o1}
C {sky130_fd_pr/nfet_01v8.sym} 320 40 0 0 {name=M1
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {input pair, folded because a PMOS
load would leave it 0.35 V + V_GS,N
- V_SG,P of V_DS, near zero with the
1 V PMOS threshold. Near weak
inversion for gm at 2 uA} -300 20 0 0 0.2 0.2 {}
N 300 40 260 40 {lab=inn}
N 340 40 370 40 {lab=vss}
C {devices/lab_pin.sym} 370 40 0 1 {name=l5 sig_type=std_logic lab=vss}
N 340 10 340 -200 {lab=fa}
N 340 -200 220 -200 {lab=fa}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l6 sig_type=std_logic lab=fa}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 1 {name=M2
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 520 40 560 40 {lab=inp}
N 480 40 450 40 {lab=vss}
C {devices/lab_pin.sym} 450 40 0 0 {name=l7 sig_type=std_logic lab=vss}
N 480 10 480 -200 {lab=fb}
N 480 -200 620 -200 {lab=fb}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l8 sig_type=std_logic lab=fb}
N 340 70 340 100 {lab=tail}
N 340 100 410 100 {lab=tail}
N 410 100 480 100 {lab=tail}
N 480 100 480 70 {lab=tail}
N 410 100 410 170 {lab=tail}
C {devices/lab_pin.sym} 410 100 3 0 {name=l9 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 390 200 0 0 {name=MT[3:0]
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {tail, 4 x 1 uA from vbn} 440 220 0 0 0.2 0.2 {}
N 370 200 340 200 {lab=vbn}
C {devices/lab_pin.sym} 340 200 0 0 {name=l10 sig_type=std_logic lab=vbn}
N 410 230 410 300 {lab=vss}
N 410 200 430 200 {lab=vss}
N 430 200 430 300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MLA
W=2
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {mirror load, long for output
resistance. MLB sits at VDD - V_SG
of M5} 60 240 0 0 0.2 0.2 {}
N 180 200 160 200 {lab=ga}
N 160 200 160 140 {lab=ga}
N 160 140 220 140 {lab=ga}
N 220 230 220 300 {lab=vss}
N 220 200 240 200 {lab=vss}
N 240 200 240 300 {lab=vss}
N 220 140 560 140 {lab=ga}
N 560 140 560 200 {lab=ga}
N 560 200 580 200 {lab=ga}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MLB
W=2
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 230 620 300 {lab=vss}
N 620 200 640 200 {lab=vss}
N 640 200 640 300 {lab=vss}
N 100 -150 100 -170 {lab=fa}
N 100 -170 220 -170 {lab=fa}
C {devices/capa.sym} 100 -120 0 0 {name=CW1 m=1 value=3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l11 sig_type=std_logic lab=vss}
N 620 -170 700 -170 {lab=fb}
N 700 -170 700 -150 {lab=fb}
C {devices/capa.sym} 700 -120 0 0 {name=CW2 m=1 value=3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=M5
W=20
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {output stage, wide so V_dsat stays
near 0.1 V at the top of the vint swing} 860 -200 0 0 0.2 0.2 {}
N 620 -40 760 -40 {lab=o1}
N 760 -40 760 -120 {lab=o1}
N 760 -120 780 -120 {lab=o1}
N 820 -150 820 -340 {lab=vdd}
N 820 -120 850 -120 {lab=vdd}
N 850 -120 850 -340 {lab=vdd}
N 820 -90 820 40 {lab=out}
N 820 40 820 100 {lab=out}
N 820 100 820 170 {lab=out}
N 820 40 880 40 {lab=out}
N 880 40 900 40 {lab=out}
N 880 40 880 70 {lab=out}
C {devices/capa.sym} 880 100 0 0 {name=CW4 m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 880 130 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MS[7:0]
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {output sink, 8 x 1 uA from vbn} 850 220 0 0 0.2 0.2 {}
N 780 200 750 200 {lab=vbn}
C {devices/lab_pin.sym} 750 200 0 0 {name=l14 sig_type=std_logic lab=vbn}
N 820 230 820 300 {lab=vss}
N 820 200 840 200 {lab=vss}
N 840 200 840 300 {lab=vss}
N 620 10 700 10 {lab=o1}
N 700 10 700 30 {lab=o1}
C {sky130_fd_pr/res_high_po.sym} 700 60 0 1 {name=RZ
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
T {nulling resistor, about 18 kOhm,
puts the zero in the left half plane} 560 -20 0 0 0.2 0.2 {}
N 720 60 740 60 {lab=vss}
C {devices/lab_pin.sym} 740 60 0 1 {name=l15 sig_type=std_logic lab=vss}
N 700 90 700 120 {lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 150 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {Miller capacitor, about 3.2 pF for
1.8 MHz in the integrator loop} 900 250 0 0 0.2 0.2 {}
N 700 180 740 180 {lab=out}
N 740 180 740 100 {lab=out}
N 740 100 820 100 {lab=out}
N 620 60 660 60 {lab=o1}
N 660 60 660 90 {lab=o1}
C {devices/capa.sym} 660 120 0 0 {name=CW3 m=1 value=3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 660 150 0 0 {name=l16 sig_type=std_logic lab=vss}
