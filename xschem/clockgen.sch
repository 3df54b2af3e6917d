v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=phi1}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=phi1b}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=phi2}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=phi2b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Schmitt input, so the slow clk edge through 1 kOhm cannot clock twice} 50 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {hysteresis feedback} 1250 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN7
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=MP7
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 320 190 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 220 0 0 {name=l30 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 320 250 0 0 {name=l31 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 320 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MN8
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 620 190 0 0 {name=l33 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 580 220 0 0 {name=l34 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 620 250 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 220 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MP8
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 920 190 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 220 0 0 {name=l38 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 920 250 0 0 {name=l39 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 920 220 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=M9
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1220 190 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l42 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l43 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {NOR pair, each gated by the other phase} 1250 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M10
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 1520 190 0 0 {name=l45 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l46 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l47 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M11
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 20 470 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=M12
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 320 410 0 0 {name=l53 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 280 440 0 0 {name=l54 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 320 470 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 440 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=M13
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 620 410 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 440 0 0 {name=l58 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 620 470 0 0 {name=l59 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 620 440 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=M14
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 920 410 0 0 {name=l61 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 880 440 0 0 {name=l62 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 920 470 0 0 {name=l63 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 920 440 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=M15
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1220 410 0 0 {name=l65 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l66 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M16
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1520 410 0 0 {name=l69 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l70 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MN21
W=0.42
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
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 690 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 660 0 0 {name=l76 sig_type=std_logic lab=vss}
T {delay stage, long L into a MIM load sets the non-overlap gap} 50 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=MP21
W=1
L=4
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
C {devices/lab_pin.sym} 320 630 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 660 0 0 {name=l78 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 690 0 0 {name=l79 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 320 660 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 660 0 0 {name=C11 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 630 0 0 {name=l81 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 600 690 0 0 {name=l82 sig_type=std_logic lab=vss}
T {delay load} 630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=MN31
W=0.42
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
C {devices/lab_pin.sym} 920 630 0 0 {name=l83 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 880 660 0 0 {name=l84 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 920 690 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 660 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 660 0 0 {name=MP31
W=1
L=4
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
C {devices/lab_pin.sym} 1220 630 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l88 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l89 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 660 0 0 {name=C12 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l91 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN41
W=1
L=0.15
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
C {devices/lab_pin.sym} 20 850 0 0 {name=l93 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} -20 880 0 0 {name=l94 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 20 910 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l96 sig_type=std_logic lab=vss}
T {phase drivers} 50 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=MP41
W=2
L=0.15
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
C {devices/lab_pin.sym} 320 850 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 880 0 0 {name=l98 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 320 910 0 0 {name=l99 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 320 880 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=MN51
W=1
L=0.15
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
C {devices/lab_pin.sym} 620 850 0 0 {name=l101 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 580 880 0 0 {name=l102 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 620 910 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 880 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MP51
W=2
L=0.15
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
C {devices/lab_pin.sym} 920 850 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 880 0 0 {name=l106 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 920 910 0 0 {name=l107 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 920 880 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=MN22
W=0.42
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
C {devices/lab_pin.sym} 1220 850 0 0 {name=l109 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l110 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 880 0 0 {name=MP22
W=1
L=4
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
C {devices/lab_pin.sym} 1520 850 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l114 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1520 910 0 0 {name=l115 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=C21 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l117 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MN32
W=0.42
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
C {devices/lab_pin.sym} 320 1070 0 0 {name=l119 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l120 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MP32
W=1
L=4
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
C {devices/lab_pin.sym} 620 1070 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l124 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l125 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1100 0 0 {name=C22 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l127 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MN42
W=1
L=0.15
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
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l129 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l130 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=MP42
W=2
L=0.15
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
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l134 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l135 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MN52
W=1
L=0.15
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
C {devices/lab_pin.sym} 20 1290 0 0 {name=l137 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l138 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1320 0 0 {name=MP52
W=2
L=0.15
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
C {devices/lab_pin.sym} 320 1290 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l142 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l143 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 600 1320 0 0 {name=C3 m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 600 1290 0 0 {name=l145 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 600 1350 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 1320 0 0 {name=C4 m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 900 1290 0 0 {name=l147 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 900 1350 0 0 {name=l148 sig_type=std_logic lab=vss}
