v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=VTEST}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=TAP}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=CMPIN}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=TEST}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=TESTB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=TEST}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {0.42/0.15: control buffer} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 0 {name=l5 lab=TESTB}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=TEST}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {0.84/0.15: control buffer} 360 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=TESTI}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=TESTB}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {0.42/0.15: control buffer} 780 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MI2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l13 lab=TESTI}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=TESTB}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=VDD}
T {0.84/0.15: control buffer} 1200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=VTEST}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=TESTI}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=CMPIN}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {0.42/1: long, an idle pin at a rail must not leak onto the tap} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l21 lab=VTEST}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=TESTB}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l23 lab=CMPIN}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=VDD}
T {0.42/1: long, an idle pin at a rail must not leak onto the tap} 2040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 280 0 0 {name=MN2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 lab=TAP}
C {devices/lab_pin.sym} -20 280 0 0 {name=l26 lab=TESTB}
C {devices/lab_pin.sym} 20 310 0 0 {name=l27 lab=CMPIN}
C {devices/lab_pin.sym} 20 280 0 0 {name=l28 lab=VSS}
T {0.42/0.35: drives one gate only} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 280 0 0 {name=MP2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 310 0 0 {name=l29 lab=TAP}
C {devices/lab_pin.sym} 400 280 0 0 {name=l30 lab=TESTI}
C {devices/lab_pin.sym} 440 250 0 0 {name=l31 lab=CMPIN}
C {devices/lab_pin.sym} 440 280 0 0 {name=l32 lab=VDD}
T {0.42/0.35: drives one gate only} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 280 0 0 {name=CH model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 250 0 0 {name=l33 lab=CMPIN}
C {devices/lab_pin.sym} 840 310 0 0 {name=l34 lab=VSS}
T {7.75x7.75: one stage unit, 125 fF, sized from the strongarm_levels bench} 780 350 0 0 0.2 0.2 {}
