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
N 420 40 500 40 {}
N 420 40 420 70 {}
N 500 40 540 40 {}
N 540 40 540 70 {}
N 660 40 700 40 {}
N 660 40 660 70 {}
N 700 40 780 40 {}
N 780 40 780 70 {}
N 380 40 380 100 {}
N 380 40 420 40 {}
N 820 40 820 100 {}
N 780 40 820 40 {}
N 580 10 580 100 {}
N 580 10 700 10 {}
N 620 -20 620 100 {}
N 500 -20 620 -20 {}
N 420 100 440 100 {}
N 520 100 540 100 {}
N 660 100 680 100 {}
N 760 100 780 100 {}
N 420 130 420 200 {}
N 420 260 420 500 {}
N 540 130 540 200 {}
N 540 260 540 500 {}
N 660 130 660 200 {}
N 660 260 660 500 {}
N 780 130 780 200 {}
N 780 260 780 500 {}
N 1040 -500 1040 -450 {}
N 1180 -500 1180 -450 {}
N 1080 -420 1110 -420 {}
N 1110 -420 1140 -420 {}
N 1040 -390 1040 -360 {}
N 1040 -360 1110 -360 {}
N 1110 -420 1110 -360 {}
N 1040 -360 1040 270 {}
N 1180 -390 1180 0 {}
N 1180 0 1180 270 {}
N 1040 330 1040 500 {}
N 1180 330 1180 500 {}
N 980 300 1000 300 {}
N 1120 300 1140 300 {}
N 1010 -420 1040 -420 {}
N 1180 -420 1210 -420 {}
N 1040 300 1070 300 {}
N 1180 300 1210 300 {}
N 1180 0 1240 0 {}
N 1240 0 1260 0 {}
N 1260 -60 1260 0 {}
N 1260 0 1260 60 {}
N 1300 -30 1300 0 {}
N 1300 0 1300 30 {}
N 1300 0 1380 0 {}
N 1300 -500 1300 -90 {}
N 1300 90 1300 500 {}
N 1300 -60 1330 -60 {}
N 1300 60 1330 60 {}
N 60 -500 140 -500 {}
N 140 -500 340 -500 {}
N 340 -500 1040 -500 {}
N 1040 -500 1180 -500 {}
N 1180 -500 1300 -500 {}
N 320 500 420 500 {}
N 420 500 540 500 {}
N 540 500 660 500 {}
N 660 500 780 500 {}
N 780 500 1040 500 {}
N 1040 500 1180 500 {}
N 1180 500 1300 500 {}
C {iopin.sym} 400 -280 2 0 {name=p_inp lab=inp}
C {iopin.sym} 800 -280 0 0 {name=p_inn lab=inn}
C {iopin.sym} 80 -360 2 0 {name=p_ibias lab=ibias}
C {iopin.sym} 1380 0 0 0 {name=p_rx lab=rx}
C {iopin.sym} 60 -500 2 0 {name=p_vreg lab=vreg}
C {iopin.sym} 320 500 2 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -420 0 1 {name=M0 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -420 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X W=6 L=4 nf=3 mult=1}
C {lab_pin.sym} 110 -420 0 0 {name=l8 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 370 -420 2 0 {name=l9 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -280 0 0 {name=M2 model=pfet_01v8_lvt spiceprefix=X W=16 L=2 nf=4 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -280 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=16 L=2 nf=4 mult=1}
C {lab_pin.sym} 530 -280 2 0 {name=l12 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 670 -280 0 0 {name=l13 sig_type=std_logic lab=vreg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X W=1.5 L=1 nf=3 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 100 0 1 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=2.5 L=1 nf=5 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 100 0 0 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=2.5 L=1 nf=5 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 1 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=1.5 L=1 nf=3 mult=1}
C {lab_pin.sym} 440 100 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 100 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 100 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 230 0 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=555 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 230 0 0 {name=R6 model=res_high_po_0p35 spiceprefix=X L=333 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 230 0 0 {name=R7 model=res_high_po_0p35 spiceprefix=X L=333 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 230 0 0 {name=R5 model=res_high_po_0p35 spiceprefix=X L=555 mult=1}
C {lab_pin.sym} 400 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 230 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 230 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -420 0 1 {name=M10 model=pfet_01v8 spiceprefix=X W=0.5 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -420 0 0 {name=M11 model=pfet_01v8 spiceprefix=X W=0.5 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 300 0 0 {name=M8 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 300 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=1 nf=1 mult=1}
C {lab_pin.sym} 980 300 0 0 {name=l34 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1120 300 0 0 {name=l35 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1010 -420 0 0 {name=l36 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1210 -420 2 0 {name=l37 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1070 300 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 300 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -100 2 0 {name=l40 sig_type=std_logic lab=x1}
C {lab_pin.sym} 700 -100 0 0 {name=l41 sig_type=std_logic lab=x2}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -60 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1280 60 0 0 {name=M12 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1330 -60 2 0 {name=l44 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1330 60 2 0 {name=l45 sig_type=std_logic lab=vss}
T {W 2 L 4: takes ibias_comp from the bias cell;
long channel for matching and output resistance} -140 -470 0 0 0.25 0.25 {}
T {3 fingers of M0: tail 3x the bias current
(about 300 nA at tt) keeps the delay near 0.3 us} 390 -470 0 0 0.25 0.25 {}
T {W 16 L 2 lvt, weak inversion sets the hysteresis;
32 um2 each keeps the offset sigma near 3 mV,
since the lvt pmos mismatches twice as much as the nmos} 820 -360 0 0 0.25 0.25 {}
T {diodes, 3 fingers of 0.5/1} 240 150 0 0 0.25 0.25 {}
T {cross pair, 5 fingers of the same unit:
the 5:3 ratio sets the hysteresis} 880 60 0 0 0.25 0.25 {}
T {about 0.55 Mohm: gm R near 1.5 cuts the loads mismatch
seen at the input; 333 um is 555 um scaled by 3/5 so the
cross pair keeps its current ratio. 1 Mohm left the pair
60 mV of drain headroom at ff, 70 C, res high. high_po, not
xhigh_po: the kit's xhigh model costs ngspice about 40 times
the time of a high_po one} 300 300 0 0 0.25 0.25 {}
T {small: they only read a latch that has decided} 940 360 0 0 0.25 0.25 {}
T {mirror turns M8 into the pull-up of out} 900 -300 0 0 0.25 0.25 {}
T {minimum inverter, full swing on rx} 1340 20 0 0 0.25 0.25 {}
