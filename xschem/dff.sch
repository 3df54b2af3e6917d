v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=d}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=clk}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {local clock phases} 50 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=clknd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {master transmission gate, open while clk is low, on the delayed phases} 1250 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=clkpd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN5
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
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=MP5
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
C {devices/lab_pin.sym} 280 220 0 0 {name=l30 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 320 250 0 0 {name=l31 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 320 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {weak feedback inverter, L=1. At the clock edge the keeper and the next transmission gate conduct together for an inverter delay, and with equal strengths the slave's old state could overwrite the master} 650 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MN6
W=0.42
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
C {devices/lab_pin.sym} 620 190 0 0 {name=l33 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 580 220 0 0 {name=l34 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 620 250 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 220 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MP6
W=0.84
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
C {devices/lab_pin.sym} 920 190 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 220 0 0 {name=l38 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 920 250 0 0 {name=l39 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 920 220 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M7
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
C {devices/lab_pin.sym} 1220 190 0 0 {name=l41 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l42 sig_type=std_logic lab=clkpd}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l43 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l44 sig_type=std_logic lab=vss}
T {master keeper gate} 1250 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M8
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
C {devices/lab_pin.sym} 1520 190 0 0 {name=l45 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l46 sig_type=std_logic lab=clknd}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l47 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M9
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
C {devices/lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 20 470 0 0 {name=l51 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=vss}
T {slave transmission gate, open while clk is high} 50 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=M10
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
C {devices/lab_pin.sym} 320 410 0 0 {name=l53 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 280 440 0 0 {name=l54 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 320 470 0 0 {name=l55 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 320 440 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=MN11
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
C {devices/lab_pin.sym} 620 410 0 0 {name=l57 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 580 440 0 0 {name=l58 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 620 470 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 440 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=MP11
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
C {devices/lab_pin.sym} 920 410 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 440 0 0 {name=l62 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 920 470 0 0 {name=l63 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 920 440 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {weak feedback inverter, L=1, as in the master} 1250 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MN12
W=0.42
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
C {devices/lab_pin.sym} 1220 410 0 0 {name=l65 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l66 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=MP12
W=0.84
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
C {devices/lab_pin.sym} 1520 410 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l70 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l71 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M13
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
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 20 690 0 0 {name=l75 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 660 0 0 {name=l76 sig_type=std_logic lab=vss}
T {slave keeper gate} 50 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=M14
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
C {devices/lab_pin.sym} 320 630 0 0 {name=l77 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 280 660 0 0 {name=l78 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 320 690 0 0 {name=l79 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 320 660 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MN15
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
C {devices/lab_pin.sym} 620 630 0 0 {name=l81 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 660 0 0 {name=l82 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 620 690 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 660 0 0 {name=l84 sig_type=std_logic lab=vss}
T {output drivers for the reference switch and the counter bridge} 650 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=MP15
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
C {devices/lab_pin.sym} 920 630 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 660 0 0 {name=l86 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 920 690 0 0 {name=l87 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 660 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=MN16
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
C {devices/lab_pin.sym} 1220 630 0 0 {name=l89 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l90 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 660 0 0 {name=MP16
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
C {devices/lab_pin.sym} 1520 630 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l94 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l95 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {delayed phases for the master, L=0.5 for a slower stage. When clk falls, d still holds the latch's reset level, so the master must open only after the slave has closed} 50 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN17
W=0.42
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
C {devices/lab_pin.sym} 20 850 0 0 {name=l97 sig_type=std_logic lab=clknd}
C {devices/lab_pin.sym} -20 880 0 0 {name=l98 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 20 910 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=MP17
W=0.84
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
C {devices/lab_pin.sym} 320 850 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 880 0 0 {name=l102 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 320 910 0 0 {name=l103 sig_type=std_logic lab=clknd}
C {devices/lab_pin.sym} 320 880 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=MN18
W=0.42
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
C {devices/lab_pin.sym} 620 850 0 0 {name=l105 sig_type=std_logic lab=clkpd}
C {devices/lab_pin.sym} 580 880 0 0 {name=l106 sig_type=std_logic lab=clknd}
C {devices/lab_pin.sym} 620 910 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 880 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MP18
W=0.84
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
C {devices/lab_pin.sym} 920 850 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 880 0 0 {name=l110 sig_type=std_logic lab=clknd}
C {devices/lab_pin.sym} 920 910 0 0 {name=l111 sig_type=std_logic lab=clkpd}
C {devices/lab_pin.sym} 920 880 0 0 {name=l112 sig_type=std_logic lab=vdd}
