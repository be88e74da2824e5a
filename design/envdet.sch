v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -90 200 -40 {}
N 200 -40 200 -20 {}
N 200 -20 200 10 {}
N 400 -90 400 -60 {}
N 400 -60 400 -40 {}
N 400 -40 400 10 {}
N 100 -40 200 -40 {}
N 400 -40 500 -40 {}
N 240 -120 240 -60 {}
N 240 -60 240 40 {}
N 240 -60 400 -60 {}
N 360 -120 360 -20 {}
N 360 -20 360 40 {}
N 200 -20 360 -20 {}
N 170 -120 200 -120 {}
N 170 -180 170 -120 {}
N 170 -180 200 -180 {}
N 200 -180 200 -150 {}
N 400 -120 430 -120 {}
N 430 -180 430 -120 {}
N 400 -180 400 -150 {}
N 200 -180 400 -180 {}
N 400 -180 430 -180 {}
N 430 -180 700 -180 {}
N 700 -180 800 -180 {}
N 800 -180 1140 -180 {}
N 200 70 200 400 {}
N 400 70 400 400 {}
N 170 40 200 40 {}
N 400 40 430 40 {}
N 700 -90 700 400 {}
N 700 -180 700 -150 {}
N 800 -180 800 -150 {}
N 800 -90 800 -40 {}
N 800 -40 850 -40 {}
N 850 -40 920 -40 {}
N 920 -40 960 -40 {}
N 960 -40 1040 -40 {}
N 1040 -40 1180 -40 {}
N 1180 -40 1240 -40 {}
N 850 -40 850 10 {}
N 850 70 850 400 {}
N 920 -40 920 40 {}
N 960 -40 960 10 {}
N 960 70 960 400 {}
N 960 40 990 40 {}
N 1040 -40 1040 -10 {}
N 1040 50 1040 400 {}
N 1180 -40 1180 0 {}
N 1140 -180 1140 30 {}
N 1180 60 1180 100 {}
N 1180 160 1180 220 {}
N 1180 220 1280 220 {}
N 1280 220 1360 220 {}
N 1360 220 1440 220 {}
N 1280 220 1280 260 {}
N 1280 320 1280 400 {}
N 1360 220 1360 260 {}
N 1360 320 1360 400 {}
N 1180 30 1210 30 {}
N 60 400 200 400 {}
N 200 400 400 400 {}
N 400 400 700 400 {}
N 700 400 850 400 {}
N 850 400 960 400 {}
N 960 400 1040 400 {}
N 1040 400 1280 400 {}
N 1280 400 1360 400 {}
C {iopin.sym} 100 -100 0 0 {name=p_rfp lab=rfp}
C {iopin.sym} 500 -100 0 0 {name=p_rfn lab=rfn}
C {iopin.sym} 1240 -40 0 0 {name=p_venv lab=venv}
C {iopin.sym} 1440 220 0 0 {name=p_vdref lab=vdref}
C {iopin.sym} 60 400 2 0 {name=p_vss lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -70 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=5 L=5 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -70 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=5 L=5 MF=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -120 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -120 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 40 0 1 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 40 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 170 40 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 40 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -120 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=4 L=4 MF=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -120 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=2015 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 850 40 0 0 {name=R2 model=res_high_po_0p35 spiceprefix=X L=1007 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 40 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 20 0 0 {name=C4 model=cap_mim_m3_1 spiceprefix=X W=4 L=4 MF=1}
C {lab_pin.sym} 990 40 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -120 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 830 40 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 30 0 0 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=4 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 130 0 0 {name=R3 model=res_high_po_0p35 spiceprefix=X L=1333 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 290 0 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=9636 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 290 0 0 {name=C5 model=cap_mim_m3_1 spiceprefix=X W=19 L=19 MF=1}
C {lab_pin.sym} 1210 30 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 130 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 290 0 0 {name=l27 sig_type=std_logic lab=vss}
T {50 fF each: couples the carrier
with little added port load} -60 0 0 0 0.25 0.25 {}
T {minimum cross-coupled cell: sub-uA
output, 0.35 um pmos for less reverse leak} 180 110 0 0 0.25 0.25 {}
T {32 fF holds vrect between
carrier cycles} 560 -260 0 0 0.25 0.25 {}
T {2 and 1 Mohm: venv is a third of vrect, under 0.5 V for
the pmos input pair, and the switch M6 keeps its gate drive} 760 -280 0 0 0.25 0.25 {}
T {clamps venv near 0.5 V
at 0 dBm} 900 90 0 0 0.25 0.25 {}
T {32 fF: with R1 || R2 a 20 ns
filter, so venv falls within 0.5 us} 1000 90 0 0 0.25 0.25 {}
T {W 4 L 0.15, gate on vrect: under 60 kohm beside R3 with carrier
(body effect needs the low venv), open when the carrier falls,
so vdref then decays through R4 alone} 1230 -20 0 0 0.25 0.25 {}
T {1.3 and 9.6 Mohm: R3 / (R3 + R4) near 0.12
puts vdref about 35 mV under venv at -8 dBm} 1220 110 0 0 0.25 0.25 {}
T {0.75 pF: through R3 and the divider vdref charges in about
1.2 us (1.9 us at ss_cold), and through R4 alone it decays
in about 7 us, so it outlasts a delimiter} 1400 300 0 0 0.25 0.25 {}
C {lab_wire.sym} 150 -40 0 0 {name=l90 lab=a}
C {lab_wire.sym} 450 -40 0 0 {name=l91 lab=b}
C {lab_wire.sym} 600 -180 0 0 {name=l92 lab=vrect}
C {lab_wire.sym} 1180 80 0 0 {name=l93 lab=sw}
