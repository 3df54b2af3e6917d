v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica and follower gate VG} -60 -780 0 0 0.4 0.4 {}
T {A side: follower, shunt and copy} 640 -780 0 0 0.4 0.4 {}
T {B side: follower, shunt and copy} 1440 -780 0 0 0.4 0.4 {}
T {Subtractor and level shift} 2180 -780 0 0 0.4 0.4 {}
T {Servo: pa held at out} 2820 -780 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -660 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 660 -600 0 1 {name=p3 lab=ina}
C {devices/iopin.sym} 1460 -600 0 1 {name=p4 lab=inb}
C {devices/iopin.sym} 60 -560 0 1 {name=p5 lab=vhold}
C {devices/iopin.sym} -300 -620 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} 2560 -460 0 0 {name=p7 lab=out}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -380 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
N 0 -330 0 -380 {}
N 0 -270 0 100 {}
N 0 100 0 370 {}
C {devices/lab_pin.sym} 0 100 0 0 {name=l3 sig_type=std_logic lab=vcn}
T {R1: 0.3 V at 1 uA, so M2 and M3
keep 0.15 V of margin at ss_cold} -240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 400 0 0 {name=MSC
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 400 0 0 {name=l4 sig_type=std_logic lab=vbn}
N 0 430 0 470 {}
C {devices/lab_pin.sym} 0 470 0 0 {name=l5 sig_type=std_logic lab=vss}
N 0 400 40 400 {}
C {devices/lab_pin.sym} 40 400 0 1 {name=l6 sig_type=std_logic lab=vss}
T {MSC: 1 uA for the cascode gate} -120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 1 {name=M1R
W=24
L=1.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 60 -560 140 -560 {}
N 140 -560 180 -560 {}
N 180 -560 180 -530 {}
N 180 -500 140 -500 {}
N 140 -500 140 -560 {}
T {M1R: a quarter of M1A at a quarter
of its current, so ina and inb sit at vhold} 60 -660 0 0 0.2 0.2 {}
N 180 -470 180 -300 {}
N 180 -300 180 -100 {}
N 180 -100 180 370 {}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l7 sig_type=std_logic lab=r}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MFR
W=10
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 180 -300 380 -300 {}
N 420 -330 420 -380 {}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l8 sig_type=std_logic lab=vdd}
N 420 -300 460 -300 {}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l9 sig_type=std_logic lab=vss}
T {MFR: drives VG from the replica's drain.
A diode-connected replica would leave
its sink no headroom at ss_cold} 440 -440 0 0 0.2 0.2 {}
N 420 -270 420 -200 {}
N 220 -500 300 -500 {}
N 300 -500 300 -200 {}
N 300 -200 420 -200 {}
N 420 -200 420 -130 {}
N 420 -200 520 -200 {}
N 520 -200 740 -200 {}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l10 sig_type=std_logic lab=vg}
C {sky130_fd_pr/res_high_po.sym} 420 -100 0 0 {name=RG
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
N 420 -70 420 -30 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {RG: pull-down for MFR. VG is near
0.15 V at ss_cold, too low for a sink} 580 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=RZR
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
N 180 -100 260 -100 {}
N 260 -100 260 -30 {}
C {devices/lab_pin.sym} 240 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 100 0 0 {name=CZR
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X}
N 260 30 260 70 {}
N 260 130 260 170 {}
C {devices/lab_pin.sym} 260 170 0 0 {name=l15 sig_type=std_logic lab=vss}
T {RZR, CZR: zero for the replica loop,
1 pF, about 100 deg of margin} 290 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 400 0 0 {name=MSR
W=3
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 400 0 0 {name=l16 sig_type=std_logic lab=vbn}
N 180 430 180 470 {}
C {devices/lab_pin.sym} 180 470 0 0 {name=l17 sig_type=std_logic lab=vss}
N 180 400 220 400 {}
C {devices/lab_pin.sym} 220 400 0 1 {name=l18 sig_type=std_logic lab=vss}
T {MSR: a quarter of MSA's current in one finger
of MSA's width, so the replica tracks I_B} 120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=M1A
W=96
L=1.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 660 -600 820 -600 {}
N 820 -600 820 -530 {}
N 820 -600 860 -600 {}
N 860 -600 860 -500 {}
N 820 -500 860 -500 {}
N 860 -600 1080 -600 {}
N 1080 -600 1080 -230 {}
N 740 -200 740 -500 {}
N 740 -500 780 -500 {}
T {M1A: follower at 5 uA. Wide, short and in
its own well so VG stays near 0.15 V at ss_cold} 880 -560 0 0 0.2 0.2 {}
N 820 -470 820 100 {}
N 820 100 820 200 {}
N 820 200 820 370 {}
C {devices/lab_pin.sym} 820 100 0 0 {name=l19 sig_type=std_logic lab=ya}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MSA
W=12
L=8
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 400 0 0 {name=l20 sig_type=std_logic lab=vbn}
N 820 430 820 470 {}
C {devices/lab_pin.sym} 820 470 0 0 {name=l21 sig_type=std_logic lab=vss}
N 820 400 860 400 {}
C {devices/lab_pin.sym} 860 400 0 1 {name=l22 sig_type=std_logic lab=vss}
T {MSA: I_B, 5 uA from vbn. W=12, L=8 in
four fingers for a hold offset under 1 mV} 760 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=CYA
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 820 200 900 200 {}
N 900 200 900 230 {}
N 900 290 900 330 {}
C {devices/lab_pin.sym} 900 330 0 0 {name=l23 sig_type=std_logic lab=vss}
T {CYA: puts the follower loop's crossing
below the pole at ina} 1000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 1 {name=MC2A
W=8
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1080 -170 1080 -30 {}
N 1080 -200 1040 -200 {}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 0 0 {name=MC3A
W=8
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1120 -200 1180 -200 {}
N 1180 -200 1240 -200 {}
N 1180 -200 1180 -260 {}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l26 sig_type=std_logic lab=vcn}
N 1280 -170 1280 -30 {}
N 1280 -200 1320 -200 {}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1280 -230 1280 -300 {}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l28 sig_type=std_logic lab=out}
T {MC2A, MC3A: cascodes at vcn,
so M2A and M3A drains sit at one level} 1120 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 1 {name=M2A
W=30
L=6
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M3A
W=30
L=6
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1120 0 1180 0 {}
N 1180 0 1240 0 {}
N 1180 0 1180 100 {}
N 820 100 1180 100 {}
N 1080 0 1040 0 {}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l29 sig_type=std_logic lab=vss}
N 1080 30 1080 70 {}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l30 sig_type=std_logic lab=vss}
N 1280 0 1320 0 {}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1280 30 1280 70 {}
C {devices/lab_pin.sym} 1280 70 0 1 {name=l32 sig_type=std_logic lab=vss}
T {M2A shunts about 10 uA, M3A copies
it from out. 180 um2 each keeps the
copy within 0.5%} 1100 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=M1B
W=96
L=1.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1460 -600 1620 -600 {}
N 1620 -600 1620 -530 {}
N 1620 -600 1660 -600 {}
N 1660 -600 1660 -500 {}
N 1620 -500 1660 -500 {}
N 1660 -600 1880 -600 {}
N 1880 -600 1880 -230 {}
N 1580 -500 1540 -500 {}
C {devices/lab_pin.sym} 1540 -500 0 0 {name=l33 sig_type=std_logic lab=vg}
T {M1B: as M1A} 1680 -560 0 0 0.2 0.2 {}
N 1620 -470 1620 100 {}
N 1620 100 1620 200 {}
N 1620 200 1620 370 {}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l34 sig_type=std_logic lab=yb}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MSB
W=12
L=8
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l35 sig_type=std_logic lab=vbn}
N 1620 430 1620 470 {}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l36 sig_type=std_logic lab=vss}
N 1620 400 1660 400 {}
C {devices/lab_pin.sym} 1660 400 0 1 {name=l37 sig_type=std_logic lab=vss}
T {MSB: as MSA} 1560 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 260 0 0 {name=CYB
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 1620 200 1700 200 {}
N 1700 200 1700 230 {}
N 1700 290 1700 330 {}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l38 sig_type=std_logic lab=vss}
T {CYB: as CYA} 1800 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 1 {name=MC2B
W=8
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1880 -170 1880 -30 {}
N 1880 -200 1840 -200 {}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -200 0 0 {name=MC3B
W=8
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1920 -200 1980 -200 {}
N 1980 -200 2040 -200 {}
N 1980 -200 1980 -260 {}
C {devices/lab_pin.sym} 1980 -260 0 0 {name=l41 sig_type=std_logic lab=vcn}
N 2080 -170 2080 -30 {}
N 2080 -200 2120 -200 {}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l42 sig_type=std_logic lab=vss}
T {MC2B, MC3B: as MC2A} 1920 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 1 {name=M2B
W=30
L=6
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2060 0 0 0 {name=M3B
W=30
L=6
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1920 0 1980 0 {}
N 1980 0 2040 0 {}
N 1980 0 1980 100 {}
N 1620 100 1980 100 {}
N 1880 0 1840 0 {}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l43 sig_type=std_logic lab=vss}
N 1880 30 1880 70 {}
C {devices/lab_pin.sym} 1880 70 0 0 {name=l44 sig_type=std_logic lab=vss}
N 2080 0 2120 0 {}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l45 sig_type=std_logic lab=vss}
N 2080 30 2080 70 {}
C {devices/lab_pin.sym} 2080 70 0 1 {name=l46 sig_type=std_logic lab=vss}
T {M2B, M3B: as M2A and M3A;
M3B feeds the subtractor} 1900 130 0 0 0.2 0.2 {}
N 2080 -230 2080 -400 {}
N 2080 -400 2200 -400 {}
N 2200 -400 2280 -400 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 1 {name=MP1
W=100
L=2
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -600 0 0 {name=MP2
W=100
L=2
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2280 -630 2280 -680 {}
C {devices/lab_pin.sym} 2280 -680 0 0 {name=l47 sig_type=std_logic lab=vdd}
N 2280 -600 2240 -600 {}
C {devices/lab_pin.sym} 2240 -600 0 0 {name=l48 sig_type=std_logic lab=vdd}
N 2560 -630 2560 -680 {}
C {devices/lab_pin.sym} 2560 -680 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 2560 -600 2600 -600 {}
C {devices/lab_pin.sym} 2600 -600 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 2320 -600 2430 -600 {}
N 2430 -600 2520 -600 {}
N 2430 -600 2430 -450 {}
N 2430 -450 2430 -60 {}
C {devices/lab_pin.sym} 2430 -450 0 1 {name=l51 sig_type=std_logic lab=pg}
N 2280 -570 2280 -400 {}
N 2280 -400 2280 -250 {}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l52 sig_type=std_logic lab=pa}
T {MP1, MP2: subtractor, 10 uA in weak
inversion so pg stays above 0.2 V at ss_cold} 2160 -740 0 0 0.2 0.2 {}
N 2560 -570 2560 -500 {}
N 2560 -500 2560 -460 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -250 0 0 {name=RZP
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
N 2200 -400 2200 -280 {}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -120 0 0 {name=CZP
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 2200 -220 2200 -150 {}
N 2200 -90 2200 -50 {}
C {devices/lab_pin.sym} 2200 -50 0 0 {name=l55 sig_type=std_logic lab=vss}
T {RZP, CZP: zero for the fast loop, whose
second pole is the MP gate load on pg} 2120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -250 0 0 {name=MFP
W=3
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2320 -280 2320 -320 {}
C {devices/lab_pin.sym} 2320 -320 0 0 {name=l56 sig_type=std_logic lab=vdd}
N 2320 -250 2360 -250 {}
C {devices/lab_pin.sym} 2360 -250 0 1 {name=l57 sig_type=std_logic lab=vss}
N 2320 -220 2320 -180 {}
C {sky130_fd_pr/res_high_po.sym} 2320 -150 0 0 {name=RFP
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 -150 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -250 0 1 {name=MFX
W=20
L=2
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2540 -280 2540 -320 {}
C {devices/lab_pin.sym} 2540 -320 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 2540 -250 2500 -250 {}
C {devices/lab_pin.sym} 2500 -250 0 0 {name=l60 sig_type=std_logic lab=vss}
N 2580 -250 2640 -250 {}
C {devices/lab_pin.sym} 2640 -250 0 1 {name=l61 sig_type=std_logic lab=x}
N 2540 -220 2540 -180 {}
C {sky130_fd_pr/res_high_po.sym} 2540 -150 0 0 {name=RFX
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 -150 0 0 {name=l62 sig_type=std_logic lab=vss}
N 2320 -120 2320 -60 {}
N 2320 -60 2430 -60 {}
N 2430 -60 2540 -60 {}
N 2540 -60 2540 -120 {}
N 2430 -60 2430 0 {}
C {sky130_fd_pr/res_high_po.sym} 2430 30 0 0 {name=RP
W=0.35
L=350
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2410 30 0 0 {name=l63 sig_type=std_logic lab=vss}
N 2430 60 2430 100 {}
C {devices/lab_pin.sym} 2430 100 0 0 {name=l64 sig_type=std_logic lab=vss}
T {MFP, MFX: two level shifts onto pg. RFP and
RFX share pg between them in a near-fixed
ratio, so the servo's gain holds over corners.
MFX is wide and RFX short to keep x low at ff_hot.
RP: pull-down; pg is near 0.25 V at ss_cold,
too low for a sink} 2120 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -600 0 1 {name=MLD
W=16
L=4
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -600 0 0 {name=MLX
W=16
L=4
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2880 -630 2880 -680 {}
C {devices/lab_pin.sym} 2880 -680 0 0 {name=l65 sig_type=std_logic lab=vdd}
N 2880 -600 2840 -600 {}
C {devices/lab_pin.sym} 2840 -600 0 0 {name=l66 sig_type=std_logic lab=vdd}
N 3080 -630 3080 -680 {}
C {devices/lab_pin.sym} 3080 -680 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 3080 -600 3120 -600 {}
C {devices/lab_pin.sym} 3120 -600 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 2920 -600 2980 -600 {}
N 2980 -600 3040 -600 {}
N 2980 -600 2980 -520 {}
N 2980 -520 2880 -520 {}
N 2880 -570 2880 -520 {}
N 2880 -520 2880 370 {}
T {MLD, MLX: load mirror, W/L = 4 so
MSD keeps its margin at ss_cold} 3140 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 400 0 0 {name=MSD
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 400 0 0 {name=l69 sig_type=std_logic lab=vbn}
N 2880 430 2880 470 {}
C {devices/lab_pin.sym} 2880 470 0 0 {name=l70 sig_type=std_logic lab=vss}
N 2880 400 2920 400 {}
C {devices/lab_pin.sym} 2920 400 0 1 {name=l71 sig_type=std_logic lab=vss}
T {MSD: 60 nA for the load diode. W=0.5, as
W=0.42 at L=20 has no valid model at ss} 2760 500 0 0 0.2 0.2 {}
N 3080 -570 3080 -400 {}
N 3080 -400 3080 -230 {}
C {devices/lab_pin.sym} 3080 -400 0 1 {name=l72 sig_type=std_logic lab=x}
N 3080 -400 2980 -400 {}
N 3080 -400 3200 -400 {}
N 3200 -400 3240 -400 {}
N 3200 -400 3200 -460 {}
N 3200 -460 3280 -460 {}
N 3280 -460 3280 -430 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -400 0 0 {name=MCL
W=0.5
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3280 -370 3280 -330 {}
C {devices/lab_pin.sym} 3280 -330 0 1 {name=l82 sig_type=std_logic lab=pa}
N 3280 -400 3320 -400 {}
C {devices/lab_pin.sym} 3320 -400 0 1 {name=l83 sig_type=std_logic lab=vss}
T {MCL: holds x within a threshold of pa, so that
the servo cannot keep the subtractor off when
pa and out fall together (the channel's start-up)} 3340 -520 0 0 0.2 0.2 {}
N 2980 -400 2980 -360 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 -330 0 0 {name=CX[1:0]
model=cap_mim_m3_1
W=27
L=27
MF=1
spiceprefix=X}
N 2980 -300 2980 -260 {}
C {devices/lab_pin.sym} 2980 -260 0 0 {name=l73 sig_type=std_logic lab=vss}
T {CX: 3 pF in two units (the kit's MIM ends at 30 um),
the servo's dominant pole, well below the fast loop's crossing} 2780 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -200 0 0 {name=MEB
W=4
L=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -200 0 1 {name=MEA
W=4
L=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3040 -200 3000 -200 {}
C {devices/lab_pin.sym} 3000 -200 0 0 {name=l74 sig_type=std_logic lab=out}
N 3320 -200 3360 -200 {}
C {devices/lab_pin.sym} 3360 -200 0 1 {name=l75 sig_type=std_logic lab=pa}
N 3280 -230 3280 -280 {}
C {devices/lab_pin.sym} 3280 -280 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 3080 -200 3120 -200 {}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l77 sig_type=std_logic lab=vss}
N 3280 -200 3240 -200 {}
C {devices/lab_pin.sym} 3240 -200 0 0 {name=l78 sig_type=std_logic lab=vss}
N 3080 -170 3080 -120 {}
N 3080 -120 3150 -120 {}
N 3150 -120 3280 -120 {}
N 3280 -120 3280 -170 {}
N 3150 -120 3150 70 {}
T {MEA, MEB: servo pair, 60 nA each,
so the servo stays slow with CX} 3170 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3130 100 0 0 {name=MET[1:0]
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3110 100 0 0 {name=l79 sig_type=std_logic lab=vbn}
N 3150 130 3150 170 {}
C {devices/lab_pin.sym} 3150 170 0 0 {name=l80 sig_type=std_logic lab=vss}
N 3150 100 3190 100 {}
C {devices/lab_pin.sym} 3190 100 0 1 {name=l81 sig_type=std_logic lab=vss}
T {MET: tail, two units of MSD, so each
side of the pair carries MSD's current} 3170 180 0 0 0.2 0.2 {}
T {Recovery: x pulled low while pa is down} 3640 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -600 0 0 {name=MRS
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3780 -630 3780 -680 {}
C {devices/lab_pin.sym} 3780 -680 0 0 {name=l84 sig_type=std_logic lab=vdd}
N 3780 -600 3820 -600 {}
C {devices/lab_pin.sym} 3820 -600 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 3740 -600 3700 -600 {}
C {devices/lab_pin.sym} 3700 -600 0 0 {name=l86 sig_type=std_logic lab=pa}
N 3780 -570 3780 -250 {}
N 3780 -250 3780 370 {}
C {devices/lab_pin.sym} 3780 -100 0 0 {name=l87 sig_type=std_logic lab=wake}
N 3780 -250 3900 -250 {}
C {sky130_fd_pr/nfet_01v8.sym} 3920 -250 0 0 {name=MRD
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3940 -280 3940 -330 {}
C {devices/lab_pin.sym} 3940 -330 0 1 {name=l88 sig_type=std_logic lab=x}
N 3940 -220 3940 -180 {}
C {devices/lab_pin.sym} 3940 -180 0 1 {name=l89 sig_type=std_logic lab=vss}
N 3940 -250 3980 -250 {}
C {devices/lab_pin.sym} 3980 -250 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3760 400 0 0 {name=MRB
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3740 400 0 0 {name=l91 sig_type=std_logic lab=vbn}
N 3780 430 3780 470 {}
C {devices/lab_pin.sym} 3780 470 0 0 {name=l92 sig_type=std_logic lab=vss}
N 3780 400 3820 400 {}
C {devices/lab_pin.sym} 3820 400 0 1 {name=l93 sig_type=std_logic lab=vss}
T {MRS: passes MRB's current once pa
falls 0.8 to 0.95 V below vdd. At the
working pa, 0.35 V below vdd, it
carries a few pA} 3840 -720 0 0 0.2 0.2 {}
T {MRD: while wake is high it pulls x,
and with it pg, down, so pa stays above
the level where M3B leaves saturation
and the subtractor again sources what
M3A sinks. W=1, L=1 sinks MLX's 60 nA
at half a volt of wake} 3800 -140 0 0 0.2 0.2 {}
T {MRB: 60 nA from vbn, as MSD,
holds wake at vss while MRS is off} 3700 500 0 0 0.2 0.2 {}
