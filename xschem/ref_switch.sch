v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=irefp}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=irefn}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=bit}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=bitb}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=sum}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=dump}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MLK1
W=0.5
L=20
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=leak}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias sink, 0.3 to 0.75 uA over corners. Fixed gate, so the bias has one state and needs no start-up. Two W=0.5, L=20 devices in series, because the models end at L=20 and give a negative pclm at W=0.42, L=20 in ss} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MLK2
W=0.5
L=20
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
C {devices/lab_pin.sym} 20 -470 0 0 {name=l101 sig_type=std_logic lab=leak}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l104 sig_type=std_logic lab=vss}
T {lower half of the bias sink} 30 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPD
W=0.8
L=2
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {P cascode reference, 20 to 50 times the cascode's current density, so irefp sits 0.1 to 0.2 V below VDD} 330 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPM
W=0.42
L=2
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {copies the bias sink for the N side} 630 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MND
W=0.42
L=12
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {N cascode reference, long so irefn sits 0.25 to 0.36 V above ground} 930 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MCP
W=16
L=2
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=irefp}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {P cascode, weak inversion at 200 nA. Its gain keeps irefp within 0.4 mV at tt for 50 mV between sum and dump} 1230 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MCN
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
C {devices/lab_pin.sym} 20 190 0 0 {name=l21 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=irefn}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {N cascode, weak inversion at 200 nA} 30 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=MSP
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
C {devices/lab_pin.sym} 320 190 0 0 {name=l25 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 280 220 0 0 {name=l26 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 320 250 0 0 {name=l27 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 320 220 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {minimum switch for low injection, on while bit = 0, in triode since np sits on sum} 330 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=MDP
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
C {devices/lab_pin.sym} 620 190 0 0 {name=l29 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 220 0 0 {name=l30 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 620 250 0 0 {name=l31 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 620 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {matched to MSP} 630 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MSN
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
C {devices/lab_pin.sym} 920 190 0 0 {name=l33 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 880 220 0 0 {name=l34 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 920 250 0 0 {name=l35 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 920 220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {minimum switch, saturated, so nn is VDD - V_GS in both states} 930 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MDN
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
C {devices/lab_pin.sym} 1220 190 0 0 {name=l37 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l38 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l39 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l40 sig_type=std_logic lab=vss}
T {matched to MSN} 1230 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 440 0 0 {name=CW1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 0 410 0 0 {name=l41 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 0 470 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 440 0 0 {name=CW2 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 300 410 0 0 {name=l43 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 300 470 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 440 0 0 {name=CW3 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 600 410 0 0 {name=l45 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 600 470 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 440 0 0 {name=CW4 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 900 410 0 0 {name=l47 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 900 470 0 0 {name=l48 sig_type=std_logic lab=vss}
