v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=VTEST}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=TAP}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=INB}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=TEST}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=SWAP}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=STROBE}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=CMPIN}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=INP}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=INN}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=STROBEH}
C {devices/opin.sym} -300 400 0 0 {name=p11 lab=STROBEL}
C {devices/iopin.sym} -300 440 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -300 480 0 0 {name=p13 lab=VSS}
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MI3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=SWAPB}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=SWAP}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {0.42/0.15: control buffer} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MI3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l21 lab=SWAPB}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=SWAP}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=VDD}
T {0.84/0.15: control buffer} 2040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MI4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 lab=SWAPI}
C {devices/lab_pin.sym} -20 280 0 0 {name=l26 lab=SWAPB}
C {devices/lab_pin.sym} 20 310 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 280 0 0 {name=l28 lab=VSS}
T {0.42/0.15: control buffer} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 280 0 0 {name=MI4p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 310 0 0 {name=l29 lab=SWAPI}
C {devices/lab_pin.sym} 400 280 0 0 {name=l30 lab=SWAPB}
C {devices/lab_pin.sym} 440 250 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 440 280 0 0 {name=l32 lab=VDD}
T {0.84/0.15: control buffer} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 280 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 0 {name=l33 lab=VTEST}
C {devices/lab_pin.sym} 820 280 0 0 {name=l34 lab=TESTI}
C {devices/lab_pin.sym} 860 310 0 0 {name=l35 lab=CMPIN}
C {devices/lab_pin.sym} 860 280 0 0 {name=l36 lab=VSS}
T {0.42/1: long, an idle pin at a rail must not leak onto the tap} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 280 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 310 0 0 {name=l37 lab=VTEST}
C {devices/lab_pin.sym} 1240 280 0 0 {name=l38 lab=TESTB}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l39 lab=CMPIN}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l40 lab=VDD}
T {0.42/1: long, an idle pin at a rail must not leak onto the tap} 1200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 280 0 0 {name=MN2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l41 lab=TAP}
C {devices/lab_pin.sym} 1660 280 0 0 {name=l42 lab=TESTB}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l43 lab=CMPIN}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l44 lab=VSS}
T {0.42/0.35: drives one gate only} 1620 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 280 0 0 {name=MP2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 310 0 0 {name=l45 lab=TAP}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l46 lab=TESTI}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l47 lab=CMPIN}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l48 lab=VDD}
T {0.42/0.35: drives one gate only} 2040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 560 0 0 {name=CH model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 530 0 0 {name=l49 lab=CMPIN}
C {devices/lab_pin.sym} 0 590 0 0 {name=l50 lab=VSS}
T {11x11: about 250 fF, sized from the strongarm_levels bench} -60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 560 0 0 {name=MNCP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 530 0 0 {name=l51 lab=INB}
C {devices/lab_pin.sym} 400 560 0 0 {name=l52 lab=TESTB}
C {devices/lab_pin.sym} 440 590 0 0 {name=l53 lab=INP}
C {devices/lab_pin.sym} 440 560 0 0 {name=l54 lab=VSS}
T {2/0.15: lvt for 0.3 to 1.3 V at ss cold, wide so that the comparator's gate follows its node through the strobe kick} 360 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 560 0 0 {name=MPCP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 590 0 0 {name=l55 lab=INB}
C {devices/lab_pin.sym} 820 560 0 0 {name=l56 lab=TESTI}
C {devices/lab_pin.sym} 860 530 0 0 {name=l57 lab=INP}
C {devices/lab_pin.sym} 860 560 0 0 {name=l58 lab=VDD}
T {4/0.35: the kit's shortest lvt pfet, lvt for 0.3 to 1.3 V at ss cold, wide so that the comparator's gate follows its node through the strobe kick} 780 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 560 0 0 {name=MNCN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 530 0 0 {name=l59 lab=CMPIN}
C {devices/lab_pin.sym} 1240 560 0 0 {name=l60 lab=TESTB}
C {devices/lab_pin.sym} 1280 590 0 0 {name=l61 lab=INN}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l62 lab=VSS}
T {2/0.15: lvt for 0.3 to 1.3 V at ss cold, wide so that the comparator's gate follows its node through the strobe kick} 1200 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 560 0 0 {name=MPCN L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 590 0 0 {name=l63 lab=CMPIN}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l64 lab=TESTI}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l65 lab=INN}
C {devices/lab_pin.sym} 1700 560 0 0 {name=l66 lab=VDD}
T {4/0.35: the kit's shortest lvt pfet, lvt for 0.3 to 1.3 V at ss cold, wide so that the comparator's gate follows its node through the strobe kick} 1620 630 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 2100 560 0 0 {name=xdirect VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 520 0 0 {name=l67 lab=TESTB}
C {devices/lab_pin.sym} 2040 560 0 0 {name=l68 lab=SWAPI}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l69 lab=STROBE}
C {devices/lab_pin.sym} 2160 560 0 0 {name=l70 lab=DIRECT}
C {sky130_stdcells/nor3_1.sym} 0 840 0 0 {name=xcross VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 800 0 0 {name=l71 lab=TESTB}
C {devices/lab_pin.sym} -60 840 0 0 {name=l72 lab=SWAPB}
C {devices/lab_pin.sym} -60 880 0 0 {name=l73 lab=STROBE}
C {devices/lab_pin.sym} 60 840 0 0 {name=l74 lab=CROSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 840 0 0 {name=MI5n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 810 0 0 {name=l75 lab=DIRECTB}
C {devices/lab_pin.sym} 400 840 0 0 {name=l76 lab=DIRECT}
C {devices/lab_pin.sym} 440 870 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 440 840 0 0 {name=l78 lab=VSS}
T {0.42/0.15: control buffer} 360 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 840 0 0 {name=MI5p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 0 {name=l79 lab=DIRECTB}
C {devices/lab_pin.sym} 820 840 0 0 {name=l80 lab=DIRECT}
C {devices/lab_pin.sym} 860 810 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 860 840 0 0 {name=l82 lab=VDD}
T {0.84/0.15: control buffer} 780 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 840 0 0 {name=MI6n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l83 lab=CROSSB}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l84 lab=CROSS}
C {devices/lab_pin.sym} 1280 870 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l86 lab=VSS}
T {0.42/0.15: control buffer} 1200 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 840 0 0 {name=MI6p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l87 lab=CROSSB}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l88 lab=CROSS}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1700 840 0 0 {name=l90 lab=VDD}
T {0.84/0.15: control buffer} 1620 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 840 0 0 {name=MNHDIP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l91 lab=INB}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l92 lab=DIRECT}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l93 lab=INP}
C {devices/lab_pin.sym} 2120 840 0 0 {name=l94 lab=VSS}
T {0.42/0.15: small, so that its charge splits evenly as it opens; settles in the sampling half cycle} 2040 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MPHDIP L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l95 lab=INB}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l96 lab=DIRECTB}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l97 lab=INP}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l98 lab=VDD}
T {0.84/0.35: the kit's shortest lvt pfet, twice the nfet's width to share the mid-rail drive} -60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1120 0 0 {name=MNHDCN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1090 0 0 {name=l99 lab=CMPIN}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l100 lab=DIRECT}
C {devices/lab_pin.sym} 440 1150 0 0 {name=l101 lab=INN}
C {devices/lab_pin.sym} 440 1120 0 0 {name=l102 lab=VSS}
T {0.42/0.15: small, so that its charge splits evenly as it opens; settles in the sampling half cycle} 360 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1120 0 0 {name=MPHDCN L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 1150 0 0 {name=l103 lab=CMPIN}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l104 lab=DIRECTB}
C {devices/lab_pin.sym} 860 1090 0 0 {name=l105 lab=INN}
C {devices/lab_pin.sym} 860 1120 0 0 {name=l106 lab=VDD}
T {0.84/0.35: the kit's shortest lvt pfet, twice the nfet's width to share the mid-rail drive} 780 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1120 0 0 {name=MNHCIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1090 0 0 {name=l107 lab=INB}
C {devices/lab_pin.sym} 1240 1120 0 0 {name=l108 lab=CROSS}
C {devices/lab_pin.sym} 1280 1150 0 0 {name=l109 lab=INN}
C {devices/lab_pin.sym} 1280 1120 0 0 {name=l110 lab=VSS}
T {0.42/0.15: small, so that its charge splits evenly as it opens; settles in the sampling half cycle} 1200 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1120 0 0 {name=MPHCIN L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 1150 0 0 {name=l111 lab=INB}
C {devices/lab_pin.sym} 1660 1120 0 0 {name=l112 lab=CROSSB}
C {devices/lab_pin.sym} 1700 1090 0 0 {name=l113 lab=INN}
C {devices/lab_pin.sym} 1700 1120 0 0 {name=l114 lab=VDD}
T {0.84/0.35: the kit's shortest lvt pfet, twice the nfet's width to share the mid-rail drive} 1620 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1120 0 0 {name=MNHCCP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1090 0 0 {name=l115 lab=CMPIN}
C {devices/lab_pin.sym} 2080 1120 0 0 {name=l116 lab=CROSS}
C {devices/lab_pin.sym} 2120 1150 0 0 {name=l117 lab=INP}
C {devices/lab_pin.sym} 2120 1120 0 0 {name=l118 lab=VSS}
T {0.42/0.15: small, so that its charge splits evenly as it opens; settles in the sampling half cycle} 2040 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MPHCCP L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l119 lab=CMPIN}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l120 lab=CROSSB}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l121 lab=INP}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l122 lab=VDD}
T {0.84/0.35: the kit's shortest lvt pfet, twice the nfet's width to share the mid-rail drive} -60 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1400 0 0 {name=CHP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l123 lab=INP}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l124 lab=HOLDP}
T {11x11: about 250 fF like CH, same on both inputs} 360 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=MBP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 0 {name=l125 lab=HOLDP}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l126 lab=TESTI}
C {devices/lab_pin.sym} 860 1430 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l128 lab=VSS}
T {2/0.15: at ground with full gate drive, so it adds little in series with the hold capacitor} 780 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1400 0 0 {name=CHN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 0 {name=l129 lab=INN}
C {devices/lab_pin.sym} 1260 1430 0 0 {name=l130 lab=HOLDN}
T {11x11: about 250 fF like CH, same on both inputs} 1200 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MBN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1370 0 0 {name=l131 lab=HOLDN}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l132 lab=TESTI}
C {devices/lab_pin.sym} 1700 1430 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 1700 1400 0 0 {name=l134 lab=VSS}
T {2/0.15: at ground with full gate drive, so it adds little in series with the hold capacitor} 1620 1470 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2100 1400 0 0 {name=xstrobed VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 1400 0 0 {name=l135 lab=STROBE}
C {devices/lab_pin.sym} 2140 1400 0 0 {name=l136 lab=STROBE_D}
T {the test-mode strobe follows the hold gates' opening by about 0.5 ns} 2040 1470 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1680 0 0 {name=xstrobedb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1680 0 0 {name=l137 lab=STROBE_D}
C {devices/lab_pin.sym} 40 1680 0 0 {name=l138 lab=STROBE_DB}
C {sky130_stdcells/nand2_1.sym} 420 1680 0 0 {name=xgo VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1660 0 0 {name=l139 lab=TESTI}
C {devices/lab_pin.sym} 360 1700 0 0 {name=l140 lab=STROBE_DB}
C {devices/lab_pin.sym} 480 1680 0 0 {name=l141 lab=GO}
C {sky130_stdcells/and2_1.sym} 840 1680 0 0 {name=xstrobeh VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 1660 0 0 {name=l142 lab=STROBE}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l143 lab=GO}
C {devices/lab_pin.sym} 900 1680 0 0 {name=l144 lab=STROBEH}
C {sky130_stdcells/and2_1.sym} 1260 1680 0 0 {name=xstrobel VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1200 1660 0 0 {name=l145 lab=STROBE}
C {devices/lab_pin.sym} 1200 1700 0 0 {name=l146 lab=TESTB}
C {devices/lab_pin.sym} 1320 1680 0 0 {name=l147 lab=STROBEL}
