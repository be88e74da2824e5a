v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {limiter (drafted by tools/spice2sch.tcl, label-connected)} 0 -200 0 0 0.5 0.5 {}
T {REFERENCE STACK} 0 -170 0 0 0.3 0.3 {}
T {CURRENT GAIN} 0 -140 0 0 0.3 0.3 {}
T {SHUNT} 0 -110 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=vrec}
C {iopin.sym} 150 -60 0 0 {name=p2 lab=iptat}
C {iopin.sym} 300 -60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 200 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 100 230 0 0 {name=l_XR1_M lab=iptat}
C {lab_pin.sym} 100 170 0 0 {name=l_XR1_P lab=r1}
C {lab_pin.sym} 80 200 0 0 {name=l_XR1_B lab=vss}
T {22 Mohm PTAT drop, same poly as the bias resistor so the ratio holds} 180 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 200 0 0 {name=R2 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 700 230 0 0 {name=l_XR2_M lab=r1}
C {lab_pin.sym} 700 170 0 0 {name=l_XR2_P lab=r2}
C {lab_pin.sym} 680 200 0 0 {name=l_XR2_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 200 0 0 {name=R3 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 1300 230 0 0 {name=l_XR3_M lab=r2}
C {lab_pin.sym} 1300 170 0 0 {name=l_XR3_P lab=r3}
C {lab_pin.sym} 1280 200 0 0 {name=l_XR3_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 200 0 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 1900 230 0 0 {name=l_XR4_M lab=r3}
C {lab_pin.sym} 1900 170 0 0 {name=l_XR4_P lab=r4}
C {lab_pin.sym} 1880 200 0 0 {name=l_XR4_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 420 0 0 {name=R5 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 100 450 0 0 {name=l_XR5_M lab=r4}
C {lab_pin.sym} 100 390 0 0 {name=l_XR5_P lab=r5}
C {lab_pin.sym} 80 420 0 0 {name=l_XR5_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 420 0 0 {name=R6 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 700 450 0 0 {name=l_XR6_M lab=r5}
C {lab_pin.sym} 700 390 0 0 {name=l_XR6_P lab=r6}
C {lab_pin.sym} 680 420 0 0 {name=l_XR6_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 420 0 0 {name=R7 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 1300 450 0 0 {name=l_XR7_M lab=r6}
C {lab_pin.sym} 1300 390 0 0 {name=l_XR7_P lab=r7}
C {lab_pin.sym} 1280 420 0 0 {name=l_XR7_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 420 0 0 {name=R8 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 1900 450 0 0 {name=l_XR8_M lab=r7}
C {lab_pin.sym} 1900 390 0 0 {name=l_XR8_P lab=r8}
C {lab_pin.sym} 1880 420 0 0 {name=l_XR8_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 640 0 0 {name=R9 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 100 670 0 0 {name=l_XR9_M lab=r8}
C {lab_pin.sym} 100 610 0 0 {name=l_XR9_P lab=r9}
C {lab_pin.sym} 80 640 0 0 {name=l_XR9_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 640 0 0 {name=R10 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 700 670 0 0 {name=l_XR10_M lab=r9}
C {lab_pin.sym} 700 610 0 0 {name=l_XR10_P lab=r10}
C {lab_pin.sym} 680 640 0 0 {name=l_XR10_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 640 0 0 {name=R11 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 1300 670 0 0 {name=l_XR11_M lab=r10}
C {lab_pin.sym} 1300 610 0 0 {name=l_XR11_P lab=r11}
C {lab_pin.sym} 1280 640 0 0 {name=l_XR11_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 640 0 0 {name=R12 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 1900 670 0 0 {name=l_XR12_M lab=r11}
C {lab_pin.sym} 1900 610 0 0 {name=l_XR12_P lab=r12}
C {lab_pin.sym} 1880 640 0 0 {name=l_XR12_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 860 0 0 {name=R13 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 100 890 0 0 {name=l_XR13_M lab=r12}
C {lab_pin.sym} 100 830 0 0 {name=l_XR13_P lab=r13}
C {lab_pin.sym} 80 860 0 0 {name=l_XR13_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 860 0 0 {name=R14 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 700 890 0 0 {name=l_XR14_M lab=r13}
C {lab_pin.sym} 700 830 0 0 {name=l_XR14_P lab=r14}
C {lab_pin.sym} 680 860 0 0 {name=l_XR14_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 860 0 0 {name=R15 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 1300 890 0 0 {name=l_XR15_M lab=r14}
C {lab_pin.sym} 1300 830 0 0 {name=l_XR15_P lab=r15}
C {lab_pin.sym} 1280 860 0 0 {name=l_XR15_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 860 0 0 {name=R16 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 1900 890 0 0 {name=l_XR16_M lab=r15}
C {lab_pin.sym} 1900 830 0 0 {name=l_XR16_P lab=r16}
C {lab_pin.sym} 1880 860 0 0 {name=l_XR16_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1080 0 0 {name=R17 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 100 1110 0 0 {name=l_XR17_M lab=r16}
C {lab_pin.sym} 100 1050 0 0 {name=l_XR17_P lab=r17}
C {lab_pin.sym} 80 1080 0 0 {name=l_XR17_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1080 0 0 {name=R18 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 700 1110 0 0 {name=l_XR18_M lab=r17}
C {lab_pin.sym} 700 1050 0 0 {name=l_XR18_P lab=r18}
C {lab_pin.sym} 680 1080 0 0 {name=l_XR18_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1080 0 0 {name=R19 model=res_high_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 1300 1110 0 0 {name=l_XR19_M lab=r18}
C {lab_pin.sym} 1300 1050 0 0 {name=l_XR19_P lab=r19}
C {lab_pin.sym} 1280 1080 0 0 {name=l_XR19_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 1080 0 0 {name=R20 model=res_high_po_0p35 spiceprefix=X L=1400 mult=1}
C {lab_pin.sym} 1900 1110 0 0 {name=l_XR20_M lab=r19}
C {lab_pin.sym} 1900 1050 0 0 {name=l_XR20_P lab=vss}
C {lab_pin.sym} 1880 1080 0 0 {name=l_XR20_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=M1 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 120 1330 0 0 {name=l_XM1_D lab=iptat}
C {lab_pin.sym} 80 1300 0 0 {name=l_XM1_G lab=iptat}
C {lab_pin.sym} 120 1270 0 0 {name=l_XM1_S lab=vrec}
C {lab_pin.sym} 120 1300 0 0 {name=l_XM1_B lab=vrec}
T {its threshold plus the PTAT drop set the knee} 180 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1300 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=22 L=22 MF=1}
C {lab_pin.sym} 700 1270 0 0 {name=l_XC2_c0 lab=iptat}
C {lab_pin.sym} 700 1330 0 0 {name=l_XC2_c1 lab=vss}
T {1 pF, keeps a start-up burst of iptat from lifting the knee} 780 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=M3 model=pfet_01v8 spiceprefix=X W=20 L=2 nf=20}
C {lab_pin.sym} 1320 1330 0 0 {name=l_XM3_D lab=drive}
C {lab_pin.sym} 1280 1300 0 0 {name=l_XM3_G lab=iptat}
C {lab_pin.sym} 1320 1270 0 0 {name=l_XM3_S lab=vrec}
C {lab_pin.sym} 1320 1300 0 0 {name=l_XM3_B lab=vrec}
T {twenty times the stack current} 1380 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1300 0 0 {name=R31 model=res_xhigh_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 1900 1330 0 0 {name=l_XR31_M lab=drive}
C {lab_pin.sym} 1900 1270 0 0 {name=l_XR31_P lab=z1}
C {lab_pin.sym} 1880 1300 0 0 {name=l_XR31_B lab=vss}
T {23 Mohm, with no bias current it alone sets the knee} 1980 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1520 0 0 {name=R32 model=res_xhigh_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 100 1550 0 0 {name=l_XR32_M lab=z1}
C {lab_pin.sym} 100 1490 0 0 {name=l_XR32_P lab=z2}
C {lab_pin.sym} 80 1520 0 0 {name=l_XR32_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 1520 0 0 {name=R33 model=res_xhigh_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 700 1550 0 0 {name=l_XR33_M lab=z2}
C {lab_pin.sym} 700 1490 0 0 {name=l_XR33_P lab=z3}
C {lab_pin.sym} 680 1520 0 0 {name=l_XR33_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 1520 0 0 {name=R34 model=res_xhigh_po_0p35 spiceprefix=X L=1000 mult=1}
C {lab_pin.sym} 1300 1550 0 0 {name=l_XR34_M lab=z3}
C {lab_pin.sym} 1300 1490 0 0 {name=l_XR34_P lab=vss}
C {lab_pin.sym} 1280 1520 0 0 {name=l_XR34_B lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1520 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=5 L=5 MF=1}
C {lab_pin.sym} 1900 1490 0 0 {name=l_XC1_c0 lab=vrec}
C {lab_pin.sym} 1900 1550 0 0 {name=l_XC1_c1 lab=drive}
T {phase lead, and turns the shunt on during fast rises} 1980 1510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1740 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=100 L=0.3 nf=20}
C {lab_pin.sym} 120 1710 0 0 {name=l_XM5_D lab=vrec}
C {lab_pin.sym} 80 1740 0 0 {name=l_XM5_G lab=drive}
C {lab_pin.sym} 120 1770 0 0 {name=l_XM5_S lab=vss}
C {lab_pin.sym} 120 1740 0 0 {name=l_XM5_B lab=vss}
T {300 uA at ss_cold near threshold} 180 1730 0 0 0.25 0.25 {}
