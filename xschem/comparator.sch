v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=phi1}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=phi2}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=q}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=qb}
C {devices/iopin.sym} -400 -140 0 0 {name=p9 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=2
L=0.5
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair, same size as the vth replica in bias so the tail sits near 0.25 V} 50 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
W=2
L=0.5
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
W=2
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
T {tail, 2 uA from vbn_cmp} 650 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {poly load, about 0.25 V drop at 1 uA. A PMOS diode would leave the pair under 0.15 V of V_DS at ss_cold} 930 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R2
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l17 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=ftail}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {latch tail switch, on while phi1 is high} 1550 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M5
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
C {devices/lab_pin.sym} 20 190 0 0 {name=l23 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 220 0 0 {name=l24 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 20 220 0 0 {name=l26 sig_type=std_logic lab=vss}
T {latch inputs driven from the preamp outputs near VDD} 50 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=M6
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
C {devices/lab_pin.sym} 320 190 0 0 {name=l27 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 280 220 0 0 {name=l28 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 320 250 0 0 {name=l29 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 320 220 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M7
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
C {devices/lab_pin.sym} 620 190 0 0 {name=l31 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 580 220 0 0 {name=l32 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 620 250 0 0 {name=l33 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 sig_type=std_logic lab=vss}
T {cross-coupled pair} 650 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M8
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
C {devices/lab_pin.sym} 920 190 0 0 {name=l35 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 880 220 0 0 {name=l36 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 920 250 0 0 {name=l37 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 220 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=M9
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
C {devices/lab_pin.sym} 1220 190 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l40 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l41 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M10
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
C {devices/lab_pin.sym} 1520 190 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l44 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l45 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M11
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
C {devices/lab_pin.sym} 20 410 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l48 sig_type=std_logic lab=phi2n}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 20 440 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {reset to VDD while phi2 is high, so the decision is held through the gap after phi1 falls} 50 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=M12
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
C {devices/lab_pin.sym} 320 410 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 440 0 0 {name=l52 sig_type=std_logic lab=phi2n}
C {devices/lab_pin.sym} 320 470 0 0 {name=l53 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 320 440 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=M13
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
C {devices/lab_pin.sym} 620 410 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 440 0 0 {name=l56 sig_type=std_logic lab=phi2n}
C {devices/lab_pin.sym} 620 470 0 0 {name=l57 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 620 440 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=M14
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
C {devices/lab_pin.sym} 920 410 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 440 0 0 {name=l60 sig_type=std_logic lab=phi2n}
C {devices/lab_pin.sym} 920 470 0 0 {name=l61 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 440 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MN15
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
C {devices/lab_pin.sym} 1220 410 0 0 {name=l63 sig_type=std_logic lab=phi2n}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l64 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l66 sig_type=std_logic lab=vss}
T {local phi2 inverse} 1250 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=MP15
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
C {devices/lab_pin.sym} 1520 410 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l68 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l69 sig_type=std_logic lab=phi2n}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MN16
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
C {devices/lab_pin.sym} 20 630 0 0 {name=l71 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 660 0 0 {name=l72 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 20 690 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 660 0 0 {name=l74 sig_type=std_logic lab=vss}
T {output inverters load both latch nodes alike} 50 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=MP16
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
C {devices/lab_pin.sym} 320 630 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 660 0 0 {name=l76 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 320 690 0 0 {name=l77 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 660 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MN17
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
C {devices/lab_pin.sym} 620 630 0 0 {name=l79 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 660 0 0 {name=l80 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 620 690 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 660 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=MP17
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
C {devices/lab_pin.sym} 920 630 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 660 0 0 {name=l84 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 920 690 0 0 {name=l85 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 660 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1200 660 0 0 {name=C1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l87 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 660 0 0 {name=C2 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l89 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 880 0 0 {name=C3 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 0 850 0 0 {name=l91 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 0 910 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 880 0 0 {name=C4 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 300 850 0 0 {name=l93 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 300 910 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 880 0 0 {name=C5 m=1 value=3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 600 850 0 0 {name=l95 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 910 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M4B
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
C {devices/lab_pin.sym} 20 1070 0 0 {name=l97 sig_type=std_logic lab=ftail}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l100 sig_type=std_logic lab=vss}
T {latch tail, 1 uA from vbn. With the 200 fF loads the regeneration time constant is several ns, so a transient at a 20 ns step still follows it. A faster latch stayed at its balance point in simulation and decided at random} 50 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l101 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l102 sig_type=std_logic lab=vss}
T {latch loads, matched} 630 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1100 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l103 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l104 sig_type=std_logic lab=vss}
