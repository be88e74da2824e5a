v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VARACTOR CHAIN} 470 -672 0 0 0.4 0.4 {}
T {GATE BIAS} 900 -600 0 0 0.4 0.4 {}
T {WELL DRIVER} -200 -60 0 0 0.4 0.4 {}
T {Four varactors in series, so each sees a quarter of the port voltage. With two,
the kit model's series resistance (a kink at 0.16 V) stalled ngspice at 0 dBm.
Gates sit at vrec/2, wells swing from vrec (tx low, depleted) to 0 (tx high, accumulated).} 430 160 0 0 0.25 0.25 {}
T {The driver takes its charge from vrec, and tx at vreg keeps
M1 off because vrec - vreg stays below its threshold.} 140 250 0 0 0.25 0.25 {}
C {iopin.sym} 400 -660 0 0 {name=p1 lab=rfp}
C {iopin.sym} 400 100 0 0 {name=p2 lab=rfn}
C {iopin.sym} -200 110 0 1 {name=p3 lab=tx}
C {iopin.sym} 120 0 0 0 {name=p5 lab=vrec}
C {iopin.sym} 120 330 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -580 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {0.29 pF, 1.7 times a varactor at its largest,
so most of the carrier reaches the chain} 500 -615 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_var_lvt.sym} 400 -460 0 0 {name=CV1 model=cap_var_lvt W=20 L=1 VM=1 spiceprefix=X}
T {21 fF depleted, 170 fF accumulated:
the chain moves the port by about
28 fF, |G1 - G2| near 0.3} 500 -485 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_var_lvt.sym} 400 -340 2 1 {name=CV2 model=cap_var_lvt W=20 L=1 VM=1 spiceprefix=X}
T {matches CV1, anti-series} 500 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_var_lvt.sym} 400 -220 0 0 {name=CV3 model=cap_var_lvt W=20 L=1 VM=1 spiceprefix=X}
T {matches CV1} 500 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_var_lvt.sym} 400 -100 2 1 {name=CV4 model=cap_var_lvt W=20 L=1 VM=1 spiceprefix=X}
T {matches CV1, anti-series} 500 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 20 2 1 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {matches C1} 500 10 0 0 0.25 0.25 {}
N 400 -660 400 -610 {lab=rfp}
N 400 -550 400 -520 {lab=g1}
N 400 -520 400 -490 {lab=g1}
N 400 -430 400 -400 {lab=w1}
N 400 -400 400 -370 {lab=w1}
N 400 -310 400 -280 {lab=g2}
N 400 -280 400 -250 {lab=g2}
N 400 -190 400 -160 {lab=w2}
N 400 -160 400 -130 {lab=w2}
N 400 -70 400 -40 {lab=g3}
N 400 -40 400 -10 {lab=g3}
N 400 50 400 100 {lab=rfn}
C {lab_wire.sym} 400 -520 0 0 {name=l1 lab=g1}
C {lab_wire.sym} 400 -400 0 0 {name=l2 lab=w1}
C {lab_wire.sym} 400 -280 0 0 {name=l3 lab=g2}
C {lab_wire.sym} 400 -160 0 0 {name=l4 lab=w2}
C {lab_wire.sym} 400 -40 0 0 {name=l5 lab=g3}
C {lab_pin.sym} 360 -440 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 360 -360 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 -200 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 360 -120 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -490 0 0 {name=R1 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
T {R1: 200 kohm, under 1% of the
carrier lost, 0.1 us to settle} 560 -575 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -250 0 0 {name=R7 model=res_high_po_0p35 L=50 mult=1 spiceprefix=X}
T {R7: 50 kohm. g2 carries no
carrier and follows the wells,
so it is fed harder} 640 -335 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -70 2 1 {name=R2 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
T {matches R1} 700 -90 0 0 0.25 0.25 {}
N 400 -520 860 -520 {lab=g1}
N 400 -280 860 -280 {lab=g2}
N 400 -40 860 -40 {lab=g3}
N 860 -460 1000 -460 {lab=mid}
N 860 -220 1000 -220 {lab=mid}
N 860 -100 1000 -100 {lab=mid}
N 1000 -460 1000 -220 {lab=mid}
N 1000 -220 1000 -100 {lab=mid}
C {lab_wire.sym} 1000 -220 0 0 {name=l10 lab=mid}
N 840 -490 820 -490 {lab=vss}
C {lab_pin.sym} 820 -490 0 0 {name=l11 lab=vss}
N 840 -250 820 -250 {lab=vss}
C {lab_pin.sym} 820 -250 0 0 {name=l12 lab=vss}
N 840 -70 820 -70 {lab=vss}
C {lab_pin.sym} 820 -70 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1160 -270 0 0 {name=R3 model=res_xhigh_po_0p35 L=2712 mult=1 spiceprefix=X}
T {20 Mohm each: gates at vrec/2,
45 nA at 1.8 V} 1060 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1160 -170 0 0 {name=R4 model=res_xhigh_po_0p35 L=2712 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -170 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -270 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {C3, C4: 5 pF each, split like the resistors,
so mid follows vrec/2 at once while the
store charges. Together they take the
0.45 pC that the gates return at an edge
with about 45 mV.} 1080 -85 0 0 0.25 0.25 {}
N 1000 -220 1160 -220 {lab=mid}
N 1160 -240 1160 -220 {lab=mid}
N 1160 -220 1160 -200 {lab=mid}
N 1160 -220 1400 -220 {lab=mid}
N 1400 -220 1400 -200 {lab=mid}
N 1400 -240 1400 -220 {lab=mid}
N 1400 -300 1400 -320 {lab=vrec}
C {lab_pin.sym} 1400 -320 0 0 {name=l26 lab=vrec}
N 1160 -300 1160 -320 {lab=vrec}
C {lab_pin.sym} 1160 -320 0 0 {name=l14 lab=vrec}
N 1160 -140 1160 -120 {lab=vss}
C {lab_pin.sym} 1160 -120 0 0 {name=l15 lab=vss}
N 1400 -140 1400 -120 {lab=vss}
C {lab_pin.sym} 1400 -120 0 0 {name=l16 lab=vss}
N 1140 -270 1120 -270 {lab=vss}
C {lab_pin.sym} 1120 -270 0 0 {name=l17 lab=vss}
N 1140 -170 1120 -170 {lab=vss}
C {lab_pin.sym} 1120 -170 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -370 0 0 {name=R5 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
T {200 kohm: the varactor's model overflows
when its terminals are driven stiffly} 20 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -130 0 0 {name=R8 model=res_high_po_0p35 L=200 mult=1 spiceprefix=X}
T {matches R5} 20 -170 0 0 0.25 0.25 {}
N 400 -400 220 -400 {lab=w1}
N 400 -160 220 -160 {lab=w2}
N 220 -340 160 -340 {lab=drive}
N 220 -100 160 -100 {lab=drive}
N 160 -340 160 -100 {lab=drive}
N 160 -100 160 110 {lab=drive}
N 200 -370 180 -370 {lab=vss}
C {lab_pin.sym} 180 -370 0 0 {name=l19 lab=vss}
N 200 -130 180 -130 {lab=vss}
C {lab_pin.sym} 180 -130 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=M1 model=pfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
T {L = 1 um: off with tx at vreg,
3 nA at ff_hot, vrec 0.6 V above} -200 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
T {minimum} -100 150 0 0 0.25 0.25 {}
N 120 0 120 30 {lab=vrec}
N 120 90 120 110 {lab=drive}
N 120 110 120 130 {lab=drive}
N 120 190 120 330 {lab=vss}
N 80 60 80 110 {lab=tx}
N 80 110 80 160 {lab=tx}
N -200 110 80 110 {lab=tx}
N 120 110 160 110 {lab=drive}
N 160 110 240 110 {lab=drive}
C {lab_wire.sym} 160 110 0 0 {name=l21 lab=drive}
N 120 60 140 60 {lab=vrec}
C {lab_pin.sym} 140 60 0 1 {name=l22 lab=vrec}
N 120 160 140 160 {lab=vss}
C {lab_pin.sym} 140 160 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 -30 0 0 {name=R6 model=res_xhigh_po_0p35 L=2712 mult=1 spiceprefix=X}
T {R6, 20 Mohm: holds drive while
vrec is down, so the operating
point converges. 90 nA, with tx
high only.} -200 -150 0 0 0.25 0.25 {}
N 240 0 240 110 {lab=drive}
N 240 -60 240 -80 {lab=vrec}
C {lab_pin.sym} 240 -80 0 0 {name=l24 lab=vrec}
N 220 -30 200 -30 {lab=vss}
C {lab_pin.sym} 200 -30 0 0 {name=l25 lab=vss}
