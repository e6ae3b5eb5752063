v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=VIN}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ON}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ONB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ON}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {0.42/0.15: control buffer} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 0 {name=l5 lab=ONB}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ON}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {0.84/0.15: control buffer} 360 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=ONI}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=ONB}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {0.42/0.15: control buffer} 780 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MI2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l13 lab=ONI}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=ONB}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=VDD}
T {0.84/0.15: control buffer} 1200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=GATE}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {1/0.15: standard vt keeps off leakage low, settles 1 pF to 0.1 mV in about 21 ns} 1620 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l21 lab=TOP}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l22 lab=BOT}
T {10x10: 200 fF against about 20 fF on the boosted node} 2040 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MI3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l23 lab=ONBX}
C {devices/lab_pin.sym} -20 280 0 0 {name=l24 lab=ONB}
C {devices/lab_pin.sym} 20 310 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 20 280 0 0 {name=l26 lab=VSS}
T {0.42/0.15: delay driver} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 280 0 0 {name=MI3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 310 0 0 {name=l27 lab=ONBX}
C {devices/lab_pin.sym} 400 280 0 0 {name=l28 lab=ONB}
C {devices/lab_pin.sym} 440 250 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 440 280 0 0 {name=l30 lab=VDD}
T {0.84/0.15: delay driver} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 280 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 250 0 0 {name=l31 lab=ONBX}
C {devices/lab_pin.sym} 840 310 0 0 {name=l32 lab=VSS}
T {5x5: 50 fF sets about 1 ns, a load rather than long devices keeps ONBX and ONBD within the rails} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 280 0 0 {name=MI4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l33 lab=ONBD}
C {devices/lab_pin.sym} 1240 280 0 0 {name=l34 lab=ONBX}
C {devices/lab_pin.sym} 1280 310 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l36 lab=VSS}
T {0.42/0.15: delay} 1200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 280 0 0 {name=MI4p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 310 0 0 {name=l37 lab=ONBD}
C {devices/lab_pin.sym} 1660 280 0 0 {name=l38 lab=ONBX}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l40 lab=VDD}
T {0.84/0.15: delay} 1620 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 280 0 0 {name=MB1 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l41 lab=BOT}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l42 lab=ONBD}
C {devices/lab_pin.sym} 2120 310 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l44 lab=VSS}
T {1/0.3: bottom plate to vss, long for the leakage that VIN must supply} 2040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 560 0 0 {name=MB2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l45 lab=TOP}
C {devices/lab_pin.sym} -20 560 0 0 {name=l46 lab=GATE}
C {devices/lab_pin.sym} 20 530 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 20 560 0 0 {name=l48 lab=TOP}
T {1/0.5: top plate to vdd, hvt and long because a standard device leaks 8 nA off the boost at ff hot} -60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 560 0 0 {name=MT L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 590 0 0 {name=l49 lab=GATE}
C {devices/lab_pin.sym} 400 560 0 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 440 530 0 0 {name=l51 lab=TOP}
C {devices/lab_pin.sym} 440 560 0 0 {name=l52 lab=TOP}
T {1/0.15: top plate to gate, well on the top plate} 360 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 0 {name=MIN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 530 0 0 {name=l53 lab=BOT}
C {devices/lab_pin.sym} 820 560 0 0 {name=l54 lab=GATE}
C {devices/lab_pin.sym} 860 590 0 0 {name=l55 lab=VIN}
C {devices/lab_pin.sym} 860 560 0 0 {name=l56 lab=VSS}
T {0.42/4: weak, the boost then rises over some 10 ns and OUT catches up with VIN before the gate exceeds vdd} 780 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 560 0 0 {name=MX1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 530 0 0 {name=l57 lab=X}
C {devices/lab_pin.sym} 1240 560 0 0 {name=l58 lab=ONI}
C {devices/lab_pin.sym} 1280 590 0 0 {name=l59 lab=BOT}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l60 lab=VSS}
T {0.5/0.15: starts the boost} 1200 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 560 0 0 {name=MX2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l61 lab=X}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l62 lab=GATE}
C {devices/lab_pin.sym} 1700 590 0 0 {name=l63 lab=BOT}
C {devices/lab_pin.sym} 1700 560 0 0 {name=l64 lab=VSS}
T {0.5/0.15: holds MT gate at vin so no oxide sees more than vdd} 1620 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 560 0 0 {name=MXP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 590 0 0 {name=l65 lab=X}
C {devices/lab_pin.sym} 2080 560 0 0 {name=l66 lab=ONI}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2120 560 0 0 {name=l68 lab=VDD}
T {0.5/0.15: turns MT off} 2040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MD1 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l69 lab=GATE}
C {devices/lab_pin.sym} -20 840 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 20 870 0 0 {name=l71 lab=DIS}
C {devices/lab_pin.sym} 20 840 0 0 {name=l72 lab=VSS}
T {1/0.3: cascode keeps the driver within vdd, long for leakage} -60 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 840 0 0 {name=MD2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 810 0 0 {name=l73 lab=DIS}
C {devices/lab_pin.sym} 400 840 0 0 {name=l74 lab=ONB}
C {devices/lab_pin.sym} 440 870 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 440 840 0 0 {name=l76 lab=VSS}
T {1/0.15: discharge driver} 360 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 840 0 0 {name=MD2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 0 {name=l77 lab=DIS}
C {devices/lab_pin.sym} 820 840 0 0 {name=l78 lab=ONB}
C {devices/lab_pin.sym} 860 810 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 860 840 0 0 {name=l80 lab=VDD}
T {0.84/0.15: discharge driver} 780 910 0 0 0.2 0.2 {}
