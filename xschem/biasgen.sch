v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=IBIAS}
C {devices/ipin.sym} -400 30 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -400 90 0 0 {name=p3 lab=VBPC}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -400 150 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 180 0 0 {name=p6 lab=VSS}
T {bias diode and enable} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MDIODE L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {4/1: unit of the 9:1 ramp mirror} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNINVEN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=EN_N}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {0.42/0.15: minimum inverter} 220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPINVEN1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=EN_N}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
T {0.84/0.15: minimum inverter} 480 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNINVEN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=EN_BUF}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=EN_N}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
T {0.42/0.15: minimum inverter} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPINVEN2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 lab=EN_BUF}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=EN_N}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=VDD}
T {0.84/0.15: minimum inverter} 1000 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MVBPN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=EN_BUF}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=IBIAS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
T {0.84/0.15: passes VBP, no dc current} 1260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MVBPP L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=EN_N}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l27 lab=IBIAS}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=VDD}
T {0.84/0.35: passes VBP, no dc current} 1520 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MVBPOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=EN_BUF}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=VDD}
T {0.42/0.15: ramps off} 1780 50 0 0 0.15 0.15 {}
T {detector tail bias} -40 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MNMIR L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l33 lab=VBN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 20 370 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
T {4/1: 1:1 copy of the diode, 1 uA} -40 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MNDIODE L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 370 0 1 {name=l37 lab=VBN}
C {devices/lab_pin.sym} 240 400 0 0 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 280 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 280 400 0 1 {name=l40 lab=VSS}
T {1/2: unit of the tail mirrors} 220 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MVBNOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l41 lab=VBN}
C {devices/lab_pin.sym} 500 400 0 0 {name=l42 lab=EN_N}
C {devices/lab_pin.sym} 540 430 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 540 400 0 1 {name=l44 lab=VSS}
T {0.42/0.15: tails off} 480 450 0 0 0.15 0.15 {}
T {cascode bias} -40 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MCMIR L=2 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l45 lab=VBPC}
C {devices/lab_pin.sym} -20 800 0 0 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l48 lab=VSS}
T {2/2: 2 uA, wakes VBPC within 1 us} -40 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MCDIODE L=1.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 830 0 1 {name=l49 lab=VBPC}
C {devices/lab_pin.sym} 240 800 0 0 {name=l50 lab=VBPC}
C {devices/lab_pin.sym} 280 770 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 280 800 0 1 {name=l52 lab=VDD}
T {0.42/1.5: narrow and long, 0.25 V above the cascode} 220 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MVBPCOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 830 0 1 {name=l53 lab=VBPC}
C {devices/lab_pin.sym} 500 800 0 0 {name=l54 lab=EN_BUF}
C {devices/lab_pin.sym} 540 770 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 540 800 0 1 {name=l56 lab=VDD}
T {0.42/0.15: cascodes off} 480 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 800 0 0 {name=CDVBPC model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 0 {name=l57 lab=VBPC}
C {devices/lab_pin.sym} 780 830 0 0 {name=l58 lab=VDD}
T {7.75x7.75: VBPC decoupling against the cascode gate kick} 740 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 800 0 0 {name=CWVBP model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l59 lab=VBP}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l60 lab=VSS}
T {2.1x2.1: wire load, VBP runs to both stages} 1000 850 0 0 0.15 0.15 {}
