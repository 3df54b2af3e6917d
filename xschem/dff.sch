v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -200 0 0 1 {name=p3 lab=d}
C {devices/iopin.sym} -520 700 0 1 {name=p4 lab=clk}
C {devices/iopin.sym} 380 700 0 1 {name=p5 lab=q}
C {devices/iopin.sym} 920 0 0 0 {name=p6 lab=qb}
N -200 -300 900 -300 {lab=vdd}
N -200 300 900 300 {lab=vss}
N -520 400 900 400 {lab=vdd}
N -520 1000 900 1000 {lab=vss}
C {devices/lab_pin.sym} -520 400 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 1000 0 0 {name=l2 sig_type=std_logic lab=vss}
T {MASTER} -120 -400 0 0 0.4 0.4 {}
T {SLAVE} 380 -400 0 0 0.4 0.4 {}
T {CLOCK PHASES AND FEEDBACK} -500 1060 0 0 0.4 0.4 {}
T {Static master-slave flop of clocked inverters. Every storage node is driven at full strength in both phases, and the inputs see only gates, so no node rests on a keeper or on a gap between clock phases.} -500 1120 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -170 0 0 {name=MP3A W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -90 0 0 {name=MP3B W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 90 0 0 {name=MN3B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 170 0 0 {name=MN3A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l7 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} -20 90 0 0 {name=l8 sig_type=std_logic lab=clkn}
N 20 -300 20 -200 {lab=vdd}
N 20 -140 20 -120 {lab=p3}
N 20 -60 20 60 {lab=m1}
N 20 120 20 140 {lab=n3}
N 20 200 20 300 {lab=vss}
N -60 -170 -60 170 {lab=d}
N -60 -170 -20 -170 {lab=d}
N -60 170 -20 170 {lab=d}
N -200 0 -60 0 {lab=d}
T {input, on while clk is low} -120 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 50 0 1 {name=l10 sig_type=std_logic lab=vss}
N 20 0 140 0 {lab=m1}
N 140 0 180 0 {lab=m1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 30 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 140 60 140 300 {lab=vss}
N 180 -50 180 50 {lab=m1}
N 220 -300 220 -80 {lab=vdd}
N 220 80 220 300 {lab=vss}
N 220 -20 220 20 {lab=m2}
N 220 0 340 0 {lab=m2}
N 340 0 380 0 {lab=m2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 30 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 340 60 340 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 440 -170 0 0 {name=MP6A W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -90 0 0 {name=MP6B W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 90 0 0 {name=MN6B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 170 0 0 {name=MN6A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -90 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 90 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 170 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l15 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 420 90 0 0 {name=l16 sig_type=std_logic lab=clkp}
N 460 -300 460 -200 {lab=vdd}
N 460 -140 460 -120 {lab=p6}
N 460 -60 460 60 {lab=s1}
N 460 120 460 140 {lab=n6}
N 460 200 460 300 {lab=vss}
N 380 -170 380 170 {lab=m2}
N 380 -170 420 -170 {lab=m2}
N 380 170 420 170 {lab=m2}
T {input, on while clk is high} 320 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 640 -50 0 0 {name=MP7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 50 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 50 0 1 {name=l18 sig_type=std_logic lab=vss}
N 460 0 580 0 {lab=s1}
N 580 0 620 0 {lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 30 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 580 60 580 300 {lab=vss}
N 620 -50 620 50 {lab=s1}
N 660 -300 660 -80 {lab=vdd}
N 660 80 660 300 {lab=vss}
N 660 -20 660 20 {lab=s2}
N 660 0 780 0 {lab=s2}
N 780 0 820 0 {lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 30 0 0 {name=C4 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 780 60 780 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 840 -50 0 0 {name=MP10 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 50 0 0 {name=MN10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 50 0 1 {name=l20 sig_type=std_logic lab=vss}
N 820 -50 820 50 {lab=s2}
N 860 -300 860 -80 {lab=vdd}
N 860 80 860 300 {lab=vss}
N 860 -20 860 20 {lab=qb}
N 860 0 920 0 {lab=qb}
T {output drivers for the reference switch and the counter bridge} 700 -260 0 0 0.2 0.2 {}
T {storage loads, about 130 fF, so that every change of state moves far more charge
than the transient's charge tolerance and the step control resolves it} 120 320 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 530 0 1 {name=MP5A W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 610 0 1 {name=MP5B W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 790 0 1 {name=MN5B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 870 0 1 {name=MN5A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 530 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 610 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 790 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 870 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 610 0 1 {name=l25 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 220 790 0 1 {name=l26 sig_type=std_logic lab=clkp}
N 180 400 180 500 {lab=vdd}
N 180 560 180 580 {lab=p5}
N 180 640 180 760 {lab=m1}
N 180 820 180 840 {lab=n5}
N 180 900 180 1000 {lab=vss}
N 300 0 300 870 {lab=m2}
N 220 530 300 530 {lab=m2}
N 220 870 300 870 {lab=m2}
N 180 700 100 700 {lab=m1}
N 100 0 100 700 {lab=m1}
T {master feedback, on while clk is high, at the strength of the input} 60 1030 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 460 650 0 1 {name=MP9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 750 0 1 {name=MN9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 650 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 750 0 0 {name=l28 sig_type=std_logic lab=vss}
N 440 400 440 620 {lab=vdd}
N 440 780 440 1000 {lab=vss}
N 480 650 480 750 {lab=s1}
N 440 680 440 720 {lab=q}
N 440 700 380 700 {lab=q}

C {sky130_fd_pr/pfet_01v8.sym} 640 530 0 1 {name=MP8A W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 610 0 1 {name=MP8B W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 790 0 1 {name=MN8B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 870 0 1 {name=MN8A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 610 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 790 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 870 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 610 0 1 {name=l33 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 660 790 0 1 {name=l34 sig_type=std_logic lab=clkn}
N 620 400 620 500 {lab=vdd}
N 620 560 620 580 {lab=p8}
N 620 640 620 760 {lab=s1}
N 620 820 620 840 {lab=n8}
N 620 900 620 1000 {lab=vss}
N 740 0 740 870 {lab=s2}
N 660 530 740 530 {lab=s2}
N 660 870 740 870 {lab=s2}
N 620 700 540 700 {lab=s1}
N 540 700 480 700 {lab=s1}
N 540 0 540 700 {lab=s1}
T {slave feedback, on while clk is low} 560 1030 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -400 650 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 750 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 650 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 750 0 1 {name=l36 sig_type=std_logic lab=vss}
N -520 700 -420 700 {lab=clk}
N -420 650 -420 750 {lab=clk}
N -380 400 -380 620 {lab=vdd}
N -380 780 -380 1000 {lab=vss}
N -380 680 -380 720 {lab=clkn}
N -380 700 -320 700 {lab=clkn}
N -320 700 -260 700 {lab=clkn}
C {devices/lab_pin.sym} -320 700 0 1 {name=l37 sig_type=std_logic lab=clkn}

C {sky130_fd_pr/pfet_01v8.sym} -240 650 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 750 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 650 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 750 0 1 {name=l39 sig_type=std_logic lab=vss}
N -260 650 -260 750 {lab=clkn}
N -220 400 -220 620 {lab=vdd}
N -220 780 -220 1000 {lab=vss}
N -220 680 -220 720 {lab=clkp}
N -220 700 -160 700 {lab=clkp}
C {devices/lab_pin.sym} -160 700 0 1 {name=l40 sig_type=std_logic lab=clkp}
T {local clock phases, both from one buffer pair} -500 480 0 0 0.2 0.2 {}
