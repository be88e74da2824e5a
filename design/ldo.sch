v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -260 -520 0 1 {name=p1 lab=vrec}
C {iopin.sym} 660 -120 0 0 {name=p2 lab=vref}
C {iopin.sym} 160 -260 3 0 {name=p3 lab=ibias}
C {iopin.sym} 1360 -380 0 0 {name=p4 lab=vreg}
C {iopin.sym} -260 720 0 1 {name=p5 lab=vss}
N -260 -520 1920 -520 {lab=vrec}
N -260 720 1920 720 {lab=vss}
T {ERROR AMPLIFIER} 100 -660 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -440 0 1 {name=M5 model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -440 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1}
N 380 -470 380 -520 {lab=vrec}
N 620 -470 620 -520 {lab=vrec}
C {lab_pin.sym} 380 -440 0 0 {name=l1 lab=vrec}
C {lab_pin.sym} 620 -440 2 0 {name=l2 lab=vrec}
N 420 -440 500 -440 {lab=mirror}
N 500 -440 580 -440 {lab=mirror}
N 380 -410 380 -380 {lab=mirror}
N 380 -380 500 -380 {lab=mirror}
N 500 -380 500 -440 {lab=mirror}
C {lab_wire.sym} 500 -380 0 0 {name=l3 lab=mirror}
T {M5, M6: 4/8, the mirror's
mismatch set most of the
offset at 1/2, so its area
grew 16 times; lvt, because
standard devices stalled with
the store near 1 V at ss_cold
and let vreg follow it} -230 -500 0 0 0.25 0.25 {}
T {lifts the gate close to vrec
at light load} 640 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -300 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X W=8 L=0.5 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -300 0 1 {name=M8 model=nfet_01v8_lvt spiceprefix=X W=8 L=0.5 nf=2 mult=1}
N 380 -380 380 -330 {lab=mirror}
C {lab_pin.sym} 340 -300 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 660 -300 2 0 {name=l5 lab=ibias}
C {lab_pin.sym} 380 -300 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l7 lab=vss}
T {matches the drain
of M4 to M3} 180 -330 0 0 0.25 0.25 {}
T {M8: cascode, its source
takes the compensation
current} 430 -265 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -120 0 0 {name=M4 model=nfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -120 0 1 {name=M3 model=nfet_01v8_lvt spiceprefix=X W=4 L=8 nf=1 mult=1}
N 380 -270 380 -150 {lab=fold2}
C {lab_wire.sym} 380 -210 0 0 {name=l8 lab=fold2}
N 620 -270 620 -210 {lab=fold}
N 620 -210 620 -150 {lab=fold}
C {lab_pin.sym} 340 -120 0 0 {name=l9 lab=fb}
C {lab_pin.sym} 380 -120 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 620 -120 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=6 L=2 nf=6 mult=1}
N 380 -90 380 -60 {lab=tail}
N 380 -60 500 -60 {lab=tail}
N 620 -90 620 -60 {lab=tail}
N 620 -60 500 -60 {lab=tail}
N 500 -60 500 -30 {lab=tail}
C {lab_wire.sym} 500 -60 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 500 0 2 0 {name=l13 lab=vss}
N 500 30 500 720 {lab=vss}
T {M3, M4: 4/8, the W/L of the
first cut with 4 times the area
for the offset; the tail still
sits low under the cascode source} -230 -70 0 0 0.25 0.25 {}
T {M2: 150 nA tail,
three times M1; slews
vreg at about 20 mV/us
on C1 at start-up} 520 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -160 0 0 {name=M0 model=nfet_01v8_lvt spiceprefix=X W=8 L=0.5 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 0 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=2 L=2 nf=2 mult=1}
N 160 -130 160 -80 {lab=nb}
N 160 -80 160 -30 {lab=nb}
N 160 -80 100 -80 {lab=nb}
N 100 -80 100 0 {lab=nb}
N 100 0 120 0 {lab=nb}
N 100 0 100 80 {lab=nb}
N 100 80 440 80 {lab=nb}
N 440 80 440 0 {lab=nb}
N 440 0 460 0 {lab=nb}
C {lab_wire.sym} 100 80 0 0 {name=l14 lab=nb}
N 160 -190 160 -220 {lab=ibias}
N 160 -220 100 -220 {lab=ibias}
N 100 -220 100 -160 {lab=ibias}
N 100 -160 120 -160 {lab=ibias}
N 160 -220 160 -260 {lab=ibias}
C {lab_pin.sym} 160 -160 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 160 0 2 0 {name=l16 lab=vss}
N 160 30 160 720 {lab=vss}
T {M0: stacked on the tail diode,
sets the cascode gates one
lvt Vgs above it} -230 -190 0 0 0.25 0.25 {}
T {M1: takes the 50 nA from bias,
lvt so that the cascode bias
tracks the input pair} -230 60 0 0 0.25 0.25 {}
T {PASS DEVICE} 940 -660 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -440 0 0 {name=M7 model=pfet_01v8 spiceprefix=X W=80 L=0.5 nf=16 mult=1}
N 1200 -470 1200 -520 {lab=vrec}
C {lab_pin.sym} 1200 -440 2 0 {name=l17 lab=vrec}
N 620 -410 620 -370 {lab=gate}
N 620 -370 620 -330 {lab=gate}
N 620 -370 860 -370 {lab=gate}
N 860 -440 860 -330 {lab=gate}
N 860 -440 1160 -440 {lab=gate}
C {lab_wire.sym} 1000 -440 0 0 {name=l18 lab=gate}
T {5.6 uA with 120 mV dropout
at ss_cold, gate at 0.53 V} 1010 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -300 0 0 {name=CX model=cap_mim_m3_1 spiceprefix=X W=22 L=22 MF=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -190 2 0 {name=RX model=res_high_po_0p35 spiceprefix=X L=1284 mult=1}
N 860 -270 860 -220 {lab=gate_rc}
C {lab_wire.sym} 860 -245 0 0 {name=l19 lab=gate_rc}
C {lab_pin.sym} 860 -160 2 0 {name=l20 lab=vrec}
C {lab_pin.sym} 880 -190 2 0 {name=l21 lab=vss}
T {CX: 1 pF to vrec,
the pass gate follows
the store on fast steps} 965 -345 0 0 0.25 0.25 {}
T {RX: 1 Mohm of high_po damps
the cascode resonance near
200 kHz} 950 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -240 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=60 L=60 MF=1}
C {lab_pin.sym} 700 -270 0 0 {name=l22 lab=vreg}
N 620 -210 700 -210 {lab=fold}
C {lab_wire.sym} 620 -180 0 0 {name=l23 lab=fold}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M10 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
N 700 -210 700 -60 {lab=fold}
N 700 -60 700 -30 {lab=fold}
N 700 -60 640 -60 {lab=fold}
N 640 -60 640 0 {lab=fold}
N 640 0 660 0 {lab=fold}
C {lab_pin.sym} 700 0 2 0 {name=l24 lab=vss}
N 700 30 700 720 {lab=vss}
T {C1: 7 pF into the cascode
source, not onto the pass gate;
94 degrees at ff_hot, 0.5 uA} 730 -120 0 0 0.25 0.25 {}
T {M10: clamps the compensation
node when vreg rises fast at
power-up, off in regulation} 730 40 0 0 0.25 0.25 {}
T {DIVIDER} 1240 -660 0 0 0.5 0.5 {}
N 1200 -410 1200 -380 {lab=vreg}
N 1200 -380 1260 -380 {lab=vreg}
N 1260 -380 1360 -380 {lab=vreg}
N 1260 -380 1260 -250 {lab=vreg}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -320 2 0 {name=R1 model=res_high_po_0p35 spiceprefix=X L=7709 mult=1}
N 1200 -380 1200 -350 {lab=vreg}
C {lab_pin.sym} 1220 -320 2 0 {name=l25 lab=vss}
N 1200 -290 1200 -65 {lab=fb}
N 1200 -65 1260 -65 {lab=fb}
N 1260 -65 1280 -65 {lab=fb}
N 1260 -190 1260 -65 {lab=fb}
C {lab_pin.sym} 1280 -65 2 0 {name=l32 lab=fb}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 40 2 0 {name=R2 model=res_high_po_0p35 spiceprefix=X L=7709 mult=1}
N 1200 -65 1200 10 {lab=fb}
C {lab_pin.sym} 1220 40 2 0 {name=l33 lab=vss}
N 1200 70 1200 720 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -220 0 0 {name=CF model=cap_mim_m3_1 spiceprefix=X W=20 L=20 MF=1}
T {CF: 0.8 pF across R1,
twice the tap's own
0.37 pF, so fb leads
vreg on a fast rise and
the loop lets go before
vreg passes its window} 1275 -178 0 0 0.25 0.25 {}
T {R1, R2: 15 Mohm as two equal
high_po strings for an exact
2:1 ratio, one instance each} 1230 120 0 0 0.25 0.25 {}
T {HOLD-OFF} 1440 -660 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 -440 0 0 {name=M11 model=pfet_01v8_hvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
N 1500 -470 1500 -520 {lab=vrec}
C {lab_pin.sym} 1460 -440 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1500 -440 2 0 {name=l27 lab=vrec}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -300 0 0 {name=M12 model=nfet_01v8 spiceprefix=X W=0.42 L=2 nf=1 mult=1}
N 1500 -410 1500 -330 {lab=hold}
C {lab_wire.sym} 1500 -370 0 0 {name=l28 lab=hold}
C {lab_pin.sym} 1460 -300 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 1500 -300 2 0 {name=l30 lab=vss}
N 1500 -270 1500 720 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -120 0 0 {name=M13 model=nfet_01v8 spiceprefix=X W=0.42 L=8 nf=1 mult=1}
N 1500 -370 1580 -370 {lab=hold}
N 1580 -370 1580 -120 {lab=hold}
N 1580 -120 1600 -120 {lab=hold}
N 1640 -150 1640 -220 {lab=mirror}
C {lab_pin.sym} 1640 -220 2 0 {name=l31 lab=mirror}
C {lab_pin.sym} 1640 -120 2 0 {name=l34 lab=vss}
N 1640 -90 1640 720 {lab=vss}
T {M11: hvt and 20 um long, it
leaks under 3 nA with the bias
running and lifts hold to vrec
while ibias is low} 1720 -500 0 0 0.25 0.25 {}
T {M12: pulls hold to ground
once the bias runs} 1720 -330 0 0 0.25 0.25 {}
T {M13: while the bias is off it
pulls the mirror down, so M6
holds the pass gate at vrec and
vreg cannot follow the store;
about 3 uA, and only then} 1720 -160 0 0 0.25 0.25 {}
