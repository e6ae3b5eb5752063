v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VREFP}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VREFN}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=THI}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=TLO}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREFP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=U1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l4 lab=U1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=U2}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 360 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l7 lab=U2}
C {devices/lab_pin.sym} 840 30 0 0 {name=l8 lab=U3}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 780 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l10 lab=U3}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l11 lab=U4}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l12 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 1200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l13 lab=U4}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l14 lab=U5}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l15 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l16 lab=U5}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l17 lab=U6}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l18 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 2040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 280 0 0 {name=R7 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 250 0 0 {name=l19 lab=U6}
C {devices/lab_pin.sym} 0 310 0 0 {name=l20 lab=U7}
C {devices/lab_pin.sym} -20 280 0 0 {name=l21 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 280 0 0 {name=R8 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 250 0 0 {name=l22 lab=U7}
C {devices/lab_pin.sym} 420 310 0 0 {name=l23 lab=THI}
C {devices/lab_pin.sym} 400 280 0 0 {name=l24 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 280 0 0 {name=R9 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 250 0 0 {name=l25 lab=THI}
C {devices/lab_pin.sym} 840 310 0 0 {name=l26 lab=U9}
C {devices/lab_pin.sym} 820 280 0 0 {name=l27 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 280 0 0 {name=R10 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l28 lab=U9}
C {devices/lab_pin.sym} 1260 310 0 0 {name=l29 lab=U10}
C {devices/lab_pin.sym} 1240 280 0 0 {name=l30 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 1200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 280 0 0 {name=R11 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l31 lab=U10}
C {devices/lab_pin.sym} 1680 310 0 0 {name=l32 lab=U11}
C {devices/lab_pin.sym} 1660 280 0 0 {name=l33 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 1620 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 280 0 0 {name=R12 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l34 lab=U11}
C {devices/lab_pin.sym} 2100 310 0 0 {name=l35 lab=U12}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l36 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 2040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=R13 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l37 lab=U12}
C {devices/lab_pin.sym} 0 590 0 0 {name=l38 lab=TLO}
C {devices/lab_pin.sym} -20 560 0 0 {name=l39 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} -60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 560 0 0 {name=R14 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 530 0 0 {name=l40 lab=TLO}
C {devices/lab_pin.sym} 420 590 0 0 {name=l41 lab=U14}
C {devices/lab_pin.sym} 400 560 0 0 {name=l42 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 360 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 560 0 0 {name=R15 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 530 0 0 {name=l43 lab=U14}
C {devices/lab_pin.sym} 840 590 0 0 {name=l44 lab=U15}
C {devices/lab_pin.sym} 820 560 0 0 {name=l45 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 780 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 560 0 0 {name=R16 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 530 0 0 {name=l46 lab=U15}
C {devices/lab_pin.sym} 1260 590 0 0 {name=l47 lab=U16}
C {devices/lab_pin.sym} 1240 560 0 0 {name=l48 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 1200 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 560 0 0 {name=R17 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 530 0 0 {name=l49 lab=U16}
C {devices/lab_pin.sym} 1680 590 0 0 {name=l50 lab=U17}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l51 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 1620 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 560 0 0 {name=R18 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l52 lab=U17}
C {devices/lab_pin.sym} 2100 590 0 0 {name=l53 lab=U18}
C {devices/lab_pin.sym} 2080 560 0 0 {name=l54 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 2040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 840 0 0 {name=R19 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 810 0 0 {name=l55 lab=U18}
C {devices/lab_pin.sym} 0 870 0 0 {name=l56 lab=U19}
C {devices/lab_pin.sym} -20 840 0 0 {name=l57 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} -60 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 840 0 0 {name=R20 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 810 0 0 {name=l58 lab=U19}
C {devices/lab_pin.sym} 420 870 0 0 {name=l59 lab=VREFN}
C {devices/lab_pin.sym} 400 840 0 0 {name=l60 lab=VSS}
T {0.35/100: unit near 100 kOhm, 2 MOhm string draws 0.5 uA} 360 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 840 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 810 0 0 {name=l61 lab=THI}
C {devices/lab_pin.sym} 840 870 0 0 {name=l62 lab=VSS}
T {22.2x22.2: 1 pF holds the tap against comparator kickback} 780 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 840 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 810 0 0 {name=l63 lab=TLO}
C {devices/lab_pin.sym} 1260 870 0 0 {name=l64 lab=VSS}
T {22.2x22.2: 1 pF holds the tap against comparator kickback} 1200 910 0 0 0.2 0.2 {}
