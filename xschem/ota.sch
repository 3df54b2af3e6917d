v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=inn}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT1
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail unit, 4 x 1 uA from vbn} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MT2
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT3
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MT4
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {input pair, folded because a PMOS load would leave it 0.35 V + V_GS,N - V_SG,P of V_DS, near zero with the 1 V PMOS threshold} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 0 {name=l21 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {input pair, near weak inversion for gm at 2 uA} 30 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MBP
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 190 0 0 {name=l25 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 280 220 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {1 uA for the PMOS source reference} 330 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=MPB
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 190 0 0 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 220 0 0 {name=l30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 250 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS source reference, wide so vbn's 1 uA sink keeps 0.15 V of margin at ss_cold} 630 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MFA1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 190 0 0 {name=l33 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 880 220 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 250 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 220 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {folding source, 3 units: 2 uA to the pair, 1 uA to the cascode} 930 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=MFA2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l37 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l38 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MFA3
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 410 0 0 {name=l41 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} -20 440 0 0 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 470 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 440 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MFB1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 410 0 0 {name=l45 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 280 440 0 0 {name=l46 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 470 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 440 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {folding source, 3 units} 330 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MFB2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 410 0 0 {name=l49 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 580 440 0 0 {name=l50 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 470 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 440 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=MFB3
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 410 0 0 {name=l53 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 880 440 0 0 {name=l54 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 470 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 440 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=MCA
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l57 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l59 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {cascode gate on vss: its V_SG of about 1 V leaves the folding sources 0.29 V at ss_cold} 1230 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MCB
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 0 {name=l61 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 660 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 690 0 0 {name=l63 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 660 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {cascode, matched to MCA} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MLA
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 630 0 0 {name=l65 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 280 660 0 0 {name=l66 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 320 690 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 660 0 0 {name=l68 sig_type=std_logic lab=vss}
T {mirror load, long for output resistance} 330 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MLB
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 630 0 0 {name=l69 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 580 660 0 0 {name=l70 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 620 690 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 660 0 0 {name=l72 sig_type=std_logic lab=vss}
T {mirror load, sits at VDD - V_SG of M5} 630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=M5
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 630 0 0 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 660 0 0 {name=l74 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 920 690 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 660 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {output stage, wide so V_dsat stays near 0.1 V at the top of the vint swing} 930 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=MS1
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l80 sig_type=std_logic lab=vss}
T {output sink, 8 x 1 uA from vbn} 1230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MS2
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 850 0 0 {name=l81 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 880 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 910 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MS3
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 850 0 0 {name=l85 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 880 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 910 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 880 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=MS4
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 850 0 0 {name=l89 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 880 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 910 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 880 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=MS5
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 850 0 0 {name=l93 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 880 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 910 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 880 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=MS6
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l97 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MS7
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l101 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MS8
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l105 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1100 0 0 {name=RZ
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l109 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l110 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l111 sig_type=std_logic lab=vss}
T {nulling resistor, about 18 kOhm, puts the zero in the left half plane} 630 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1100 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l112 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l113 sig_type=std_logic lab=out}
T {Miller capacitor, about 3.2 pF for 1.8 MHz in the integrator loop} 930 1030 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1100 0 0 {name=CW1 m=1 value=3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l114 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1320 0 0 {name=CW2 m=1 value=3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l116 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1320 0 0 {name=CW3 m=1 value=3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 300 1290 0 0 {name=l118 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 300 1350 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1320 0 0 {name=CW4 m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 600 1290 0 0 {name=l120 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 1350 0 0 {name=l121 sig_type=std_logic lab=vss}
