v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 140 -500 140 -450 {}
N 340 -500 340 -450 {}
N 180 -420 240 -420 {}
N 240 -420 300 -420 {}
N 140 -390 140 -360 {}
N 140 -360 240 -360 {}
N 240 -420 240 -360 {}
N 80 -360 140 -360 {}
N 110 -420 140 -420 {}
N 340 -420 370 -420 {}
N 340 -390 340 -340 {}
N 340 -340 500 -340 {}
N 500 -340 600 -340 {}
N 600 -340 700 -340 {}
N 500 -340 500 -310 {}
N 700 -340 700 -310 {}
N 400 -280 460 -280 {}
N 740 -280 800 -280 {}
N 500 -280 530 -280 {}
N 670 -280 700 -280 {}
N 500 -250 500 -20 {}
N 500 -20 500 40 {}
N 700 -250 700 10 {}
N 700 10 700 40 {}
N 380 40 500 40 {}
N 380 40 380 70 {}
N 500 40 540 40 {}
N 540 40 540 70 {}
N 420 40 420 100 {}
N 660 40 700 40 {}
N 660 40 660 70 {}
N 700 40 780 40 {}
N 780 40 820 40 {}
N 820 40 820 70 {}
N 780 40 780 100 {}
N 580 10 580 100 {}
N 580 10 700 10 {}
N 620 -20 620 100 {}
N 500 -20 620 -20 {}
N 360 100 380 100 {}
N 520 100 540 100 {}
N 660 100 680 100 {}
N 820 100 840 100 {}
N 380 130 380 200 {}
N 380 260 380 500 {}
N 540 130 540 300 {}
N 540 360 540 500 {}
N 660 130 660 200 {}
N 660 260 660 500 {}
N 820 130 820 200 {}
N 820 260 820 500 {}
N 1280 -500 1280 -450 {}
N 1580 -500 1580 -450 {}
N 1220 -420 1240 -420 {}
N 1520 -420 1540 -420 {}
N 1280 -420 1310 -420 {}
N 1580 -420 1610 -420 {}
N 1280 -390 1280 270 {}
N 1580 -390 1580 0 {}
N 1580 0 1580 270 {}
N 1280 330 1280 500 {}
N 1580 330 1580 500 {}
N 1220 300 1240 300 {}
N 1520 300 1540 300 {}
N 1280 300 1310 300 {}
N 1580 300 1610 300 {}
N 1580 0 1680 0 {}
N 1680 -60 1680 0 {}
N 1680 0 1680 60 {}
N 1720 -30 1720 0 {}
N 1720 0 1720 30 {}
N 1720 0 1800 0 {}
N 1720 -500 1720 -90 {}
N 1720 90 1720 500 {}
N 1720 -60 1750 -60 {}
N 1720 60 1750 60 {}
N 60 -500 140 -500 {}
N 140 -500 340 -500 {}
N 340 -500 1280 -500 {}
N 1280 -500 1580 -500 {}
N 1580 -500 1720 -500 {}
N 360 230 360 260 {}
N 360 260 380 260 {}
N 520 330 520 360 {}
N 520 360 540 360 {}
N 640 230 640 260 {}
N 640 260 660 260 {}
N 800 230 800 260 {}
N 800 260 820 260 {}
N 320 500 380 500 {}
N 380 500 540 500 {}
N 540 500 660 500 {}
N 660 500 820 500 {}
N 820 500 1280 500 {}
N 1280 500 1580 500 {}
N 1580 500 1720 500 {}
C {iopin.sym} 400 -280 2 0 {name=p_inp lab=inp}
C {iopin.sym} 800 -280 0 0 {name=p_inn lab=inn}
C {iopin.sym} 80 -360 2 0 {name=p_ibias lab=ibias}
C {iopin.sym} 1800 0 0 0 {name=p_rx lab=rx}
C {iopin.sym} 60 -500 2 0 {name=p_vreg lab=vreg}
C {iopin.sym} 320 500 2 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -420 0 1 {name=M0 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -420 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X W=6 L=4 nf=3 mult=1}
C {lab_pin.sym} 110 -420 0 0 {name=l8 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 370 -420 2 0 {name=l9 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -280 0 0 {name=M2 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=2 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -280 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=2 mult=1}
C {lab_pin.sym} 530 -280 2 0 {name=l12 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 670 -280 0 0 {name=l13 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 1 {name=M4 model=nfet_01v8_lvt spiceprefix=X W=4 L=1 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 100 0 1 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=6 L=1 nf=3 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 100 0 0 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=6 L=1 nf=3 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=4 L=1 nf=2 mult=1}
C {lab_pin.sym} 360 100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 100 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 100 2 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 230 0 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=190 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 330 0 0 {name=R6 model=res_high_po_0p35 spiceprefix=X L=127 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 230 0 0 {name=R7 model=res_high_po_0p35 spiceprefix=X L=127 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 230 0 0 {name=R5 model=res_high_po_0p35 spiceprefix=X L=190 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -420 0 0 {name=M10 model=pfet_01v8_lvt spiceprefix=X W=1 L=4 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -420 0 0 {name=M11 model=pfet_01v8_lvt spiceprefix=X W=1 L=4 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 300 0 0 {name=M8 model=nfet_01v8_lvt spiceprefix=X W=2 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 300 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X W=2 L=1 nf=1 mult=1}
C {lab_pin.sym} 1220 -420 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 -420 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 300 0 0 {name=l34 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1520 300 0 0 {name=l35 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1310 -420 2 0 {name=l36 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1610 -420 2 0 {name=l37 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1310 300 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1610 300 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -100 2 0 {name=l40 sig_type=std_logic lab=x1}
C {lab_pin.sym} 700 -100 0 0 {name=l41 sig_type=std_logic lab=x2}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -60 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 60 0 0 {name=M12 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1750 -60 2 0 {name=l44 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1750 60 2 0 {name=l45 sig_type=std_logic lab=vss}
T {W 2 L 4, takes ibias_comp
from the bias cell} 20 -320 0 0 0.25 0.25 {}
T {3 fingers of M0: the tail is three
times the bias current} 450 -470 0 0 0.25 0.25 {}
T {W 8 L 4 lvt: W/L of 2 lifts the tail about 60 mV
above a W 16 L 2 pair, so the pair stays saturated
with its gates at 0 V at ff, 70 C. 32 um2 each
holds the offset sigma near 3.2 mV.} 880 -340 0 0 0.25 0.25 {}
T {diodes, 2 fingers of 2/1,
wide so the drains sit low} 20 60 0 0 0.25 0.25 {}
T {cross pair, 3 fingers of the
same unit: the 3:2 ratio sets
the hysteresis} 940 60 0 0 0.25 0.25 {}
T {about 0.21 and 0.14 Mohm: gm R near 0.5
at the trip point halves the loads'
mismatch for about 20 mV of drain
headroom. 127 um is 190 um scaled by 2/3,
so the cross pair keeps its ratio.} 20 290 0 0 0.25 0.25 {}
T {W 1 L 4, half of M0 (40 nA). The latch
turns on exactly one of M8 and M9, so the
stage draws 40 nA with rx high and low.} 1300 -360 0 0 0.25 0.25 {}
T {one load finger each: at the trip the
diode's 96 nA puts about twice the
40 nA of M11 through M9, so out
follows the latch, not the ramp} 1300 360 0 0 0.25 0.25 {}
T {minimum inverter,
full swing on rx} 1740 120 0 0 0.25 0.25 {}
