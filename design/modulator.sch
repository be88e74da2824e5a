v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {modulator (drafted by tools/spice2sch.tcl, label-connected)} 0 -200 0 0 0.5 0.5 {}
T {VARACTOR} 0 -170 0 0 0.3 0.3 {}
T {BIAS} 0 -140 0 0 0.3 0.3 {}
T {TX INVERTER ON VREG} 0 -110 0 0 0.3 0.3 {}
T {LEVEL SHIFTER TO VREC} 0 -80 0 0 0.3 0.3 {}
T {GATE DRIVER, high with tx} 0 -50 0 0 0.3 0.3 {}
T {WELL DRIVER, high with tx low} 0 -20 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=rfp}
C {iopin.sym} 150 -60 0 0 {name=p2 lab=rfn}
C {iopin.sym} 300 -60 0 0 {name=p3 lab=tx}
C {iopin.sym} 450 -60 0 0 {name=p4 lab=ibias}
C {iopin.sym} 600 -60 0 0 {name=p5 lab=vrec}
C {iopin.sym} 750 -60 0 0 {name=p6 lab=vreg}
C {iopin.sym} 900 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=12 L=12 MF=1}
C {lab_pin.sym} 100 170 0 0 {name=l_XC1_c0 lab=rfp}
C {lab_pin.sym} 100 230 0 0 {name=l_XC1_c1 lab=vgate}
T {0.29 pF, seven times the varactor, 0.5 pC an edge from vrec} 180 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=12 L=12 MF=1}
C {lab_pin.sym} 700 170 0 0 {name=l_XC2_c0 lab=rfn}
C {lab_pin.sym} 700 230 0 0 {name=l_XC2_c1 lab=vwell}
T {matches XC1} 780 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M14 model=nfet_01v8 spiceprefix=X W=5 L=1 nf=1}
C {lab_pin.sym} 1320 170 0 0 {name=l_XM14_D lab=vwell}
C {lab_pin.sym} 1280 200 0 0 {name=l_XM14_G lab=vgate}
C {lab_pin.sym} 1320 230 0 0 {name=l_XM14_S lab=vwell}
C {lab_pin.sym} 1320 200 0 0 {name=l_XM14_B lab=vss}
T {MOS varactor, depleted with tx low and inverted (about 40 fF) with tx high} 1380 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=M1 model=pfet_01v8 spiceprefix=X W=0.5 L=2 nf=1}
C {lab_pin.sym} 1920 230 0 0 {name=l_XM1_D lab=ibias}
C {lab_pin.sym} 1880 200 0 0 {name=l_XM1_G lab=ibias}
C {lab_pin.sym} 1920 170 0 0 {name=l_XM1_S lab=vrec}
C {lab_pin.sym} 1920 200 0 0 {name=l_XM1_B lab=vrec}
T {diode for the 50 to 100 nA sunk by bias} 1980 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=M2 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 120 450 0 0 {name=l_XM2_D lab=txb}
C {lab_pin.sym} 80 420 0 0 {name=l_XM2_G lab=tx}
C {lab_pin.sym} 120 390 0 0 {name=l_XM2_S lab=vreg}
C {lab_pin.sym} 120 420 0 0 {name=l_XM2_B lab=vreg}
T {minimum inverter} 180 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=M3 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 720 390 0 0 {name=l_XM3_D lab=txb}
C {lab_pin.sym} 680 420 0 0 {name=l_XM3_G lab=tx}
C {lab_pin.sym} 720 450 0 0 {name=l_XM3_S lab=vss}
C {lab_pin.sym} 720 420 0 0 {name=l_XM3_B lab=vss}
T {minimum inverter} 780 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=M4 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1320 390 0 0 {name=l_XM4_D lab=shn}
C {lab_pin.sym} 1280 420 0 0 {name=l_XM4_G lab=tx}
C {lab_pin.sym} 1320 450 0 0 {name=l_XM4_S lab=vss}
C {lab_pin.sym} 1320 420 0 0 {name=l_XM4_B lab=vss}
T {overpowers XM6 with 1.35 V of drive} 1380 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 420 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1920 390 0 0 {name=l_XM5_D lab=shp}
C {lab_pin.sym} 1880 420 0 0 {name=l_XM5_G lab=txb}
C {lab_pin.sym} 1920 450 0 0 {name=l_XM5_S lab=vss}
C {lab_pin.sym} 1920 420 0 0 {name=l_XM5_B lab=vss}
T {matches XM4} 1980 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 640 0 0 {name=M6 model=pfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 120 670 0 0 {name=l_XM6_D lab=shn}
C {lab_pin.sym} 80 640 0 0 {name=l_XM6_G lab=shp}
C {lab_pin.sym} 120 610 0 0 {name=l_XM6_S lab=vrec}
C {lab_pin.sym} 120 640 0 0 {name=l_XM6_B lab=vrec}
T {weak load so the shifter flips at ss_cold} 180 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=M7 model=pfet_01v8 spiceprefix=X W=0.42 L=1 nf=1}
C {lab_pin.sym} 720 670 0 0 {name=l_XM7_D lab=shp}
C {lab_pin.sym} 680 640 0 0 {name=l_XM7_G lab=shn}
C {lab_pin.sym} 720 610 0 0 {name=l_XM7_S lab=vrec}
C {lab_pin.sym} 720 640 0 0 {name=l_XM7_B lab=vrec}
T {matches XM6} 780 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 640 0 0 {name=M8 model=pfet_01v8 spiceprefix=X W=30 L=2 nf=6}
C {lab_pin.sym} 1320 670 0 0 {name=l_XM8_D lab=srcg}
C {lab_pin.sym} 1280 640 0 0 {name=l_XM8_G lab=ibias}
C {lab_pin.sym} 1320 610 0 0 {name=l_XM8_S lab=vrec}
C {lab_pin.sym} 1320 640 0 0 {name=l_XM8_B lab=vrec}
T {60 times XM1, about 4 uA, slews 0.3 pF by 1.8 V in about 130 ns} 1380 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=M9 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1920 670 0 0 {name=l_XM9_D lab=vgate}
C {lab_pin.sym} 1880 640 0 0 {name=l_XM9_G lab=shn}
C {lab_pin.sym} 1920 610 0 0 {name=l_XM9_S lab=srcg}
C {lab_pin.sym} 1920 640 0 0 {name=l_XM9_B lab=vrec}
T {switch} 1980 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 860 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=0.42 L=4 nf=1}
C {lab_pin.sym} 120 830 0 0 {name=l_XM10_D lab=vgate}
C {lab_pin.sym} 80 860 0 0 {name=l_XM10_G lab=shn}
C {lab_pin.sym} 120 890 0 0 {name=l_XM10_S lab=vss}
C {lab_pin.sym} 120 860 0 0 {name=l_XM10_B lab=vss}
T {long L limits the falling edge and the RF load} 180 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 860 0 0 {name=M11 model=pfet_01v8 spiceprefix=X W=30 L=2 nf=6}
C {lab_pin.sym} 720 890 0 0 {name=l_XM11_D lab=srcw}
C {lab_pin.sym} 680 860 0 0 {name=l_XM11_G lab=ibias}
C {lab_pin.sym} 720 830 0 0 {name=l_XM11_S lab=vrec}
C {lab_pin.sym} 720 860 0 0 {name=l_XM11_B lab=vrec}
T {as XM8} 780 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 860 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 1320 890 0 0 {name=l_XM12_D lab=vwell}
C {lab_pin.sym} 1280 860 0 0 {name=l_XM12_G lab=shp}
C {lab_pin.sym} 1320 830 0 0 {name=l_XM12_S lab=srcw}
C {lab_pin.sym} 1320 860 0 0 {name=l_XM12_B lab=vrec}
T {switch} 1380 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 860 0 0 {name=M13 model=nfet_01v8 spiceprefix=X W=0.42 L=4 nf=1}
C {lab_pin.sym} 1920 830 0 0 {name=l_XM13_D lab=vwell}
C {lab_pin.sym} 1880 860 0 0 {name=l_XM13_G lab=shp}
C {lab_pin.sym} 1920 890 0 0 {name=l_XM13_S lab=vss}
C {lab_pin.sym} 1920 860 0 0 {name=l_XM13_B lab=vss}
T {as XM10} 1980 850 0 0 0.25 0.25 {}
