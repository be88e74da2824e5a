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
N 40 -40 200 -40 {}
N 400 -40 560 -40 {}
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
N 700 -180 860 -180 {}
N 200 70 200 400 {}
N 400 70 400 400 {}
N 170 40 200 40 {}
N 400 40 430 40 {}
N 700 -90 700 400 {}
N 700 -180 700 -150 {}
N 60 400 200 400 {}
N 200 400 400 400 {}
N 400 400 700 400 {}
N 700 400 910 400 {}
N 860 -180 860 -150 {}
N 860 -180 1460 -180 {}
N 860 -90 860 -60 {}
N 860 -60 860 -30 {}
N 860 -120 890 -120 {}
N 890 -120 890 -60 {}
N 860 -60 890 -60 {}
N 820 -120 800 -120 {}
N 800 -120 800 -60 {}
N 800 -60 860 -60 {}
N 860 30 860 60 {}
N 860 60 910 60 {}
N 910 60 1100 60 {}
N 1100 60 1300 60 {}
N 910 60 910 90 {}
N 910 150 910 400 {}
N 1100 60 1100 90 {}
N 1100 150 1100 400 {}
N 910 400 1100 400 {}
N 1100 400 1540 400 {}
N 1540 400 1680 400 {}
N 1680 400 1860 400 {}
N 1460 -180 1460 -150 {}
N 1460 -90 1460 -60 {}
N 1460 -60 1460 0 {}
N 1460 -120 1490 -120 {}
N 1490 -120 1490 -60 {}
N 1460 -60 1490 -60 {}
N 1420 -120 1400 -120 {}
N 1400 -120 1400 0 {}
N 1400 0 1460 0 {}
N 1460 0 1540 0 {}
N 1540 0 1680 0 {}
N 1540 0 1540 30 {}
N 1540 90 1540 400 {}
N 1680 0 1680 30 {}
N 1680 90 1680 220 {}
N 1680 220 1680 260 {}
N 1680 320 1680 400 {}
N 1680 220 1860 220 {}
N 1860 220 1940 220 {}
N 1860 220 1860 260 {}
N 1860 320 1860 400 {}
C {iopin.sym} 40 -100 0 0 {name=p_rfp lab=rfp}
C {iopin.sym} 560 -100 0 0 {name=p_rfn lab=rfn}
C {iopin.sym} 1300 60 0 0 {name=p_venv lab=venv}
C {iopin.sym} 1940 220 0 0 {name=p_vdref lab=vdref}
C {iopin.sym} 60 400 2 0 {name=p_vss lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -70 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=5 L=5 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -70 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=5 L=5 MF=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -120 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -120 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 40 0 1 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 40 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 170 40 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 40 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -120 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=4 L=4 MF=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -120 0 0 {name=M5 model=pfet_01v8_lvt spiceprefix=X W=24 L=1 nf=12 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 0 0 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=1686 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 910 120 0 0 {name=R2 model=res_high_po_0p35 spiceprefix=X L=1034 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 120 0 0 {name=C4 model=cap_mim_m3_1 spiceprefix=X W=4 L=4 MF=1}
C {lab_pin.sym} 840 0 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 890 120 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -120 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X W=2 L=1 nf=1 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 60 0 0 {name=C5 model=cap_mim_m3_1 spiceprefix=X W=29 L=29 MF=9}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 60 0 0 {name=R3 model=res_high_po_0p35 spiceprefix=X L=3680 mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 290 0 0 {name=R4 model=res_high_po_0p35 spiceprefix=X L=1760 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 290 0 0 {name=C6 model=cap_mim_m3_1 spiceprefix=X W=10 L=10 MF=1}
C {lab_pin.sym} 1660 60 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 290 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 150 -40 0 0 {name=l90 lab=a}
C {lab_wire.sym} 450 -40 0 0 {name=l91 lab=b}
C {lab_wire.sym} 600 -180 0 0 {name=l92 lab=vrect}
C {lab_wire.sym} 830 -60 0 0 {name=l94 lab=fast}
C {lab_wire.sym} 1500 0 0 0 {name=l93 lab=peak}
T {50 fF each: couples
the carrier with little
added port load} 20 200 0 0 0.25 0.25 {}
T {minimum cross-coupled cell: sub-uA
output, 0.35 um pmos for less reverse leak} 180 110 0 0 0.25 0.25 {}
T {32 fF holds vrect between
carrier cycles} 560 -260 0 0 0.25 0.25 {}
T {diode, 12 fingers of M6's W 2 L 1, well
on its drain: six times M6's width for twice
its current, so fast sits about 70 mV over peak} 820 -320 0 0 0.25 0.25 {}
T {1.86 and 1.14 Mohm: venv is 0.38 of
fast, at most about 0.45 V at 0 dBm} 980 -30 0 0 0.25 0.25 {}
T {32 fF: with R1 || R2 a 25 ns
filter, so venv falls within 0.5 us} 1140 180 0 0 0.25 0.25 {}
T {diode, W 2 L 1, well on peak: peak charges
to vrect less one drop, and with the carrier
gone no junction conducts; L 1 keeps its
leak at ff, 70 C to a few nA} 1520 -310 0 0 0.25 0.25 {}
T {15 pF over the resistors: with R3 + R4
peak decays in about 90 us, so vdref
droops 11 to 17% in a delimiter} 1260 250 0 0 0.25 0.25 {}
T {4.06 and 1.94 Mohm: vdref is 0.32 of
peak, 0.79 of venv at 0 dBm and less
toward -14 dBm, where the 70 mV counts} 1100 -140 0 0 0.25 0.25 {}
T {0.2 pF: holds vdref against
the comparator's kick} 1540 430 0 0 0.25 0.25 {}
