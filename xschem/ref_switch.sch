v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -260 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 420 -280 3 0 {name=p3 lab=irefp}
C {devices/iopin.sym} 420 360 1 0 {name=p4 lab=irefn}
C {devices/iopin.sym} 300 -20 0 1 {name=p5 lab=bit}
C {devices/iopin.sym} 560 -60 3 0 {name=p6 lab=bitb}
C {devices/iopin.sym} 460 60 0 0 {name=p7 lab=sum}
C {devices/iopin.sym} 700 60 0 0 {name=p8 lab=dump}
N -200 -260 200 -260 {lab=vdd}
N -200 300 200 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 1 {name=MPD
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
T {P cascode reference at 20 to 50 times
the cascode's current density, so irefp
sits 0.1 to 0.2 V below VDD} -330 -230 0 0 0.2 0.2 {}
N -20 -210 -20 -260 {lab=vdd}
N -20 -180 -50 -180 {lab=vdd}
C {devices/lab_pin.sym} -50 -180 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -20 -150 -20 -120 {lab=pcas}
N -20 -120 40 -120 {lab=pcas}
N 40 -120 40 -180 {lab=pcas}
N 20 -180 40 -180 {lab=pcas}
N -120 -120 -20 -120 {lab=pcas}
N -120 -90 -120 -120 {lab=pcas}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l2 sig_type=std_logic lab=pcas}
C {devices/capa.sym} -120 -60 0 0 {name=CW3 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} -120 -30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 1 {name=MLK1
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
T {bias sink, 0.3 to 0.75 uA over corners.
Gate on VDD, so the bias has one state and
needs no start-up. Two W=0.5 L=20 in series,
because the models end at L=20 and give a
negative pclm at W=0.42 L=20 in ss} -330 0 0 0 0.2 0.2 {}
N -20 -120 -20 -70 {lab=pcas}
N 20 -40 50 -40 {lab=vdd}
C {devices/lab_pin.sym} 50 -40 0 1 {name=l4 sig_type=std_logic lab=vdd}
N -20 -40 -50 -40 {lab=vss}
C {devices/lab_pin.sym} -50 -40 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 1 {name=MLK2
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
N -20 -10 -20 50 {lab=leak}
N 20 80 50 80 {lab=vdd}
C {devices/lab_pin.sym} 50 80 0 1 {name=l6 sig_type=std_logic lab=vdd}
N -20 80 -50 80 {lab=vss}
C {devices/lab_pin.sym} -50 80 0 0 {name=l7 sig_type=std_logic lab=vss}
N -20 110 -20 300 {lab=vss}
N 40 -120 140 -120 {lab=pcas}
N 140 -120 140 -180 {lab=pcas}
C {sky130_fd_pr/pfet_01v8.sym} 160 -180 0 0 {name=MPM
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
T {copies the bias sink
for the N side} 200 -240 0 0 0.2 0.2 {}
N 180 -210 180 -260 {lab=vdd}
N 180 -180 210 -180 {lab=vdd}
C {devices/lab_pin.sym} 210 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 180 -150 180 -90 {lab=ncas}
N 180 -90 180 -70 {lab=ncas}
C {sky130_fd_pr/nfet_01v8.sym} 160 -40 0 0 {name=MND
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
T {N cascode reference, long so irefn
sits 0.25 to 0.36 V above ground} 200 20 0 0 0.2 0.2 {}
N 140 -40 120 -40 {lab=ncas}
N 120 -40 120 -90 {lab=ncas}
N 120 -90 180 -90 {lab=ncas}
N 180 -40 210 -40 {lab=vss}
C {devices/lab_pin.sym} 210 -40 0 1 {name=l9 sig_type=std_logic lab=vss}
N 180 -10 180 300 {lab=vss}
N 180 -90 260 -90 {lab=ncas}
C {devices/lab_pin.sym} 260 -90 0 1 {name=l10 sig_type=std_logic lab=ncas}
C {devices/capa.sym} 260 -60 0 0 {name=CW4 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=MCP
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
T {P cascode, weak inversion at 200 nA.
Its gain keeps irefp within 0.4 mV at tt
for 50 mV between sum and dump} 480 -240 0 0 0.2 0.2 {}
N 420 -210 420 -280 {lab=irefp}
N 380 -180 350 -180 {lab=pcas}
C {devices/lab_pin.sym} 350 -180 0 0 {name=l12 sig_type=std_logic lab=pcas}
N 420 -180 450 -180 {lab=vdd}
C {devices/lab_pin.sym} 450 -180 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 420 -150 420 -100 {lab=np}
N 420 -100 520 -100 {lab=np}
N 520 -100 620 -100 {lab=np}
N 620 -100 620 -50 {lab=np}
N 420 -100 420 -50 {lab=np}
N 520 -100 520 -70 {lab=np}
C {devices/capa.sym} 520 -40 0 0 {name=CW1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -20 0 0 {name=MSP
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
N 420 -20 450 -20 {lab=vdd}
C {devices/lab_pin.sym} 450 -20 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -20 0 0 {name=MDP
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
T {minimum switches for low injection,
on while bit = 0, in triode since np
sits on sum. MDP matches MSP} 680 -100 0 0 0.2 0.2 {}
N 620 -20 650 -20 {lab=vdd}
C {devices/lab_pin.sym} 650 -20 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 380 -20 340 -20 {lab=bit}
N 340 -20 300 -20 {lab=bit}
N 340 -20 340 140 {lab=bit}
N 340 140 380 140 {lab=bit}
N 580 -20 560 -20 {lab=bitb}
N 560 -20 560 140 {lab=bitb}
N 560 140 580 140 {lab=bitb}
N 560 -20 560 -60 {lab=bitb}
N 420 10 420 60 {lab=sum}
N 420 60 420 110 {lab=sum}
N 420 60 460 60 {lab=sum}
N 620 10 620 60 {lab=dump}
N 620 60 620 110 {lab=dump}
N 620 60 700 60 {lab=dump}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MSN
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
N 420 140 450 140 {lab=vss}
C {devices/lab_pin.sym} 450 140 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=MDN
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
T {minimum switches, saturated, so nn
is VDD - V_GS in both states.
MDN matches MSN} 680 120 0 0 0.2 0.2 {}
N 620 140 650 140 {lab=vss}
C {devices/lab_pin.sym} 650 140 0 1 {name=l18 sig_type=std_logic lab=vss}
N 420 170 420 200 {lab=nn}
N 420 200 520 200 {lab=nn}
N 520 200 620 200 {lab=nn}
N 620 200 620 170 {lab=nn}
N 520 200 520 210 {lab=nn}
C {devices/capa.sym} 520 240 0 0 {name=CW2 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 520 270 0 0 {name=l19 sig_type=std_logic lab=vss}
N 420 200 420 250 {lab=nn}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MCN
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
T {N cascode, weak inversion at 200 nA} 560 300 0 0 0.2 0.2 {}
N 420 310 420 360 {lab=irefn}
N 380 280 350 280 {lab=ncas}
C {devices/lab_pin.sym} 350 280 0 0 {name=l20 sig_type=std_logic lab=ncas}
N 420 280 450 280 {lab=vss}
C {devices/lab_pin.sym} 450 280 0 1 {name=l21 sig_type=std_logic lab=vss}
