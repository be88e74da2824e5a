v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {limiter (drafted by tools/spice2sch.tcl, label-connected)} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=vrec}
C {iopin.sym} 150 -60 0 0 {name=p2 lab=iptat}
C {iopin.sym} 300 -60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.15 nf=1}
C {lab_pin.sym} 120 170 0 0 {name=l_XM1_D lab=vrec}
C {lab_pin.sym} 80 200 0 0 {name=l_XM1_G lab=vrec}
C {lab_pin.sym} 120 230 0 0 {name=l_XM1_S lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l_XM1_B lab=vss}
T {test} 180 190 0 0 0.25 0.25 {}
