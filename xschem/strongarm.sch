v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=OUTB}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=CLKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {0.42/0.15: clock buffer, one gate load on the strobe line} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MC1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 0 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {0.84/0.15: clock buffer, one gate load on the strobe line} 360 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MC2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=CK}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=CLKB}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {1/0.15: drives tail and four reset gates} 780 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MC2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l13 lab=CK}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=CLKB}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=VDD}
T {2/0.15: drives tail and four reset gates} 1200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=M1 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=DP}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {1/1: lvt for 0.65 V inputs at ss cold, 1 um2 trades offset near 8 mV against kickback} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M2 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=DN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
T {1/1: lvt for 0.65 V inputs at ss cold, 1 um2 trades offset near 8 mV against kickback} 2040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M3 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 lab=QP}
C {devices/lab_pin.sym} -20 280 0 0 {name=l26 lab=QN}
C {devices/lab_pin.sym} 20 310 0 0 {name=l27 lab=DP}
C {devices/lab_pin.sym} 20 280 0 0 {name=l28 lab=VSS}
T {1/0.3: latch nfet, long for matching} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 280 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 250 0 0 {name=l29 lab=QN}
C {devices/lab_pin.sym} 400 280 0 0 {name=l30 lab=QP}
C {devices/lab_pin.sym} 440 310 0 0 {name=l31 lab=DN}
C {devices/lab_pin.sym} 440 280 0 0 {name=l32 lab=VSS}
T {1/0.3: latch nfet, long for matching} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 280 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 310 0 0 {name=l33 lab=QP}
C {devices/lab_pin.sym} 820 280 0 0 {name=l34 lab=QN}
C {devices/lab_pin.sym} 860 250 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 860 280 0 0 {name=l36 lab=VDD}
T {1/0.3: latch pfet, long for matching} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 280 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 310 0 0 {name=l37 lab=QN}
C {devices/lab_pin.sym} 1240 280 0 0 {name=l38 lab=QP}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l40 lab=VDD}
T {1/0.3: latch pfet, long for matching} 1200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 280 0 0 {name=M0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 1660 280 0 0 {name=l42 lab=CK}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l44 lab=VSS}
T {1/0.15: tail switch, sets speed and kickback} 1620 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 280 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 310 0 0 {name=l45 lab=QP}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l46 lab=CK}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l48 lab=VDD}
T {0.5/0.15: output reset} 2040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l49 lab=QN}
C {devices/lab_pin.sym} -20 560 0 0 {name=l50 lab=CK}
C {devices/lab_pin.sym} 20 530 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 560 0 0 {name=l52 lab=VDD}
T {0.5/0.15: output reset} -60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 560 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 590 0 0 {name=l53 lab=DP}
C {devices/lab_pin.sym} 400 560 0 0 {name=l54 lab=CK}
C {devices/lab_pin.sym} 440 530 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 440 560 0 0 {name=l56 lab=VDD}
T {0.5/0.15: drain reset, clears memory} 360 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 560 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 590 0 0 {name=l57 lab=DN}
C {devices/lab_pin.sym} 820 560 0 0 {name=l58 lab=CK}
C {devices/lab_pin.sym} 860 530 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 860 560 0 0 {name=l60 lab=VDD}
T {0.5/0.15: drain reset, clears memory} 780 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 560 0 0 {name=MB1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 530 0 0 {name=l61 lab=SP}
C {devices/lab_pin.sym} 1240 560 0 0 {name=l62 lab=QP}
C {devices/lab_pin.sym} 1280 590 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l64 lab=VSS}
T {0.42/0.15: isolates QP, same load on both sides} 1200 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 560 0 0 {name=MB1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 590 0 0 {name=l65 lab=SP}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l66 lab=QP}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1700 560 0 0 {name=l68 lab=VDD}
T {0.84/0.15: isolates QP, same load on both sides} 1620 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 560 0 0 {name=MB2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l69 lab=SN}
C {devices/lab_pin.sym} 2080 560 0 0 {name=l70 lab=QN}
C {devices/lab_pin.sym} 2120 590 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2120 560 0 0 {name=l72 lab=VSS}
T {0.42/0.15: isolates QN, same load on both sides} 2040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MB2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=SN}
C {devices/lab_pin.sym} -20 840 0 0 {name=l74 lab=QN}
C {devices/lab_pin.sym} 20 810 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 20 840 0 0 {name=l76 lab=VDD}
T {0.84/0.15: isolates QN, same load on both sides} -60 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 840 0 0 {name=MSA1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 870 0 0 {name=l77 lab=SA}
C {devices/lab_pin.sym} 400 840 0 0 {name=l78 lab=SN}
C {devices/lab_pin.sym} 440 810 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 440 840 0 0 {name=l80 lab=VDD}
T {1/0.15: nor, series pfet} 360 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 840 0 0 {name=MSA2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 0 {name=l81 lab=Q}
C {devices/lab_pin.sym} 820 840 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 860 810 0 0 {name=l83 lab=SA}
C {devices/lab_pin.sym} 860 840 0 0 {name=l84 lab=VDD}
T {1/0.15: nor, series pfet} 780 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 840 0 0 {name=MSA3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l85 lab=Q}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l86 lab=SN}
C {devices/lab_pin.sym} 1280 870 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l88 lab=VSS}
T {0.42/0.15: nor, minimum} 1200 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 840 0 0 {name=MSA4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l89 lab=Q}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1700 840 0 0 {name=l92 lab=VSS}
T {0.42/0.15: nor, minimum} 1620 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 840 0 0 {name=MSB1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l93 lab=SB}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l94 lab=SP}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2120 840 0 0 {name=l96 lab=VDD}
T {1/0.15: nor, series pfet} 2040 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MSB2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l97 lab=QB}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l99 lab=SB}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l100 lab=VDD}
T {1/0.15: nor, series pfet} -60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1120 0 0 {name=MSB3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1090 0 0 {name=l101 lab=QB}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l102 lab=SP}
C {devices/lab_pin.sym} 440 1150 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 440 1120 0 0 {name=l104 lab=VSS}
T {0.42/0.15: nor, minimum} 360 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1120 0 0 {name=MSB4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1090 0 0 {name=l105 lab=QB}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 860 1150 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 860 1120 0 0 {name=l108 lab=VSS}
T {0.42/0.15: nor, minimum} 780 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1120 0 0 {name=MO1n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1090 0 0 {name=l109 lab=OUT}
C {devices/lab_pin.sym} 1240 1120 0 0 {name=l110 lab=QB}
C {devices/lab_pin.sym} 1280 1150 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1280 1120 0 0 {name=l112 lab=VSS}
T {0.65/0.15: output driver} 1200 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1120 0 0 {name=MO1p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1150 0 0 {name=l113 lab=OUT}
C {devices/lab_pin.sym} 1660 1120 0 0 {name=l114 lab=QB}
C {devices/lab_pin.sym} 1700 1090 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1700 1120 0 0 {name=l116 lab=VDD}
T {1.3/0.15: output driver} 1620 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1120 0 0 {name=MO2n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1090 0 0 {name=l117 lab=OUTB}
C {devices/lab_pin.sym} 2080 1120 0 0 {name=l118 lab=Q}
C {devices/lab_pin.sym} 2120 1150 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2120 1120 0 0 {name=l120 lab=VSS}
T {0.65/0.15: output driver} 2040 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MO2p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l121 lab=OUTB}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l122 lab=Q}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l124 lab=VDD}
T {1.3/0.15: output driver} -60 1470 0 0 0.2 0.2 {}
