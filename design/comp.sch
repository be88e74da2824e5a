v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp (drafted by tools/spice2sch.tcl, label-connected)} 0 -200 0 0 0.5 0.5 {}
T {BIAS AND TAIL} 0 -170 0 0 0.3 0.3 {}
T {INPUT PAIR} 0 -140 0 0 0.3 0.3 {}
T {HYSTERESIS LOADS} 0 -110 0 0 0.3 0.3 {}
T {OUTPUT STAGE} 0 -80 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=inp}
C {iopin.sym} 150 -60 0 0 {name=p2 lab=inn}
C {iopin.sym} 300 -60 0 0 {name=p3 lab=ibias}
C {iopin.sym} 450 -60 0 0 {name=p4 lab=rx}
C {iopin.sym} 600 -60 0 0 {name=p5 lab=vreg}
C {iopin.sym} 750 -60 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=M0 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 120 230 0 0 {name=l_XM0_D lab=ibias}
C {lab_pin.sym} 80 200 0 0 {name=l_XM0_G lab=ibias}
C {lab_pin.sym} 120 170 0 0 {name=l_XM0_S lab=vreg}
C {lab_pin.sym} 120 200 0 0 {name=l_XM0_B lab=vreg}
T {diode for the sunk bias current, long L for mirror accuracy} 180 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X W=2.3 L=4 nf=1}
C {lab_pin.sym} 720 230 0 0 {name=l_XM1_D lab=tail}
C {lab_pin.sym} 680 200 0 0 {name=l_XM1_G lab=ibias}
C {lab_pin.sym} 720 170 0 0 {name=l_XM1_S lab=vreg}
C {lab_pin.sym} 720 200 0 0 {name=l_XM1_B lab=vreg}
T {tail 1.15 times the bias current for delay} 780 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=M2 model=pfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1320 230 0 0 {name=l_XM2_D lab=x1}
C {lab_pin.sym} 1280 200 0 0 {name=l_XM2_G lab=inp}
C {lab_pin.sym} 1320 170 0 0 {name=l_XM2_S lab=tail}
C {lab_pin.sym} 1320 200 0 0 {name=l_XM2_B lab=vreg}
T {weak inversion, 4 um2 for offset} 1380 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 200 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 1920 230 0 0 {name=l_XM3_D lab=x2}
C {lab_pin.sym} 1880 200 0 0 {name=l_XM3_G lab=inn}
C {lab_pin.sym} 1920 170 0 0 {name=l_XM3_S lab=tail}
C {lab_pin.sym} 1920 200 0 0 {name=l_XM3_B lab=vreg}
T {matches XM2} 1980 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 420 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X W=2 L=1.5 nf=1}
C {lab_pin.sym} 120 390 0 0 {name=l_XM4_D lab=x1}
C {lab_pin.sym} 80 420 0 0 {name=l_XM4_G lab=x1}
C {lab_pin.sym} 120 450 0 0 {name=l_XM4_S lab=vss}
C {lab_pin.sym} 120 420 0 0 {name=l_XM4_B lab=vss}
T {diode load, 3 um2 sets the hysteresis spread} 180 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 420 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=2 L=1.5 nf=1}
C {lab_pin.sym} 720 390 0 0 {name=l_XM5_D lab=x2}
C {lab_pin.sym} 680 420 0 0 {name=l_XM5_G lab=x2}
C {lab_pin.sym} 720 450 0 0 {name=l_XM5_S lab=vss}
C {lab_pin.sym} 720 420 0 0 {name=l_XM5_B lab=vss}
T {matches XM4} 780 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 420 0 0 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=3.2 L=1.5 nf=2}
C {lab_pin.sym} 1320 390 0 0 {name=l_XM6_D lab=x1}
C {lab_pin.sym} 1280 420 0 0 {name=l_XM6_G lab=x2}
C {lab_pin.sym} 1320 450 0 0 {name=l_XM6_S lab=vss}
C {lab_pin.sym} 1320 420 0 0 {name=l_XM6_B lab=vss}
T {cross load, ratio 1.6 gives 45 mV} 1380 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 420 0 0 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=3.2 L=1.5 nf=2}
C {lab_pin.sym} 1920 390 0 0 {name=l_XM7_D lab=x2}
C {lab_pin.sym} 1880 420 0 0 {name=l_XM7_G lab=x1}
C {lab_pin.sym} 1920 450 0 0 {name=l_XM7_S lab=vss}
C {lab_pin.sym} 1920 420 0 0 {name=l_XM7_B lab=vss}
T {matches XM6} 1980 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 640 0 0 {name=M8 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=1 nf=1}
C {lab_pin.sym} 120 610 0 0 {name=l_XM8_D lab=mirror}
C {lab_pin.sym} 80 640 0 0 {name=l_XM8_G lab=x1}
C {lab_pin.sym} 120 670 0 0 {name=l_XM8_S lab=vss}
C {lab_pin.sym} 120 640 0 0 {name=l_XM8_B lab=vss}
T {0.4 of the load current, small gate} 180 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 640 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X W=0.5 L=1 nf=1}
C {lab_pin.sym} 720 610 0 0 {name=l_XM9_D lab=out}
C {lab_pin.sym} 680 640 0 0 {name=l_XM9_G lab=x2}
C {lab_pin.sym} 720 670 0 0 {name=l_XM9_S lab=vss}
C {lab_pin.sym} 720 640 0 0 {name=l_XM9_B lab=vss}
T {matches XM8} 780 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 640 0 0 {name=M10 model=pfet_01v8 spiceprefix=X W=0.5 L=0.5 nf=1}
C {lab_pin.sym} 1320 670 0 0 {name=l_XM10_D lab=mirror}
C {lab_pin.sym} 1280 640 0 0 {name=l_XM10_G lab=mirror}
C {lab_pin.sym} 1320 610 0 0 {name=l_XM10_S lab=vreg}
C {lab_pin.sym} 1320 640 0 0 {name=l_XM10_B lab=vreg}
T {small gate for speed, ratio is not critical} 1380 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=M11 model=pfet_01v8 spiceprefix=X W=0.5 L=0.5 nf=1}
C {lab_pin.sym} 1920 670 0 0 {name=l_XM11_D lab=out}
C {lab_pin.sym} 1880 640 0 0 {name=l_XM11_G lab=mirror}
C {lab_pin.sym} 1920 610 0 0 {name=l_XM11_S lab=vreg}
C {lab_pin.sym} 1920 640 0 0 {name=l_XM11_B lab=vreg}
T {matches XM10} 1980 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 860 0 0 {name=M12 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120 830 0 0 {name=l_XM12_D lab=rx}
C {lab_pin.sym} 80 860 0 0 {name=l_XM12_G lab=out}
C {lab_pin.sym} 120 890 0 0 {name=l_XM12_S lab=vss}
C {lab_pin.sym} 120 860 0 0 {name=l_XM12_B lab=vss}
T {buffer for the logic load} 180 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 860 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1}
C {lab_pin.sym} 720 890 0 0 {name=l_XM13_D lab=rx}
C {lab_pin.sym} 680 860 0 0 {name=l_XM13_G lab=out}
C {lab_pin.sym} 720 830 0 0 {name=l_XM13_S lab=vreg}
C {lab_pin.sym} 720 860 0 0 {name=l_XM13_B lab=vreg}
T {buffer for the logic load} 780 850 0 0 0.25 0.25 {}
