v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rectifier (drafted by tools/spice2sch.tcl, label-connected)} 0 -200 0 0 0.5 0.5 {}
T {STAGE 1} 0 -170 0 0 0.3 0.3 {}
T {STAGE 2, pwell of the NMOS on v1 in deep nwell to avoid body effect} 0 -140 0 0 0.3 0.3 {}
T {STAGE 3, pwell on v2 in deep nwell} 0 -110 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=rfp}
C {iopin.sym} 150 -60 0 0 {name=p2 lab=rfn}
C {iopin.sym} 300 -60 0 0 {name=p3 lab=vrec}
C {iopin.sym} 450 -60 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C1A model=cap_mim_m3_1 spiceprefix=X W=14 L=14 MF=1}
C {lab_pin.sym} 100 170 0 0 {name=l_XC1A_c0 lab=rfp}
C {lab_pin.sym} 100 230 0 0 {name=l_XC1A_c1 lab=a1}
T {0.4 pF, 15 fC a cycle at 14 uA droops it under 40 mV} 180 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C1B model=cap_mim_m3_1 spiceprefix=X W=14 L=14 MF=1}
C {lab_pin.sym} 700 170 0 0 {name=l_XC1B_c0 lab=rfn}
C {lab_pin.sym} 700 230 0 0 {name=l_XC1B_c1 lab=b1}
T {matches XC1A} 780 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=M1A model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1}
C {lab_pin.sym} 1320 170 0 0 {name=l_XM1A_D lab=a1}
C {lab_pin.sym} 1280 200 0 0 {name=l_XM1A_G lab=b1}
C {lab_pin.sym} 1320 230 0 0 {name=l_XM1A_S lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l_XM1A_B lab=vss}
T {short L for on-current with 0.5 V of gate drive} 1380 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 200 0 0 {name=M1B model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1}
C {lab_pin.sym} 1920 170 0 0 {name=l_XM1B_D lab=b1}
C {lab_pin.sym} 1880 200 0 0 {name=l_XM1B_G lab=a1}
C {lab_pin.sym} 1920 230 0 0 {name=l_XM1B_S lab=vss}
C {lab_pin.sym} 1920 200 0 0 {name=l_XM1B_B lab=vss}
T {matches XM1A} 1980 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 420 0 0 {name=M1C model=pfet_01v8_lvt spiceprefix=X W=3 L=0.35 nf=1}
C {lab_pin.sym} 120 450 0 0 {name=l_XM1C_D lab=a1}
C {lab_pin.sym} 80 420 0 0 {name=l_XM1C_G lab=b1}
C {lab_pin.sym} 120 390 0 0 {name=l_XM1C_S lab=v1}
C {lab_pin.sym} 120 420 0 0 {name=l_XM1C_B lab=v1}
T {shortest L the lvt PMOS allows} 180 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 420 0 0 {name=M1D model=pfet_01v8_lvt spiceprefix=X W=3 L=0.35 nf=1}
C {lab_pin.sym} 720 450 0 0 {name=l_XM1D_D lab=b1}
C {lab_pin.sym} 680 420 0 0 {name=l_XM1D_G lab=a1}
C {lab_pin.sym} 720 390 0 0 {name=l_XM1D_S lab=v1}
C {lab_pin.sym} 720 420 0 0 {name=l_XM1D_B lab=v1}
T {matches XM1C} 780 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 420 0 0 {name=C2A model=cap_mim_m3_1 spiceprefix=X W=14 L=14 MF=1}
C {lab_pin.sym} 1300 390 0 0 {name=l_XC2A_c0 lab=rfp}
C {lab_pin.sym} 1300 450 0 0 {name=l_XC2A_c1 lab=a2}
T {as XC1A} 1380 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 420 0 0 {name=C2B model=cap_mim_m3_1 spiceprefix=X W=14 L=14 MF=1}
C {lab_pin.sym} 1900 390 0 0 {name=l_XC2B_c0 lab=rfn}
C {lab_pin.sym} 1900 450 0 0 {name=l_XC2B_c1 lab=b2}
T {as XC1A} 1980 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 640 0 0 {name=M2A model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1}
C {lab_pin.sym} 120 610 0 0 {name=l_XM2A_D lab=a2}
C {lab_pin.sym} 80 640 0 0 {name=l_XM2A_G lab=b2}
C {lab_pin.sym} 120 670 0 0 {name=l_XM2A_S lab=v1}
C {lab_pin.sym} 120 640 0 0 {name=l_XM2A_B lab=v1}
T {as XM1A} 180 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 640 0 0 {name=M2B model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1}
C {lab_pin.sym} 720 610 0 0 {name=l_XM2B_D lab=b2}
C {lab_pin.sym} 680 640 0 0 {name=l_XM2B_G lab=a2}
C {lab_pin.sym} 720 670 0 0 {name=l_XM2B_S lab=v1}
C {lab_pin.sym} 720 640 0 0 {name=l_XM2B_B lab=v1}
T {as XM1A} 780 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 640 0 0 {name=M2C model=pfet_01v8_lvt spiceprefix=X W=3 L=0.35 nf=1}
C {lab_pin.sym} 1320 670 0 0 {name=l_XM2C_D lab=a2}
C {lab_pin.sym} 1280 640 0 0 {name=l_XM2C_G lab=b2}
C {lab_pin.sym} 1320 610 0 0 {name=l_XM2C_S lab=v2}
C {lab_pin.sym} 1320 640 0 0 {name=l_XM2C_B lab=v2}
T {as XM1C} 1380 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 640 0 0 {name=M2D model=pfet_01v8_lvt spiceprefix=X W=3 L=0.35 nf=1}
C {lab_pin.sym} 1920 670 0 0 {name=l_XM2D_D lab=b2}
C {lab_pin.sym} 1880 640 0 0 {name=l_XM2D_G lab=a2}
C {lab_pin.sym} 1920 610 0 0 {name=l_XM2D_S lab=v2}
C {lab_pin.sym} 1920 640 0 0 {name=l_XM2D_B lab=v2}
T {as XM1C} 1980 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 860 0 0 {name=C3A model=cap_mim_m3_1 spiceprefix=X W=14 L=14 MF=1}
C {lab_pin.sym} 100 830 0 0 {name=l_XC3A_c0 lab=rfp}
C {lab_pin.sym} 100 890 0 0 {name=l_XC3A_c1 lab=a3}
T {as XC1A} 180 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 860 0 0 {name=C3B model=cap_mim_m3_1 spiceprefix=X W=14 L=14 MF=1}
C {lab_pin.sym} 700 830 0 0 {name=l_XC3B_c0 lab=rfn}
C {lab_pin.sym} 700 890 0 0 {name=l_XC3B_c1 lab=b3}
T {as XC1A} 780 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 860 0 0 {name=M3A model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1}
C {lab_pin.sym} 1320 830 0 0 {name=l_XM3A_D lab=a3}
C {lab_pin.sym} 1280 860 0 0 {name=l_XM3A_G lab=b3}
C {lab_pin.sym} 1320 890 0 0 {name=l_XM3A_S lab=v2}
C {lab_pin.sym} 1320 860 0 0 {name=l_XM3A_B lab=v2}
T {as XM1A} 1380 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 860 0 0 {name=M3B model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1}
C {lab_pin.sym} 1920 830 0 0 {name=l_XM3B_D lab=b3}
C {lab_pin.sym} 1880 860 0 0 {name=l_XM3B_G lab=a3}
C {lab_pin.sym} 1920 890 0 0 {name=l_XM3B_S lab=v2}
C {lab_pin.sym} 1920 860 0 0 {name=l_XM3B_B lab=v2}
T {as XM1A} 1980 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1080 0 0 {name=M3C model=pfet_01v8_lvt spiceprefix=X W=3 L=0.35 nf=1}
C {lab_pin.sym} 120 1110 0 0 {name=l_XM3C_D lab=a3}
C {lab_pin.sym} 80 1080 0 0 {name=l_XM3C_G lab=b3}
C {lab_pin.sym} 120 1050 0 0 {name=l_XM3C_S lab=vrec}
C {lab_pin.sym} 120 1080 0 0 {name=l_XM3C_B lab=vrec}
T {as XM1C} 180 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1080 0 0 {name=M3D model=pfet_01v8_lvt spiceprefix=X W=3 L=0.35 nf=1}
C {lab_pin.sym} 720 1110 0 0 {name=l_XM3D_D lab=b3}
C {lab_pin.sym} 680 1080 0 0 {name=l_XM3D_G lab=a3}
C {lab_pin.sym} 720 1050 0 0 {name=l_XM3D_S lab=vrec}
C {lab_pin.sym} 720 1080 0 0 {name=l_XM3D_B lab=vrec}
T {as XM1C} 780 1070 0 0 0.25 0.25 {}
