v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE DIVIDER} -60 -700 0 0 0.4 0.4 {}
T {ERROR AMPLIFIER} 560 -260 0 0 0.4 0.4 {}
T {SHUNT DRIVE} 1060 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vrec}
C {iopin.sym} -300 -660 0 0 {name=p2 lab=vref}
C {iopin.sym} -300 -620 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -600 0 0 {name=R1 model=res_xhigh_po_0p35 spiceprefix=X L=1912 mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 40 0 0 {name=R2 model=res_xhigh_po_0p35 spiceprefix=X L=1300 mult=1}
T {10.9 over 7.4 Mohm: tap = 0.405 vrec,
so the knee sits near 1.88 V at 300 uA
on vref 0.70 V and under 1.95 V with
vref 2% high; one width, so the ratio
tracks. xhigh_po: high_po would put
over 1 pF of poly on the tap and undo
the MIMs' compensation} -260 -560 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=vrec}
C {lab_pin.sym} 0 70 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=l11 lab=vss}
N 0 -570 0 0 {lab=tap}
N 0 0 0 10 {lab=tap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -100 0 0 {name=C1 model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 100 0 0 {name=C2 model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
T {0.32 pF each: with the pair's
gate on the tap this leads the
divider's ratio a little, so a fast
rise of vrec is seen early, not late} 270 -140 0 0 0.25 0.25 {}
C {lab_pin.sym} 160 -130 0 0 {name=l16 lab=vrec}
C {lab_pin.sym} 160 130 0 0 {name=l17 lab=vss}
N 160 -70 160 0 {lab=tap}
N 160 0 160 70 {lab=tap}
N 0 0 160 0 {lab=tap}
N 160 0 660 0 {lab=tap}
N 660 0 660 100 {lab=tap}
N 660 100 680 100 {lab=tap}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=4 L=4 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 1 {name=M1 model=nfet_01v8 spiceprefix=X W=4 L=4 nf=1 mult=1}
T {4/4 pair: 16 um2 each keeps
the knee's sigma near 9 mV} 940 130 0 0 0.25 0.25 {}
C {lab_pin.sym} 920 100 0 1 {name=l18 lab=vref}
C {lab_pin.sym} 720 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -100 0 1 {name=M4 model=pfet_01v8 spiceprefix=X W=2 L=4 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 860 -100 0 0 {name=M3 model=pfet_01v8 spiceprefix=X W=2 L=4 nf=1 mult=1}
T {long mirror for matching} 880 -200 0 0 0.25 0.25 {}
C {lab_pin.sym} 720 -130 0 0 {name=l21 lab=vrec}
C {lab_pin.sym} 880 -130 0 1 {name=l22 lab=vrec}
C {lab_pin.sym} 720 -100 0 0 {name=l23 lab=vrec}
C {lab_pin.sym} 880 -100 0 1 {name=l24 lab=vrec}
N 760 -100 800 -100 {lab=a}
N 800 -100 840 -100 {lab=a}
N 800 -100 800 -20 {lab=a}
N 800 -20 880 -20 {lab=a}
N 880 -70 880 -20 {lab=a}
N 880 -20 880 70 {lab=a}
N 720 -70 720 20 {lab=o1}
N 720 20 720 70 {lab=o1}
N 720 20 1100 20 {lab=o1}
N 720 130 720 160 {lab=tail}
N 880 130 880 160 {lab=tail}
N 720 160 800 160 {lab=tail}
N 800 160 880 160 {lab=tail}
N 800 160 800 470 {lab=tail}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 90 0 0 {name=R3 model=res_xhigh_po_0p35 spiceprefix=X L=1040 mult=1}
T {7.7 Mohm from vrec sets about
0.2 uA, so the amplifier
runs before the bias cell does} 260 200 0 0 0.25 0.25 {}
C {lab_pin.sym} 480 60 0 0 {name=l25 lab=vrec}
C {lab_pin.sym} 460 90 0 0 {name=l26 lab=vss}
N 480 120 480 440 {lab=nt}
N 480 440 560 440 {lab=nt}
N 560 440 560 470 {lab=nt}
N 560 440 640 440 {lab=nt}
N 640 440 640 500 {lab=nt}
N 600 500 640 500 {lab=nt}
N 640 500 760 500 {lab=nt}
C {sky130_fd_pr/nfet_01v8.sym} 580 500 0 1 {name=M5 model=nfet_01v8 spiceprefix=X W=2 L=4 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 780 500 0 0 {name=M6 model=nfet_01v8 spiceprefix=X W=8 L=4 nf=4 mult=1}
T {tail 4:1 of the reference,
about 0.9 uA: it sets the drive
node's pole above the loop's
crossover at 300 uA} 830 360 0 0 0.25 0.25 {}
C {lab_pin.sym} 560 530 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 560 500 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 800 530 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 800 500 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -220 0 0 {name=R4 model=res_xhigh_po_0p35 spiceprefix=X L=195 mult=1}
T {2.2 Mohm load in two halves, so
only half its poly capacitance sits
on o1: half the tail across it turns
the drive on, and o1 stays fast} 1240 -230 0 0 0.25 0.25 {}
C {lab_pin.sym} 1100 -250 0 0 {name=l34 lab=vrec}
C {lab_pin.sym} 1080 -220 0 0 {name=l35 lab=vss}
N 1100 -190 1100 -170 {lab=#net15}
N 1100 -110 1100 20 {lab=o1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -140 0 0 {name=R5 model=res_xhigh_po_0p35 spiceprefix=X L=195 mult=1}
C {lab_pin.sym} 1080 -140 0 0 {name=l36 lab=vss}
N 1100 20 1200 20 {lab=o1}
C {sky130_fd_pr/pfet_01v8.sym} 1220 20 0 0 {name=M7 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
T {small gate on o1} 1250 -70 0 0 0.25 0.25 {}
C {lab_pin.sym} 1240 -10 0 1 {name=l37 lab=vrec}
C {lab_pin.sym} 1240 20 0 1 {name=l38 lab=vrec}
N 1240 50 1240 90 {lab=drive}
N 1240 90 1240 120 {lab=drive}
N 1180 90 1240 90 {lab=drive}
N 1180 90 1180 150 {lab=drive}
N 1180 150 1200 150 {lab=drive}
N 1240 90 1340 90 {lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 1220 150 0 0 {name=M8 model=nfet_01v8 spiceprefix=X W=1 L=0.3 nf=1 mult=1}
T {1:100 of the shunt, so the
gate node is a diode and
turns off as fast as on} 1120 200 0 0 0.25 0.25 {}
C {lab_pin.sym} 1240 180 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1240 150 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 90 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=100 L=0.3 nf=20 mult=1}
T {shunt: 300 uA at 0 dBm
in moderate inversion} 1340 160 0 0 0.25 0.25 {}
C {lab_pin.sym} 1380 60 0 1 {name=l41 lab=vrec}
C {lab_pin.sym} 1380 120 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1380 90 0 1 {name=l43 lab=vss}
C {lab_wire.sym} 400 0 0 0 {name=l44 lab=tap}
C {lab_wire.sym} 1000 20 0 0 {name=l45 lab=o1}
C {lab_wire.sym} 1300 90 0 0 {name=l46 lab=drive}
C {lab_wire.sym} 800 300 0 0 {name=l47 lab=tail}
