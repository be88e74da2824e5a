v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias (drafted by tools/spice2sch.tcl, label-connected)} 0 -200 0 0 0.5 0.5 {}
T {CORE} 0 -170 0 0 0.3 0.3 {}
T {OUTPUTS} 0 -140 0 0 0.3 0.3 {}
T {START-UP} 0 -110 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=vrec}
C {iopin.sym} 150 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} 300 -60 0 0 {name=p3 lab=ibias_ldo}
C {iopin.sym} 450 -60 0 0 {name=p4 lab=ibias_comp}
C {iopin.sym} 600 -60 0 0 {name=p5 lab=ibias_mod}
C {iopin.sym} 750 -60 0 0 {name=p6 lab=iptat}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=2}
C {lab_pin.sym} 120 170 0 0 {name=l_XM1_D lab=nd}
C {lab_pin.sym} 80 200 0 0 {name=l_XM1_G lab=nd}
C {lab_pin.sym} 120 230 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l_XM1_B lab=vss}
T {unit diode, weak inversion at 20 nA} 180 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=16 L=2 nf=16}
C {lab_pin.sym} 720 170 0 0 {name=l_XM2_D lab=nk}
C {lab_pin.sym} 680 200 0 0 {name=l_XM2_G lab=nd}
C {lab_pin.sym} 720 230 0 0 {name=l_XM2_S lab=ns}
C {lab_pin.sym} 720 200 0 0 {name=l_XM2_B lab=vss}
T {eight units, nVt ln8 across the resistor} 780 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 200 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=430 mult=1}
C {lab_pin.sym} 1300 230 0 0 {name=l_XR1_M lab=ns}
C {lab_pin.sym} 1300 170 0 0 {name=l_XR1_P lab=r1}
C {lab_pin.sym} 1280 200 0 0 {name=l_XR1_B lab=vss}
T {3.9 Mohm in eight segments sets 20 nA} 1380 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 200 0 0 {name=R2 model=res_high_po_0p35 spiceprefix=X L=430 mult=1}
C {lab_pin.sym} 1900 230 0 0 {name=l_XR2_M lab=r1}
C {lab_pin.sym} 1900 170 0 0 {name=l_XR2_P lab=r2}
C {lab_pin.sym} 1880 200 0 0 {name=l_XR2_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 420 0 0 {name=R3 model=res_high_po_0p35 spiceprefix=X L=430 mult=1}
C {lab_pin.sym} 100 450 0 0 {name=l_XR3_M lab=r2}
C {lab_pin.sym} 100 390 0 0 {name=l_XR3_P lab=r3}
C {lab_pin.sym} 80 420 0 0 {name=l_XR3_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 420 0 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=430 mult=1}
C {lab_pin.sym} 700 450 0 0 {name=l_XR4_M lab=r3}
C {lab_pin.sym} 700 390 0 0 {name=l_XR4_P lab=r4}
C {lab_pin.sym} 680 420 0 0 {name=l_XR4_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 420 0 0 {name=R5 model=res_high_po_0p35 spiceprefix=X L=430 mult=1}
C {lab_pin.sym} 1300 450 0 0 {name=l_XR5_M lab=r4}
C {lab_pin.sym} 1300 390 0 0 {name=l_XR5_P lab=r5}
C {lab_pin.sym} 1280 420 0 0 {name=l_XR5_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 420 0 0 {name=R6 model=res_high_po_0p35 spiceprefix=X L=430 mult=1}
C {lab_pin.sym} 1900 450 0 0 {name=l_XR6_M lab=r5}
C {lab_pin.sym} 1900 390 0 0 {name=l_XR6_P lab=r6}
C {lab_pin.sym} 1880 420 0 0 {name=l_XR6_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 640 0 0 {name=R7 model=res_high_po_0p35 spiceprefix=X L=430 mult=1}
C {lab_pin.sym} 100 670 0 0 {name=l_XR7_M lab=r6}
C {lab_pin.sym} 100 610 0 0 {name=l_XR7_P lab=r7}
C {lab_pin.sym} 80 640 0 0 {name=l_XR7_B lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 640 0 0 {name=R8 model=res_high_po_0p35 spiceprefix=X L=430 mult=1}
C {lab_pin.sym} 700 670 0 0 {name=l_XR8_M lab=r7}
C {lab_pin.sym} 700 610 0 0 {name=l_XR8_P lab=vss}
C {lab_pin.sym} 680 640 0 0 {name=l_XR8_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 640 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=2}
C {lab_pin.sym} 1320 670 0 0 {name=l_XM3_D lab=nk}
C {lab_pin.sym} 1280 640 0 0 {name=l_XM3_G lab=nk}
C {lab_pin.sym} 1320 610 0 0 {name=l_XM3_S lab=vrec}
C {lab_pin.sym} 1320 640 0 0 {name=l_XM3_B lab=vrec}
T {long for output resistance} 1380 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 640 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=2 L=4 nf=2}
C {lab_pin.sym} 1920 670 0 0 {name=l_XM4_D lab=nd}
C {lab_pin.sym} 1880 640 0 0 {name=l_XM4_G lab=nk}
C {lab_pin.sym} 1920 610 0 0 {name=l_XM4_S lab=vrec}
C {lab_pin.sym} 1920 640 0 0 {name=l_XM4_B lab=vrec}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 860 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
C {lab_pin.sym} 100 830 0 0 {name=l_XC2_c0 lab=vrec}
C {lab_pin.sym} 100 890 0 0 {name=l_XC2_c1 lab=nk}
T {holds the pmos gates to vrec on fast supply ramps, so no output bursts} 180 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 860 0 0 {name=M5 model=pfet_01v8_lvt spiceprefix=X W=5 L=4 nf=5}
C {lab_pin.sym} 720 890 0 0 {name=l_XM5_D lab=ibias_ldo}
C {lab_pin.sym} 680 860 0 0 {name=l_XM5_G lab=nk}
C {lab_pin.sym} 720 830 0 0 {name=l_XM5_S lab=vrec}
C {lab_pin.sym} 720 860 0 0 {name=l_XM5_B lab=vrec}
T {2.5 units, 50 nA} 780 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 860 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X W=5 L=4 nf=5}
C {lab_pin.sym} 1320 890 0 0 {name=l_XM6_D lab=iptat}
C {lab_pin.sym} 1280 860 0 0 {name=l_XM6_G lab=nk}
C {lab_pin.sym} 1320 830 0 0 {name=l_XM6_S lab=vrec}
C {lab_pin.sym} 1320 860 0 0 {name=l_XM6_B lab=vrec}
T {2.5 units, 50 nA} 1380 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 860 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=8 L=2 nf=8}
C {lab_pin.sym} 1920 830 0 0 {name=l_XM7_D lab=ibias_comp}
C {lab_pin.sym} 1880 860 0 0 {name=l_XM7_G lab=nd}
C {lab_pin.sym} 1920 890 0 0 {name=l_XM7_S lab=vss}
C {lab_pin.sym} 1920 860 0 0 {name=l_XM7_B lab=vss}
T {4 units, 80 nA keeps the comparator under 0.5 us} 1980 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1080 0 0 {name=M8 model=nfet_01v8 spiceprefix=X W=5 L=2 nf=5}
C {lab_pin.sym} 120 1050 0 0 {name=l_XM8_D lab=ibias_mod}
C {lab_pin.sym} 80 1080 0 0 {name=l_XM8_G lab=nd}
C {lab_pin.sym} 120 1110 0 0 {name=l_XM8_S lab=vss}
C {lab_pin.sym} 120 1080 0 0 {name=l_XM8_B lab=vss}
T {2.5 units, 50 nA} 180 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1080 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=5 L=5 MF=1}
C {lab_pin.sym} 700 1050 0 0 {name=l_XC1_c0 lab=vrec}
C {lab_pin.sym} 700 1110 0 0 {name=l_XC1_c1 lab=kick}
T {the supply ramp lifts kick} 780 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1080 0 0 {name=M9 model=nfet_01v8 spiceprefix=X W=0.42 L=4 nf=1}
C {lab_pin.sym} 1320 1050 0 0 {name=l_XM9_D lab=nk}
C {lab_pin.sym} 1280 1080 0 0 {name=l_XM9_G lab=kick}
C {lab_pin.sym} 1320 1110 0 0 {name=l_XM9_S lab=vss}
C {lab_pin.sym} 1320 1080 0 0 {name=l_XM9_B lab=vss}
T {pulls the pmos gates down until the core runs} 1380 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1080 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=10 L=2 nf=5}
C {lab_pin.sym} 1920 1050 0 0 {name=l_XM10_D lab=kick}
C {lab_pin.sym} 1880 1080 0 0 {name=l_XM10_G lab=nd}
C {lab_pin.sym} 1920 1110 0 0 {name=l_XM10_S lab=vss}
C {lab_pin.sym} 1920 1080 0 0 {name=l_XM10_B lab=vss}
T {discharges kick once the core runs, so no static current} 1980 1070 0 0 0.25 0.25 {}
