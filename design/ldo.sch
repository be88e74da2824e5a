v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo (drafted by tools/spice2sch.tcl, label-connected)} 0 -200 0 0 0.5 0.5 {}
T {ERROR AMPLIFIER} 0 -170 0 0 0.3 0.3 {}
T {PASS DEVICE} 0 -140 0 0 0.3 0.3 {}
T {COMPENSATION} 0 -110 0 0 0.3 0.3 {}
T {DIVIDER} 0 -80 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=vrec}
C {iopin.sym} 150 -60 0 0 {name=p2 lab=vref}
C {iopin.sym} 300 -60 0 0 {name=p3 lab=ibias}
C {iopin.sym} 450 -60 0 0 {name=p4 lab=vreg}
C {iopin.sym} 600 -60 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M0 model=nfet_01v8_lvt spiceprefix=X W=8 L=0.5 nf=2}
C {lab_pin.sym} 120 170 0 0 {name=l_XM0_D lab=ibias}
C {lab_pin.sym} 80 200 0 0 {name=l_XM0_G lab=ibias}
C {lab_pin.sym} 120 230 0 0 {name=l_XM0_S lab=nb}
C {lab_pin.sym} 120 200 0 0 {name=l_XM0_B lab=vss}
T {stacked on the mirror diode, sets the cascode gates one lvt Vgs above it} 180 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=2 L=2 nf=2}
C {lab_pin.sym} 720 170 0 0 {name=l_XM1_D lab=nb}
C {lab_pin.sym} 680 200 0 0 {name=l_XM1_G lab=nb}
C {lab_pin.sym} 720 230 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l_XM1_B lab=vss}
T {takes the 50 nA from bias, lvt so that the cascode bias tracks the input pair} 780 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=4 L=2 nf=4}
C {lab_pin.sym} 1320 170 0 0 {name=l_XM2_D lab=tail}
C {lab_pin.sym} 1280 200 0 0 {name=l_XM2_G lab=nb}
C {lab_pin.sym} 1320 230 0 0 {name=l_XM2_S lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l_XM2_B lab=vss}
T {100 nA tail} 1380 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 200 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 1920 170 0 0 {name=l_XM3_D lab=fold}
C {lab_pin.sym} 1880 200 0 0 {name=l_XM3_G lab=vref}
C {lab_pin.sym} 1920 230 0 0 {name=l_XM3_S lab=tail}
C {lab_pin.sym} 1920 200 0 0 {name=l_XM3_B lab=vss}
T {narrow and long, so the tail sits low under the cascode source} 1980 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 420 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X W=2 L=4 nf=1}
C {lab_pin.sym} 120 390 0 0 {name=l_XM4_D lab=fold2}
C {lab_pin.sym} 80 420 0 0 {name=l_XM4_G lab=fb}
C {lab_pin.sym} 120 450 0 0 {name=l_XM4_S lab=tail}
C {lab_pin.sym} 120 420 0 0 {name=l_XM4_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 420 0 0 {name=M8 model=nfet_01v8_lvt spiceprefix=X W=8 L=0.5 nf=2}
C {lab_pin.sym} 720 390 0 0 {name=l_XM8_D lab=gate}
C {lab_pin.sym} 680 420 0 0 {name=l_XM8_G lab=ibias}
C {lab_pin.sym} 720 450 0 0 {name=l_XM8_S lab=fold}
C {lab_pin.sym} 720 420 0 0 {name=l_XM8_B lab=vss}
T {cascode, its source takes the compensation current} 780 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 420 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X W=8 L=0.5 nf=2}
C {lab_pin.sym} 1320 390 0 0 {name=l_XM9_D lab=mirror}
C {lab_pin.sym} 1280 420 0 0 {name=l_XM9_G lab=ibias}
C {lab_pin.sym} 1320 450 0 0 {name=l_XM9_S lab=fold2}
C {lab_pin.sym} 1320 420 0 0 {name=l_XM9_B lab=vss}
T {matches the drain of M4 to M3} 1380 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 420 0 0 {name=M5 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 1920 450 0 0 {name=l_XM5_D lab=mirror}
C {lab_pin.sym} 1880 420 0 0 {name=l_XM5_G lab=mirror}
C {lab_pin.sym} 1920 390 0 0 {name=l_XM5_S lab=vrec}
C {lab_pin.sym} 1920 420 0 0 {name=l_XM5_B lab=vrec}
C {sky130_fd_pr/pfet_01v8.sym} 100 640 0 0 {name=M6 model=pfet_01v8 spiceprefix=X W=1 L=2 nf=1}
C {lab_pin.sym} 120 670 0 0 {name=l_XM6_D lab=gate}
C {lab_pin.sym} 80 640 0 0 {name=l_XM6_G lab=mirror}
C {lab_pin.sym} 120 610 0 0 {name=l_XM6_S lab=vrec}
C {lab_pin.sym} 120 640 0 0 {name=l_XM6_B lab=vrec}
T {lifts the gate close to vrec at light load} 180 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=M7 model=pfet_01v8 spiceprefix=X W=80 L=0.5 nf=16}
C {lab_pin.sym} 720 670 0 0 {name=l_XM7_D lab=vreg}
C {lab_pin.sym} 680 640 0 0 {name=l_XM7_G lab=gate}
C {lab_pin.sym} 720 610 0 0 {name=l_XM7_S lab=vrec}
C {lab_pin.sym} 720 640 0 0 {name=l_XM7_B lab=vrec}
T {5.6 uA with 120 mV dropout at ss_cold, gate at 0.53 V} 780 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 640 0 0 {name=CX model=cap_mim_m3_1 spiceprefix=X W=22 L=22 MF=1}
C {lab_pin.sym} 1300 610 0 0 {name=l_XCX_c0 lab=gate}
C {lab_pin.sym} 1300 670 0 0 {name=l_XCX_c1 lab=gate_rc}
T {1 pF to vrec, the pass gate follows the store on fast steps} 1380 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 640 0 0 {name=RX model=res_xhigh_po_0p35 spiceprefix=X L=173.3 mult=1}
C {lab_pin.sym} 1900 670 0 0 {name=l_XRX_M lab=gate_rc}
C {lab_pin.sym} 1900 610 0 0 {name=l_XRX_P lab=vrec}
C {lab_pin.sym} 1880 640 0 0 {name=l_XRX_B lab=vss}
T {1 Mohm damps the cascode resonance near 200 kHz} 1980 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 860 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=70 L=70 MF=1}
C {lab_pin.sym} 100 830 0 0 {name=l_XC1_c0 lab=vreg}
C {lab_pin.sym} 100 890 0 0 {name=l_XC1_c1 lab=fold}
T {10 pF into the cascode source, not onto the pass gate} 180 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 860 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1}
C {lab_pin.sym} 720 830 0 0 {name=l_XM10_D lab=fold}
C {lab_pin.sym} 680 860 0 0 {name=l_XM10_G lab=fold}
C {lab_pin.sym} 720 890 0 0 {name=l_XM10_S lab=vss}
C {lab_pin.sym} 720 860 0 0 {name=l_XM10_B lab=vss}
T {clamps the compensation node when vreg rises fast at power-up, off in regulation} 780 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 860 0 0 {name=R1 model=res_xhigh_po_0p35 spiceprefix=X L=260 mult=1}
C {lab_pin.sym} 1300 890 0 0 {name=l_XR1_M lab=vreg}
C {lab_pin.sym} 1300 830 0 0 {name=l_XR1_P lab=d1}
C {lab_pin.sym} 1280 860 0 0 {name=l_XR1_B lab=vss}
T {12 Mohm in eight equal segments for an exact 2:1 ratio} 1380 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 860 0 0 {name=R2 model=res_xhigh_po_0p35 spiceprefix=X L=260 mult=1}
C {lab_pin.sym} 1900 890 0 0 {name=l_XR2_M lab=d1}
C {lab_pin.sym} 1900 830 0 0 {name=l_XR2_P lab=d2}
C {lab_pin.sym} 1880 860 0 0 {name=l_XR2_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1080 0 0 {name=R3 model=res_xhigh_po_0p35 spiceprefix=X L=260 mult=1}
C {lab_pin.sym} 100 1110 0 0 {name=l_XR3_M lab=d2}
C {lab_pin.sym} 100 1050 0 0 {name=l_XR3_P lab=d3}
C {lab_pin.sym} 80 1080 0 0 {name=l_XR3_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 1080 0 0 {name=R4 model=res_xhigh_po_0p35 spiceprefix=X L=260 mult=1}
C {lab_pin.sym} 700 1110 0 0 {name=l_XR4_M lab=d3}
C {lab_pin.sym} 700 1050 0 0 {name=l_XR4_P lab=fb}
C {lab_pin.sym} 680 1080 0 0 {name=l_XR4_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 1080 0 0 {name=R5 model=res_xhigh_po_0p35 spiceprefix=X L=260 mult=1}
C {lab_pin.sym} 1300 1110 0 0 {name=l_XR5_M lab=fb}
C {lab_pin.sym} 1300 1050 0 0 {name=l_XR5_P lab=d5}
C {lab_pin.sym} 1280 1080 0 0 {name=l_XR5_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1080 0 0 {name=R6 model=res_xhigh_po_0p35 spiceprefix=X L=260 mult=1}
C {lab_pin.sym} 1900 1110 0 0 {name=l_XR6_M lab=d5}
C {lab_pin.sym} 1900 1050 0 0 {name=l_XR6_P lab=d6}
C {lab_pin.sym} 1880 1080 0 0 {name=l_XR6_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1300 0 0 {name=R7 model=res_xhigh_po_0p35 spiceprefix=X L=260 mult=1}
C {lab_pin.sym} 100 1330 0 0 {name=l_XR7_M lab=d6}
C {lab_pin.sym} 100 1270 0 0 {name=l_XR7_P lab=d7}
C {lab_pin.sym} 80 1300 0 0 {name=l_XR7_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 1300 0 0 {name=R8 model=res_xhigh_po_0p35 spiceprefix=X L=260 mult=1}
C {lab_pin.sym} 700 1330 0 0 {name=l_XR8_M lab=d7}
C {lab_pin.sym} 700 1270 0 0 {name=l_XR8_P lab=vss}
C {lab_pin.sym} 680 1300 0 0 {name=l_XR8_B lab=vss}
