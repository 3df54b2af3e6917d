v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 400 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -100 -100 0 1 {name=p3 lab=inp}
C {devices/iopin.sym} 420 -100 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -100 170 0 1 {name=p5 lab=phi1}
C {devices/iopin.sym} -100 250 0 1 {name=p6 lab=phi2}
C {devices/iopin.sym} 1620 -200 0 0 {name=p7 lab=q}
C {devices/iopin.sym} 1940 -200 0 0 {name=p8 lab=qb}
C {devices/iopin.sym} -100 0 0 1 {name=p9 lab=vbn}
N -100 -400 1960 -400 {lab=vdd}
N -100 400 1960 400 {lab=vss}
T {PREAMPLIFIER} -80 -540 0 0 0.4 0.4 {}
T {LATCH} 520 -540 0 0 0.4 0.4 {}
T {SR LATCH} 1380 -540 0 0 0.4 0.4 {}

C {sky130_fd_pr/res_high_po.sym} 40 -300 0 0 {name=R1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 240 -300 0 1 {name=R2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l2 sig_type=std_logic lab=vss}
N 40 -400 40 -330 {lab=vdd}
N 240 -400 240 -330 {lab=vdd}
T {poly loads, about 0.25 V drop at 1 uA. A PMOS diode would leave
the pair under 0.15 V of V_DS at ss_cold} -80 -490 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 20 -100 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -100 0 1 {name=M2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l4 sig_type=std_logic lab=vss}
N -100 -100 0 -100 {lab=inp}
N 280 -100 340 -100 {lab=inn}
N 340 -100 420 -100 {lab=inn}
N 40 -270 40 -200 {lab=da}
N 40 -200 40 -130 {lab=da}
N 240 -270 240 -200 {lab=db}
N 240 -200 240 -130 {lab=db}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l5 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l6 sig_type=std_logic lab=db}
N 40 -70 40 -40 {lab=tail}
N 240 -70 240 -40 {lab=tail}
N 40 -40 240 -40 {lab=tail}
T {input pair, same size as the vth replica in bias,
so the tail sits near 0.25 V} -80 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=M3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 0 0 1 {name=l7 sig_type=std_logic lab=vss}
N 140 -40 140 -30 {lab=tail}
N 140 30 140 400 {lab=vss}
N -100 0 100 0 {lab=vbn}
T {tail, 2 uA from vbn_cmp} 160 30 0 0 0.2 0.2 {}

C {devices/capa.sym} -40 -170 0 0 {name=C1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/capa.sym} 320 -170 0 0 {name=C2 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/capa.sym} 340 -70 0 0 {name=C5 m=1 value=3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} -40 -140 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -40 0 1 {name=l10 sig_type=std_logic lab=vss}
N 40 -200 -40 -200 {lab=da}
N 240 -200 320 -200 {lab=db}

C {sky130_fd_pr/pfet_01v8.sym} 560 -250 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -250 0 1 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -250 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -250 0 1 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -250 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 580 -400 580 -280 {lab=vdd}
N 700 -400 700 -280 {lab=vdd}
N 900 -400 900 -280 {lab=vdd}
N 1020 -400 1020 -280 {lab=vdd}
N 580 -220 640 -220 {lab=la}
N 640 -220 700 -220 {lab=la}
N 900 -220 960 -220 {lab=lb}
N 960 -220 1020 -220 {lab=lb}
C {devices/lab_wire.sym} 640 -220 0 0 {name=l15 sig_type=std_logic lab=la}
C {devices/lab_wire.sym} 960 -220 0 0 {name=l16 sig_type=std_logic lab=lb}
N 580 -220 580 -80 {lab=la}
N 1020 -220 1020 -80 {lab=lb}
T {cross-coupled pair, reset to VDD while phi2 is high} 520 -490 0 0 0.2 0.2 {}
T {inputs M5 and M6 driven from the preamplifier outputs near VDD} 520 -465 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 560 -50 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -50 0 1 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l18 sig_type=std_logic lab=vss}
N 540 -250 540 -50 {lab=lb}
N 1060 -250 1060 -50 {lab=la}
N 1020 -150 540 -150 {lab=lb}
N 580 -120 1060 -120 {lab=la}

C {sky130_fd_pr/pfet_01v8.sym} 720 -30 0 1 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -30 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -60 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 580 -20 580 20 {lab=xa}
N 580 0 700 0 {lab=xa}
N 1020 -20 1020 20 {lab=xb}
N 1020 0 900 0 {lab=xb}
N 740 -250 740 -30 {lab=phi2n}
N 860 -250 860 -30 {lab=phi2n}
N 740 -250 800 -250 {lab=phi2n}
N 800 -250 860 -250 {lab=phi2n}
C {devices/lab_wire.sym} 800 -250 0 0 {name=l23 sig_type=std_logic lab=phi2n}

C {sky130_fd_pr/nfet_01v8.sym} 560 50 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 50 0 1 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 50 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 50 0 0 {name=l26 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l27 sig_type=std_logic lab=db}
N 580 80 580 110 {lab=foot}
N 1020 80 1020 110 {lab=foot}
N 580 110 1020 110 {lab=foot}
N 800 110 800 140 {lab=foot}

C {sky130_fd_pr/nfet_01v8.sym} 780 170 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 250 0 0 {name=M4B W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 250 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 170 0 0 {name=l30 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 760 250 0 0 {name=l31 sig_type=std_logic lab=vbn}
N 800 200 800 220 {lab=ftail}
N 800 280 800 400 {lab=vss}
T {tail switch, on while phi1 is high} 840 150 0 0 0.2 0.2 {}
T {latch tail, 2 uA from vbn while phi1 is high. With the 50 fF loads
the latch resolves within a few ns of phi1's rise, while the
transient still takes short steps at that edge} 840 230 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 460 300 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/capa.sym} 520 300 0 0 {name=C3 m=1 value=2f footprint=1206 device="estimated wire load"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 300 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/capa.sym} 1080 300 0 0 {name=C4 m=1 value=2f footprint=1206 device="estimated wire load"}
N 460 270 490 270 {lab=la}
N 490 270 520 270 {lab=la}
N 1080 270 1110 270 {lab=lb}
N 1110 270 1140 270 {lab=lb}
C {devices/lab_wire.sym} 490 270 0 0 {name=l32 sig_type=std_logic lab=la}
C {devices/lab_wire.sym} 1110 270 0 0 {name=l33 sig_type=std_logic lab=lb}
N 460 330 460 400 {lab=vss}
N 520 330 520 400 {lab=vss}
N 1080 330 1080 400 {lab=vss}
N 1140 330 1140 400 {lab=vss}
T {latch loads, matched} 440 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1220 -300 0 0 {name=MP15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -200 0 0 {name=MN15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -170 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1240 -400 1240 -330 {lab=vdd}
N 1240 -270 1240 -230 {lab=phi2n}
N 1240 -250 1300 -250 {lab=phi2n}
C {devices/lab_wire.sym} 1300 -250 0 0 {name=l37 sig_type=std_logic lab=phi2n}
N 1200 -300 1200 -250 {lab=phi2}
N 1200 -250 1200 -200 {lab=phi2}
C {devices/lab_pin.sym} 1200 -250 0 0 {name=l38 sig_type=std_logic lab=phi2}
T {local phi2 inverse} 1160 -140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1420 -250 0 0 {name=MP16 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -250 0 0 {name=MP17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -70 0 0 {name=MN16 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 10 0 0 {name=MN17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -250 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -250 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 -70 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 10 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1440 -400 1440 -280 {lab=vdd}
N 1580 -400 1580 -280 {lab=vdd}
N 1440 -220 1440 -200 {lab=q}
N 1440 -200 1440 -100 {lab=q}
N 1580 -220 1580 -200 {lab=q}
N 1440 -200 1500 -200 {lab=q}
N 1500 -200 1580 -200 {lab=q}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -170 0 0 {name=C8 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -140 0 1 {name=l53 sig_type=std_logic lab=vss}
N 1580 -200 1620 -200 {lab=q}
N 1440 -40 1440 -20 {lab=n16}
N 1440 40 1440 400 {lab=vss}
N 1400 -250 1400 -70 {lab=lb}
N 1360 -160 1400 -160 {lab=lb}
C {devices/lab_pin.sym} 1360 -160 0 0 {name=l43 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1540 -250 0 0 {name=l44 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1400 10 0 0 {name=l45 sig_type=std_logic lab=qb}
T {holds the decision through the reset phase, so q changes only after phi1 rises} 1380 -490 0 0 0.2 0.2 {}
T {NAND pair, W=0.84 for a full swing into the flip-flop. C8 and C9 (about 130 fF) make every change of state
move far more charge than the transient's charge tolerance, so the step control resolves it} 1380 -465 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1720 -250 0 0 {name=MP18 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -250 0 0 {name=MP19 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -70 0 0 {name=MN18 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 10 0 0 {name=MN19 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -250 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -250 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 -70 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 10 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1740 -400 1740 -280 {lab=vdd}
N 1880 -400 1880 -280 {lab=vdd}
N 1740 -220 1740 -200 {lab=qb}
N 1740 -200 1740 -100 {lab=qb}
N 1880 -220 1880 -200 {lab=qb}
N 1740 -200 1800 -200 {lab=qb}
N 1800 -200 1880 -200 {lab=qb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -170 0 0 {name=C9 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -140 0 1 {name=l54 sig_type=std_logic lab=vss}
N 1880 -200 1940 -200 {lab=qb}
N 1740 -40 1740 -20 {lab=n18}
N 1740 40 1740 400 {lab=vss}
N 1700 -250 1700 -70 {lab=la}
N 1660 -130 1700 -130 {lab=la}
C {devices/lab_pin.sym} 1660 -130 0 0 {name=l50 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1840 -250 0 0 {name=l51 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1700 10 0 0 {name=l52 sig_type=std_logic lab=q}
