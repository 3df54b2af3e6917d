v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 200 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -400 0 0 1 {name=p3 lab=clk}
C {devices/iopin.sym} 1560 0 0 0 {name=p4 lab=phi1}
C {devices/iopin.sym} 1340 -100 0 0 {name=p5 lab=phi1b}
C {devices/iopin.sym} 1560 600 0 0 {name=p6 lab=phi2}
C {devices/iopin.sym} 1340 500 0 0 {name=p7 lab=phi2b}
N -400 -200 1540 -200 {lab=vdd}
N -400 200 1540 200 {lab=vss}
N 480 400 1540 400 {lab=vdd}
N 480 800 1540 800 {lab=vss}
C {devices/lab_pin.sym} 480 400 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 800 0 0 {name=l2 sig_type=std_logic lab=vss}
T {PHI1 PATH} -380 -300 0 0 0.4 0.4 {}
T {PHI2 PATH} 500 300 0 0 0.4 0.4 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -130 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 130 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 50 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=vss}
N 20 -200 20 -160 {lab=vdd}
N 20 -100 20 -80 {lab=sp}
N 20 -20 20 20 {lab=xs}
N 20 80 20 100 {lab=sn}
N 20 160 20 200 {lab=vss}
N -20 -130 -20 -50 {lab=clk}
N -20 -50 -20 50 {lab=clk}
N -20 50 -20 130 {lab=clk}
N -400 0 -20 0 {lab=clk}
T {Schmitt input, so the slow clk edge through 1 kOhm cannot clock twice} -360 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 30 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 20 -90 140 -90 {lab=sp}
N 20 90 140 90 {lab=sn}
N 100 -60 100 0 {lab=xs}
N 100 0 100 60 {lab=xs}
N 20 0 280 0 {lab=xs}
T {hysteresis feedback} 160 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -50 0 0 {name=MP7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 50 0 1 {name=l12 sig_type=std_logic lab=vss}
N 320 -200 320 -80 {lab=vdd}
N 320 80 320 200 {lab=vss}
N 280 -50 280 50 {lab=xs}
N 320 -20 320 20 {lab=ck}
N 320 0 380 0 {lab=ck}
N 380 0 440 0 {lab=ck}
C {devices/lab_pin.sym} 380 0 0 1 {name=l13 sig_type=std_logic lab=ck}

C {sky130_fd_pr/pfet_01v8.sym} 460 -50 0 0 {name=MP8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 50 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 50 0 1 {name=l15 sig_type=std_logic lab=vss}
N 480 -200 480 -80 {lab=vdd}
N 480 80 480 200 {lab=vss}
N 440 -50 440 50 {lab=ck}
N 480 -20 480 20 {lab=ckn}
N 480 0 560 0 {lab=ckn}

C {sky130_fd_pr/pfet_01v8.sym} 640 -130 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -50 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 50 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 50 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 50 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 50 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l20 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 800 50 0 0 {name=l21 sig_type=std_logic lab=phi2}
N 660 -200 660 -160 {lab=vdd}
N 660 -100 660 -80 {lab=o1}
N 660 -20 660 20 {lab=n1}
N 660 0 840 0 {lab=n1}
N 840 0 840 20 {lab=n1}
N 660 80 660 200 {lab=vss}
N 840 80 840 200 {lab=vss}
N 560 -130 560 50 {lab=ckn}
N 560 -130 620 -130 {lab=ckn}
N 560 50 620 50 {lab=ckn}
T {NOR pair, each gated by the other phase} 540 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 940 -50 0 0 {name=MP21 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 50 0 0 {name=MN21 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 50 0 1 {name=l23 sig_type=std_logic lab=vss}
N 960 -200 960 -80 {lab=vdd}
N 960 80 960 200 {lab=vss}
N 840 0 920 0 {lab=n1}
N 920 -50 920 50 {lab=n1}
N 960 -20 960 20 {lab=e1}
N 960 0 1020 0 {lab=e1}
N 1020 0 1080 0 {lab=e1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 30 0 0 {name=C11 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 1020 60 1020 200 {lab=vss}
T {delay stage, long L into a MIM load sets the non-overlap gap} 900 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 -50 0 0 {name=MP31 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=MN31 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1120 -200 1120 -80 {lab=vdd}
N 1120 80 1120 200 {lab=vss}
N 1080 -50 1080 50 {lab=e1}
N 1120 -20 1120 20 {lab=f1}
N 1120 0 1180 0 {lab=f1}
N 1180 0 1240 0 {lab=f1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 30 0 0 {name=C12 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 1180 60 1180 200 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1260 -50 0 0 {name=MP41 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 50 0 0 {name=MN41 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -50 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 50 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1280 -200 1280 -80 {lab=vdd}
N 1280 80 1280 200 {lab=vss}
N 1240 -50 1240 50 {lab=f1}
N 1280 -20 1280 20 {lab=phi1b}
N 1280 0 1340 0 {lab=phi1b}
N 1340 0 1400 0 {lab=phi1b}
N 1340 -100 1340 0 {lab=phi1b}
T {phase drivers} 1240 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1420 -50 0 0 {name=MP51 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 50 0 0 {name=MN51 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -50 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 50 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1440 -200 1440 -80 {lab=vdd}
N 1440 80 1440 200 {lab=vss}
N 1400 -50 1400 50 {lab=phi1b}
N 1440 -20 1440 20 {lab=phi1}
N 1440 0 1500 0 {lab=phi1}
N 1500 0 1560 0 {lab=phi1}
C {devices/capa.sym} 1500 30 0 0 {name=C3 m=1 value=5f footprint=1206 device="estimated wire load"}
N 1500 60 1500 200 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 640 470 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 550 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 650 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 650 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 470 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 550 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 650 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 650 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 550 0 0 {name=l34 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 800 650 0 0 {name=l35 sig_type=std_logic lab=phi1}
N 660 400 660 440 {lab=vdd}
N 660 500 660 520 {lab=o2}
N 660 580 660 620 {lab=n2}
N 660 600 840 600 {lab=n2}
N 840 600 840 620 {lab=n2}
N 660 680 660 800 {lab=vss}
N 840 680 840 800 {lab=vss}
N 560 470 560 650 {lab=ck}
N 560 470 620 470 {lab=ck}
N 560 650 620 650 {lab=ck}
N 500 600 560 600 {lab=ck}
C {devices/lab_pin.sym} 500 600 0 0 {name=l36 sig_type=std_logic lab=ck}

C {sky130_fd_pr/pfet_01v8.sym} 940 550 0 0 {name=MP22 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 650 0 0 {name=MN22 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 550 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 650 0 1 {name=l38 sig_type=std_logic lab=vss}
N 960 400 960 520 {lab=vdd}
N 960 680 960 800 {lab=vss}
N 840 600 920 600 {lab=n2}
N 920 550 920 650 {lab=n2}
N 960 580 960 620 {lab=e2}
N 960 600 1020 600 {lab=e2}
N 1020 600 1080 600 {lab=e2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 630 0 0 {name=C21 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 1020 660 1020 800 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1100 550 0 0 {name=MP32 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 650 0 0 {name=MN32 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 650 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1120 400 1120 520 {lab=vdd}
N 1120 680 1120 800 {lab=vss}
N 1080 550 1080 650 {lab=e2}
N 1120 580 1120 620 {lab=f2}
N 1120 600 1180 600 {lab=f2}
N 1180 600 1240 600 {lab=f2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 630 0 0 {name=C22 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 1180 660 1180 800 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1260 550 0 0 {name=MP42 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 650 0 0 {name=MN42 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 650 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1280 400 1280 520 {lab=vdd}
N 1280 680 1280 800 {lab=vss}
N 1240 550 1240 650 {lab=f2}
N 1280 580 1280 620 {lab=phi2b}
N 1280 600 1340 600 {lab=phi2b}
N 1340 600 1400 600 {lab=phi2b}
N 1340 500 1340 600 {lab=phi2b}

C {sky130_fd_pr/pfet_01v8.sym} 1420 550 0 0 {name=MP52 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 650 0 0 {name=MN52 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 550 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 650 0 1 {name=l44 sig_type=std_logic lab=vss}
N 1440 400 1440 520 {lab=vdd}
N 1440 680 1440 800 {lab=vss}
N 1400 550 1400 650 {lab=phi2b}
N 1440 580 1440 620 {lab=phi2}
N 1440 600 1500 600 {lab=phi2}
N 1500 600 1560 600 {lab=phi2}
C {devices/capa.sym} 1500 630 0 0 {name=C4 m=1 value=5f footprint=1206 device="estimated wire load"}
N 1500 660 1500 800 {lab=vss}
