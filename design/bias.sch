v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -560 0 1 {name=p1 lab=vrec}
C {iopin.sym} -120 760 0 1 {name=p2 lab=vss}
C {iopin.sym} 1620 -300 1 0 {name=p3 lab=ibias_ldo}
C {iopin.sym} 1620 100 3 0 {name=p4 lab=ibias_comp}
N -120 -560 1800 -560 {lab=vrec}
N -120 760 1800 760 {lab=vss}
T {CORE} 1000 -700 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=2 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=2 mult=1}
N 1080 -430 1080 -560 {lab=vrec}
N 1320 -430 1320 -560 {lab=vrec}
C {lab_pin.sym} 1080 -400 0 0 {name=l1 lab=vrec}
C {lab_pin.sym} 1320 -400 2 0 {name=l2 lab=vrec}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -480 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
N 1200 -510 1200 -560 {lab=vrec}
N 1200 -450 1200 -400 {lab=nk}
T {holds the pmos gates at vrec
on fast supply ramps} 1340 -540 0 0 0.25 0.25 {}
N 1120 -400 1200 -400 {lab=nk}
N 1200 -400 1280 -400 {lab=nk}
N 1080 -370 1080 -340 {lab=nk}
N 1080 -340 1200 -340 {lab=nk}
N 1200 -340 1200 -400 {lab=nk}
C {lab_wire.sym} 1200 -340 0 0 {name=l3 lab=nk}
T {long for output resistance,
lvt so the core runs from 0.45 V} 840 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 1 {name=M2 model=nfet_01v8 spiceprefix=X W=16 L=2 nf=16 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=2 mult=1}
N 1080 -340 1080 -230 {lab=nk}
N 1320 -370 1320 -280 {lab=nd}
N 1320 -280 1320 -230 {lab=nd}
N 1320 -280 1200 -280 {lab=nd}
N 1200 -280 1200 -200 {lab=nd}
N 1120 -200 1200 -200 {lab=nd}
N 1200 -200 1280 -200 {lab=nd}
C {lab_wire.sym} 1200 -280 0 0 {name=l4 lab=nd}
C {lab_pin.sym} 1080 -200 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 1320 -200 2 0 {name=l6 lab=vss}
N 1320 -170 1320 760 {lab=vss}
T {eight units of M1:
n UT ln 8 across R1} 1130 -170 0 0 0.25 0.25 {}
T {unit diode, weak inversion} 1340 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 -110 2 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=3440 mult=1}
N 1080 -170 1080 -140 {lab=ns}
C {lab_pin.sym} 1100 -110 2 0 {name=l7 lab=vss}
N 1080 -80 1080 760 {lab=vss}
C {lab_wire.sym} 1080 -140 0 0 {name=l15 lab=ns}
T {3.9 Mohm of high_po, one
instance, sets the unit current} 1110 100 0 0 0.25 0.25 {}
T {OUTPUTS} 1550 -700 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=M5 model=pfet_01v8_lvt spiceprefix=X W=5 L=4 nf=5 mult=1}
N 1620 -430 1620 -560 {lab=vrec}
C {lab_pin.sym} 1620 -400 2 0 {name=l16 lab=vrec}
C {lab_pin.sym} 1580 -400 0 0 {name=l17 lab=nk}
N 1620 -370 1620 -300 {lab=ibias_ldo}
T {2.5 units to the ldo} 1640 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=8 L=2 nf=8 mult=1}
N 1620 230 1620 760 {lab=vss}
C {lab_pin.sym} 1620 200 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l21 lab=nd}
N 1620 170 1620 100 {lab=ibias_comp}
T {4 units, 80 nA
for the comparator} 1440 240 0 0 0.25 0.25 {}
T {START-UP} 0 -700 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -460 0 0 {name=M15 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -370 0 0 {name=M16 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -280 0 0 {name=M17 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -190 0 0 {name=M18 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -100 0 0 {name=M19 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -10 0 0 {name=M20 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 80 0 0 {name=M21 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 170 0 0 {name=M22 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
N 80 -430 80 -400 {}
N 80 -340 80 -310 {}
N 80 -250 80 -220 {}
N 80 -160 80 -130 {}
N 80 -70 80 -40 {}
N 80 20 80 50 {}
N 80 110 80 140 {}
N 80 -490 80 -560 {lab=vrec}
N 40 -460 10 -460 {lab=ndc}
N 80 -460 185 -460 {lab=vrec}
N 40 -370 10 -370 {lab=ndc}
N 80 -370 185 -370 {lab=vrec}
N 40 -280 10 -280 {lab=ndc}
N 80 -280 185 -280 {lab=vrec}
N 40 -190 10 -190 {lab=ndc}
N 80 -190 185 -190 {lab=vrec}
N 40 -100 10 -100 {lab=ndc}
N 80 -100 185 -100 {lab=vrec}
N 40 -10 10 -10 {lab=ndc}
N 80 -10 185 -10 {lab=vrec}
N 40 80 10 80 {lab=ndc}
N 80 80 185 80 {lab=vrec}
N 40 170 10 170 {lab=ndc}
N 80 170 185 170 {lab=vrec}
N 10 -460 10 -370 {lab=ndc}
N 185 -460 185 -370 {lab=vrec}
N 10 -370 10 -280 {lab=ndc}
N 185 -370 185 -280 {lab=vrec}
N 10 -280 10 -190 {lab=ndc}
N 185 -280 185 -190 {lab=vrec}
N 10 -190 10 -100 {lab=ndc}
N 185 -190 185 -100 {lab=vrec}
N 10 -100 10 -10 {lab=ndc}
N 185 -100 185 -10 {lab=vrec}
N 10 -10 10 80 {lab=ndc}
N 185 -10 185 80 {lab=vrec}
N 10 80 10 170 {lab=ndc}
N 185 80 185 170 {lab=vrec}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 170 2 0 {name=M23 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 80 2 0 {name=M24 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -10 2 0 {name=M25 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 2 0 {name=M26 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -190 2 0 {name=M27 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -280 2 0 {name=M28 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -370 2 0 {name=M29 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -460 2 0 {name=M30 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
N 280 140 280 110 {}
N 280 50 280 20 {}
N 280 -40 280 -70 {}
N 280 -130 280 -160 {}
N 280 -220 280 -250 {}
N 280 -310 280 -340 {}
N 280 -400 280 -430 {}
N 80 200 280 200 {}
N 320 170 370 170 {lab=ndc}
N 280 170 185 170 {lab=vrec}
N 320 80 370 80 {lab=ndc}
N 280 80 185 80 {lab=vrec}
N 320 -10 370 -10 {lab=ndc}
N 280 -10 185 -10 {lab=vrec}
N 320 -100 370 -100 {lab=ndc}
N 280 -100 185 -100 {lab=vrec}
N 320 -190 370 -190 {lab=ndc}
N 280 -190 185 -190 {lab=vrec}
N 320 -280 370 -280 {lab=ndc}
N 280 -280 185 -280 {lab=vrec}
N 320 -370 370 -370 {lab=ndc}
N 280 -370 185 -370 {lab=vrec}
N 320 -460 370 -460 {lab=ndc}
N 280 -460 185 -460 {lab=vrec}
N 370 -460 370 -370 {lab=ndc}
N 370 -370 370 -280 {lab=ndc}
N 370 -280 370 -190 {lab=ndc}
N 370 -190 370 -100 {lab=ndc}
N 370 -100 370 -10 {lab=ndc}
N 370 -10 370 80 {lab=ndc}
N 370 80 370 170 {lab=ndc}
N 185 -460 185 -560 {lab=vrec}
N 10 170 10 260 {lab=ndc}
N 370 170 370 260 {lab=ndc}
N 370 260 640 260 {lab=ndc}
N 10 260 370 260 {lab=ndc}
N 640 260 640 80 {lab=ndc}
T {16 x 20 um in series (the kit's lvt pmos stops at L = 20).
It pulls start high whenever the core is off, at any vrec,
and carries about 24 nA at tt once the core runs} -100 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M12 model=nfet_01v8 spiceprefix=X W=10 L=2 nf=5 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -300 0 0 {name=M11 model=nfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1 mult=1}
N 280 -490 720 -490 {lab=start}
N 720 -490 720 -400 {lab=start}
N 720 -400 720 -330 {lab=start}
N 720 -400 800 -400 {lab=start}
N 800 -400 800 -300 {lab=start}
N 800 -300 840 -300 {lab=start}
C {lab_wire.sym} 720 -490 0 0 {name=l24 lab=start}
C {lab_pin.sym} 680 -300 0 0 {name=l25 lab=nd}
C {lab_pin.sym} 720 -300 2 0 {name=l26 lab=vss}
N 720 -270 720 760 {lab=vss}
C {lab_pin.sym} 880 -330 2 0 {name=l27 lab=nk}
C {lab_pin.sym} 880 -300 2 0 {name=l28 lab=vss}
N 880 -270 880 760 {lab=vss}
T {five units: once the core runs,
it holds start low against the chain} 420 -250 0 0 0.25 0.25 {}
T {lvt: pulls nk down
at vrec = 0.5 V} 900 -265 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 20 0 0 {name=M13 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 760 140 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=0.42 L=8 nf=1 mult=1}
C {lab_pin.sym} 780 -10 2 0 {name=l29 lab=vrec}
C {lab_pin.sym} 740 20 0 0 {name=l30 lab=nk}
C {lab_pin.sym} 780 20 2 0 {name=l31 lab=vrec}
N 780 50 780 80 {lab=ndc}
N 780 80 780 110 {lab=ndc}
N 780 80 700 80 {lab=ndc}
N 700 80 640 80 {lab=ndc}
N 700 80 700 140 {lab=ndc}
N 700 140 740 140 {lab=ndc}
C {lab_wire.sym} 700 80 0 0 {name=l32 lab=ndc}
C {lab_pin.sym} 780 140 2 0 {name=l33 lab=vss}
N 780 170 780 760 {lab=vss}
T {a copy of the nmos diode
at 1/20 unit carries the
chain's gates, so their
1 pF couples no ramp
into nd} 420 0 0 0 0.25 0.25 {}
T {KICK} 0 480 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 560 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=5 L=5 MF=1}
C {sky130_fd_pr/nfet_01v8.sym} 260 620 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=0.42 L=4 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 520 620 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=10 L=2 nf=5 mult=1}
C {lab_pin.sym} 100 530 0 0 {name=l34 lab=vrec}
N 100 590 100 620 {lab=kick}
N 100 620 180 620 {lab=kick}
N 180 620 240 620 {lab=kick}
N 180 620 180 560 {lab=kick}
N 180 560 540 560 {lab=kick}
N 540 560 540 590 {lab=kick}
C {lab_wire.sym} 330 560 0 0 {name=l35 lab=kick}
C {lab_pin.sym} 280 590 2 0 {name=l36 lab=nk}
C {lab_pin.sym} 280 620 2 0 {name=l37 lab=vss}
N 280 650 280 760 {lab=vss}
C {lab_pin.sym} 500 620 0 0 {name=l38 lab=nd}
C {lab_pin.sym} 540 620 2 0 {name=l39 lab=vss}
N 540 650 540 760 {lab=vss}
T {a fast ramp lifts kick and M9 pulls nk down,
the burst that charges the limiter's node early} 260 470 0 0 0.25 0.25 {}
T {discharges kick once
the core runs, so it
draws no static current} 550 665 0 0 0.25 0.25 {}
