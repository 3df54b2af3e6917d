v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 300 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 20 100 3 0 {name=p3 lab=ibias}
C {devices/iopin.sym} 1080 60 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} 220 100 3 0 {name=p5 lab=vbp}
C {devices/iopin.sym} 1280 60 0 0 {name=p6 lab=vbn_ota}
C {devices/iopin.sym} 1480 60 0 0 {name=p7 lab=vbn_cmp}
C {devices/iopin.sym} 500 0 0 0 {name=p8 lab=vsum}
C {devices/iopin.sym} 1680 -100 0 0 {name=p9 lab=vth}
C {devices/iopin.sym} 700 0 0 0 {name=p10 lab=vdump}
N -100 -300 2340 -300 {lab=vdd}
N -100 300 2340 300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN0[1:0]
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {takes the bench's 2 uA
in two units} -180 130 0 0 0.2 0.2 {}
N 20 170 20 140 {lab=ibias}
N 20 140 20 100 {lab=ibias}
N -20 200 -40 200 {lab=ibias}
N -40 200 -40 140 {lab=ibias}
N -40 140 20 140 {lab=ibias}
N -40 200 -40 260 {lab=ibias}
N -40 260 760 260 {lab=ibias}
N 20 230 20 300 {lab=vss}
N 20 200 40 200 {lab=vss}
N 40 200 40 230 {lab=vss}
N 40 230 20 230 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {sinks 1 uA from the
DAC's PMOS diode} 240 110 0 0 0.2 0.2 {}
N 220 170 220 100 {lab=vbp}
N 180 200 160 200 {lab=ibias}
N 160 200 160 260 {lab=ibias}
N 220 230 220 300 {lab=vss}
N 220 200 240 200 {lab=vss}
N 240 200 240 230 {lab=vss}
N 240 230 220 230 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 -220 0 0 {name=RS
W=0.35
L=350
model=res_high_po
spiceprefix=X
mult=1}
T {0.35 V at 1 uA} 440 -180 0 0 0.2 0.2 {}
N 420 -250 420 -300 {lab=vdd}
N 400 -220 380 -220 {lab=vss}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l1 sig_type=std_logic lab=vss}
N 420 -190 420 0 {lab=vsum}
N 420 0 420 170 {lab=vsum}
N 420 0 460 0 {lab=vsum}
N 460 0 500 0 {lab=vsum}
N 460 0 460 30 {lab=vsum}
C {devices/capa.sym} 460 60 0 0 {name=C1 m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 460 90 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN3
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {1 uA through RS} 440 140 0 0 0.2 0.2 {}
N 380 200 360 200 {lab=ibias}
N 360 200 360 260 {lab=ibias}
N 420 230 420 300 {lab=vss}
N 420 200 440 200 {lab=vss}
N 440 200 440 230 {lab=vss}
N 440 230 420 230 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 -220 0 0 {name=RD[2:0]
W=0.35
L=350
model=res_high_po
spiceprefix=X
mult=1}
T {three copies of RS at three times the
current, so vdump sits at vsum with
117 kOhm behind it} 640 -180 0 0 0.2 0.2 {}
N 620 -250 620 -300 {lab=vdd}
N 600 -220 580 -220 {lab=vss}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l3 sig_type=std_logic lab=vss}
N 620 -190 620 0 {lab=vdump}
N 620 0 620 170 {lab=vdump}
N 620 0 660 0 {lab=vdump}
N 660 0 700 0 {lab=vdump}
N 660 0 660 30 {lab=vdump}
C {devices/capa.sym} 660 60 0 0 {name=C2 m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 660 90 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN4[2:0]
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {3 uA for the dump level} 640 140 0 0 0.2 0.2 {}
N 580 200 560 200 {lab=ibias}
N 560 200 560 260 {lab=ibias}
N 620 230 620 300 {lab=vss}
N 620 200 640 200 {lab=vss}
N 640 200 640 230 {lab=vss}
N 640 230 620 230 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -220 0 0 {name=MPD
W=8
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {PMOS diode at 1 uA, wide so that
MN1 keeps its margin at ss_cold} 840 -290 0 0 0.2 0.2 {}
N 820 -250 820 -300 {lab=vdd}
N 820 -220 840 -220 {lab=vdd}
N 840 -220 840 -250 {lab=vdd}
N 840 -250 820 -250 {lab=vdd}
N 780 -220 760 -220 {lab=pd}
N 760 -220 760 -150 {lab=pd}
N 760 -150 1560 -150 {lab=pd}
N 820 -190 820 -150 {lab=pd}
N 820 -150 820 0 {lab=pd}
N 820 0 820 170 {lab=pd}
N 820 0 880 0 {lab=pd}
N 880 0 880 30 {lab=pd}
C {devices/capa.sym} 880 60 0 0 {name=C3 m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 880 90 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN1
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {1 uA for the PMOS diode} 840 140 0 0 0.2 0.2 {}
N 780 200 760 200 {lab=ibias}
N 760 200 760 260 {lab=ibias}
N 820 230 820 300 {lab=vss}
N 820 200 840 200 {lab=vss}
N 840 200 840 230 {lab=vss}
N 840 230 820 230 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -220 0 0 {name=MPO1
W=8
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {1 uA into each
diode level} 1040 -290 0 0 0.2 0.2 {}
N 1020 -250 1020 -300 {lab=vdd}
N 1020 -220 1040 -220 {lab=vdd}
N 1040 -220 1040 -250 {lab=vdd}
N 1040 -250 1020 -250 {lab=vdd}
N 980 -220 960 -220 {lab=pd}
N 960 -220 960 -150 {lab=pd}
N 1020 -190 1020 170 {lab=vbn}
N 1020 60 1080 60 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MB1
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {diodes, the units
their users mirror} 1040 110 0 0 0.2 0.2 {}
N 980 200 960 200 {lab=vbn}
N 960 200 960 140 {lab=vbn}
N 960 140 1020 140 {lab=vbn}
N 1020 230 1020 300 {lab=vss}
N 1020 200 1040 200 {lab=vss}
N 1040 200 1040 230 {lab=vss}
N 1040 230 1020 230 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -220 0 0 {name=MPO2
W=8
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 -250 1220 -300 {lab=vdd}
N 1220 -220 1240 -220 {lab=vdd}
N 1240 -220 1240 -250 {lab=vdd}
N 1240 -250 1220 -250 {lab=vdd}
N 1180 -220 1160 -220 {lab=pd}
N 1160 -220 1160 -150 {lab=pd}
N 1220 -190 1220 170 {lab=vbn_ota}
N 1220 60 1280 60 {lab=vbn_ota}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MB2
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 200 1160 200 {lab=vbn_ota}
N 1160 200 1160 140 {lab=vbn_ota}
N 1160 140 1220 140 {lab=vbn_ota}
N 1220 230 1220 300 {lab=vss}
N 1220 200 1240 200 {lab=vss}
N 1240 200 1240 230 {lab=vss}
N 1240 230 1220 230 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -220 0 0 {name=MPO3
W=8
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1420 -250 1420 -300 {lab=vdd}
N 1420 -220 1440 -220 {lab=vdd}
N 1440 -220 1440 -250 {lab=vdd}
N 1440 -250 1420 -250 {lab=vdd}
N 1380 -220 1360 -220 {lab=pd}
N 1360 -220 1360 -150 {lab=pd}
N 1420 -190 1420 170 {lab=vbn_cmp}
N 1420 60 1480 60 {lab=vbn_cmp}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MB3
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1380 200 1360 200 {lab=vbn_cmp}
N 1360 200 1360 140 {lab=vbn_cmp}
N 1360 140 1420 140 {lab=vbn_cmp}
N 1420 230 1420 300 {lab=vss}
N 1420 200 1440 200 {lab=vss}
N 1440 200 1440 230 {lab=vss}
N 1440 230 1420 230 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -220 0 0 {name=MPO4
W=8
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {1 uA into the
threshold chain} 1640 -290 0 0 0.2 0.2 {}
N 1620 -250 1620 -300 {lab=vdd}
N 1620 -220 1640 -220 {lab=vdd}
N 1640 -220 1640 -250 {lab=vdd}
N 1640 -250 1620 -250 {lab=vdd}
N 1580 -220 1560 -220 {lab=pd}
N 1560 -220 1560 -150 {lab=pd}
N 1620 -190 1620 -140 {lab=vth}
N 1620 -140 1620 -100 {lab=vth}
N 1620 -100 1620 -30 {lab=vth}
N 1620 -100 1680 -100 {lab=vth}
N 1620 -140 1760 -140 {lab=vth}
N 1760 -140 1760 -90 {lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -60 0 0 {name=CTH model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, holds vth against
latch kickback} 1790 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 0 0 0 {name=RTH
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
T {0.25 V at 1 uA above
the replica's V_GS} 1650 10 0 0 0.2 0.2 {}
N 1600 0 1580 0 {lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l7 sig_type=std_logic lab=vss}
N 1620 30 1620 140 {lab=nth}
N 1620 140 1620 170 {lab=nth}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MTH
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {replica of the comparator's
input pair} 1650 220 0 0 0.2 0.2 {}
N 1580 200 1560 200 {lab=nth}
N 1560 200 1560 140 {lab=nth}
N 1560 140 1620 140 {lab=nth}
N 1620 230 1620 300 {lab=vss}
N 1620 200 1640 200 {lab=vss}
N 1640 200 1640 230 {lab=vss}
N 1640 230 1620 230 {lab=vss}
T {START-UP} 1900 -420 0 0 0.4 0.4 {}
T {vbp carries the gates of the whole DAC, several hundred pF, which
the 1 uA of MN2 alone slews for more than 100 us. MK pulls vbp down
until MKR, a copy of eight DAC units, carries more than MKS.} 1900 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -220 0 0 {name=MKR
W=320
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1920 -250 1920 -300 {lab=vdd}
N 1920 -220 1940 -220 {lab=vdd}
N 1940 -220 1940 -250 {lab=vdd}
N 1940 -250 1920 -250 {lab=vdd}
N 1880 -220 1860 -220 {lab=vbp}
C {devices/lab_pin.sym} 1860 -220 0 0 {name=l8 sig_type=std_logic lab=vbp}
N 1920 -190 1920 0 {lab=done}
N 1920 0 1920 170 {lab=done}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MKS
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {about half of
MKR's final current} 1760 230 0 0 0.2 0.2 {}
N 1880 200 1860 200 {lab=ibias}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l9 sig_type=std_logic lab=ibias}
N 1920 230 1920 300 {lab=vss}
N 1920 200 1940 200 {lab=vss}
N 1940 200 1940 230 {lab=vss}
N 1940 230 1920 230 {lab=vss}
N 1920 0 2060 0 {lab=done}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MKIP
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2120 -130 2120 -300 {lab=vdd}
N 2120 -100 2140 -100 {lab=vdd}
N 2140 -100 2140 -130 {lab=vdd}
N 2140 -130 2120 -130 {lab=vdd}
N 2080 -100 2060 -100 {lab=done}
N 2060 -100 2060 0 {lab=done}
N 2060 0 2060 100 {lab=done}
N 2060 100 2080 100 {lab=done}
N 2120 -70 2120 0 {lab=kick}
N 2120 0 2120 70 {lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MKIN
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 130 2120 300 {lab=vss}
N 2120 100 2140 100 {lab=vss}
N 2140 100 2140 130 {lab=vss}
N 2140 130 2120 130 {lab=vss}
N 2120 0 2260 0 {lab=kick}
N 2260 0 2260 200 {lab=kick}
N 2260 200 2280 200 {lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MK
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {tens of uA
while kick is high} 2340 230 0 0 0.2 0.2 {}
N 2320 170 2320 100 {lab=vbp}
C {devices/lab_pin.sym} 2320 100 3 0 {name=l10 sig_type=std_logic lab=vbp}
N 2320 230 2320 300 {lab=vss}
N 2320 200 2340 200 {lab=vss}
N 2340 200 2340 230 {lab=vss}
N 2340 230 2320 230 {lab=vss}
