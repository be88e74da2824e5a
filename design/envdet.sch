v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {envdet (drafted by tools/spice2sch.tcl, label-connected)} 0 -200 0 0 0.5 0.5 {}
T {RECTIFIER CELL} 0 -170 0 0 0.3 0.3 {}
T {ENVELOPE DIVIDER AND CLAMP} 0 -140 0 0 0.3 0.3 {}
T {REFERENCE TAP} 0 -110 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=rfp}
C {iopin.sym} 150 -60 0 0 {name=p2 lab=rfn}
C {iopin.sym} 300 -60 0 0 {name=p3 lab=venv}
C {iopin.sym} 450 -60 0 0 {name=p4 lab=vdref}
C {iopin.sym} 600 -60 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=5 L=5 MF=1}
C {lab_pin.sym} 100 170 0 0 {name=l_XC1_c0 lab=rfp}
C {lab_pin.sym} 100 230 0 0 {name=l_XC1_c1 lab=a}
T {50 fF keeps the port load near 30 fF differential} 180 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=5 L=5 MF=1}
C {lab_pin.sym} 700 170 0 0 {name=l_XC2_c0 lab=rfn}
C {lab_pin.sym} 700 230 0 0 {name=l_XC2_c1 lab=b}
T {matches XC1} 780 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1320 170 0 0 {name=l_XM1_D lab=a}
C {lab_pin.sym} 1280 200 0 0 {name=l_XM1_G lab=b}
C {lab_pin.sym} 1320 230 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l_XM1_B lab=vss}
T {minimum size, sub-uA output current} 1380 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 200 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1}
C {lab_pin.sym} 1920 170 0 0 {name=l_XM2_D lab=b}
C {lab_pin.sym} 1880 200 0 0 {name=l_XM2_G lab=a}
C {lab_pin.sym} 1920 230 0 0 {name=l_XM2_S lab=vss}
C {lab_pin.sym} 1920 200 0 0 {name=l_XM2_B lab=vss}
T {matches XM1} 1980 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 420 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=0.35 nf=1}
C {lab_pin.sym} 120 450 0 0 {name=l_XM3_D lab=a}
C {lab_pin.sym} 80 420 0 0 {name=l_XM3_G lab=b}
C {lab_pin.sym} 120 390 0 0 {name=l_XM3_S lab=vrect}
C {lab_pin.sym} 120 420 0 0 {name=l_XM3_B lab=vrect}
T {minimum size, sub-uA output current} 180 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 420 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=0.35 nf=1}
C {lab_pin.sym} 720 450 0 0 {name=l_XM4_D lab=b}
C {lab_pin.sym} 680 420 0 0 {name=l_XM4_G lab=a}
C {lab_pin.sym} 720 390 0 0 {name=l_XM4_S lab=vrect}
C {lab_pin.sym} 720 420 0 0 {name=l_XM4_B lab=vrect}
T {matches XM3} 780 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 420 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=4 L=4 MF=1}
C {lab_pin.sym} 1300 390 0 0 {name=l_XC3_c0 lab=vrect}
C {lab_pin.sym} 1300 450 0 0 {name=l_XC3_c1 lab=vss}
T {carrier ripple, 0.1 us with the divider} 1380 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 420 0 0 {name=R1 model=res_xhigh_po_0p35 spiceprefix=X L=136 mult=1}
C {lab_pin.sym} 1900 450 0 0 {name=l_XR1_M lab=vrect}
C {lab_pin.sym} 1900 390 0 0 {name=l_XR1_P lab=venv}
C {lab_pin.sym} 1880 420 0 0 {name=l_XR1_B lab=vss}
T {1 Mohm, halves vrect at -8 dBm} 1980 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 640 0 0 {name=R2 model=res_xhigh_po_0p35 spiceprefix=X L=136 mult=1}
C {lab_pin.sym} 100 670 0 0 {name=l_XR2_M lab=venv}
C {lab_pin.sym} 100 610 0 0 {name=l_XR2_P lab=vss}
C {lab_pin.sym} 80 640 0 0 {name=l_XR2_B lab=vss}
T {1 Mohm, discharge path for a reader pulse} 180 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 640 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1}
C {lab_pin.sym} 720 610 0 0 {name=l_XM5_D lab=venv}
C {lab_pin.sym} 680 640 0 0 {name=l_XM5_G lab=venv}
C {lab_pin.sym} 720 670 0 0 {name=l_XM5_S lab=vss}
C {lab_pin.sym} 720 640 0 0 {name=l_XM5_B lab=vss}
T {clamp, holds venv under 0.5 V at 0 dBm} 780 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 640 0 0 {name=C4 model=cap_mim_m3_1 spiceprefix=X W=4 L=4 MF=1}
C {lab_pin.sym} 1300 610 0 0 {name=l_XC4_c0 lab=venv}
C {lab_pin.sym} 1300 670 0 0 {name=l_XC4_c1 lab=vss}
T {carrier ripple at the comparator input} 1380 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 640 0 0 {name=R3 model=res_xhigh_po_0p35 spiceprefix=X L=136 mult=1}
C {lab_pin.sym} 1900 670 0 0 {name=l_XR3_M lab=venv}
C {lab_pin.sym} 1900 610 0 0 {name=l_XR3_P lab=vdref}
C {lab_pin.sym} 1880 640 0 0 {name=l_XR3_B lab=vss}
T {1 Mohm, 11.5 percent tap, 32 mV at -8 dBm} 1980 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 860 0 0 {name=R4 model=res_xhigh_po_0p35 spiceprefix=X L=1047 mult=1}
C {lab_pin.sym} 100 890 0 0 {name=l_XR4_M lab=vdref}
C {lab_pin.sym} 100 830 0 0 {name=l_XR4_P lab=vss}
C {lab_pin.sym} 80 860 0 0 {name=l_XR4_B lab=vss}
T {7.7 Mohm, lower leg of the tap} 180 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 860 0 0 {name=C5 model=cap_mim_m3_1 spiceprefix=X W=20 L=25 MF=1}
C {lab_pin.sym} 700 830 0 0 {name=l_XC5_c0 lab=vdref}
C {lab_pin.sym} 700 890 0 0 {name=l_XC5_c1 lab=vss}
T {1 pF, averaging time constant about 1.3 us} 780 850 0 0 0.25 0.25 {}
