v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=RUNA}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=RUNB}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=TRACK}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=SAMPE_A}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=SAMP_A}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=AMP_A}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=PRESET_A}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=RAMP_A}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=STROBE_A}
C {devices/opin.sym} -300 400 0 0 {name=p11 lab=LOOPEN_A}
C {devices/opin.sym} -300 440 0 0 {name=p12 lab=SAMPE_B}
C {devices/opin.sym} -300 480 0 0 {name=p13 lab=SAMP_B}
C {devices/opin.sym} -300 520 0 0 {name=p14 lab=AMP_B}
C {devices/opin.sym} -300 560 0 0 {name=p15 lab=PRESET_B}
C {devices/opin.sym} -300 600 0 0 {name=p16 lab=RAMP_B}
C {devices/opin.sym} -300 640 0 0 {name=p17 lab=STROBE_B}
C {devices/opin.sym} -300 680 0 0 {name=p18 lab=LOOPEN_B}
C {devices/opin.sym} -300 720 0 0 {name=p19 lab=BOOT}
C {devices/iopin.sym} -300 760 0 0 {name=p20 lab=VDD}
C {devices/iopin.sym} -300 800 0 0 {name=p21 lab=VSS}
C {sky130_stdcells/buf_2.sym} 0 0 0 0 {name=xck VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=CK}
C {sky130_stdcells/inv_1.sym} 420 0 0 0 {name=xckb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 lab=CK}
C {devices/lab_pin.sym} 460 0 0 0 {name=l4 lab=CKB}
C {sky130_stdcells/buf_1.sym} 840 0 0 0 {name=xgatea VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 800 0 0 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l6 lab=GATE_A}
C {sky130_stdcells/buf_1.sym} 1260 0 0 0 {name=xgateb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1220 0 0 0 {name=l7 lab=CK}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l8 lab=GATE_B}
C {sky130_stdcells/inv_1.sym} 1680 0 0 0 {name=xlai VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1640 0 0 0 {name=l9 lab=RUNA}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l10 lab=RUNA_B}
C {sky130_stdcells/nand2_1.sym} 2100 0 0 0 {name=xlas VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 -20 0 0 {name=l11 lab=RUNA}
C {devices/lab_pin.sym} 2040 20 0 0 {name=l12 lab=GATE_A}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l13 lab=RUNA_S}
C {sky130_stdcells/nand2_1.sym} 0 280 0 0 {name=xlar VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 260 0 0 {name=l14 lab=RUNA_B}
C {devices/lab_pin.sym} -60 300 0 0 {name=l15 lab=GATE_A}
C {devices/lab_pin.sym} 60 280 0 0 {name=l16 lab=RUNA_R}
C {sky130_stdcells/nand2_1.sym} 420 280 0 0 {name=xlaq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 260 0 0 {name=l17 lab=RUNA_S}
C {devices/lab_pin.sym} 360 300 0 0 {name=l18 lab=RUNA_LB}
C {devices/lab_pin.sym} 480 280 0 0 {name=l19 lab=RUNA_L}
C {sky130_stdcells/nand2_1.sym} 840 280 0 0 {name=xlaqb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 260 0 0 {name=l20 lab=RUNA_R}
C {devices/lab_pin.sym} 780 300 0 0 {name=l21 lab=RUNA_L}
C {devices/lab_pin.sym} 900 280 0 0 {name=l22 lab=RUNA_LB}
C {sky130_stdcells/inv_1.sym} 1260 280 0 0 {name=xlbi VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1220 280 0 0 {name=l23 lab=RUNB}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l24 lab=RUNB_B}
C {sky130_stdcells/nand2_1.sym} 1680 280 0 0 {name=xlbs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1620 260 0 0 {name=l25 lab=RUNB}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l26 lab=GATE_B}
C {devices/lab_pin.sym} 1740 280 0 0 {name=l27 lab=RUNB_S}
C {sky130_stdcells/nand2_1.sym} 2100 280 0 0 {name=xlbr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 260 0 0 {name=l28 lab=RUNB_B}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l29 lab=GATE_B}
C {devices/lab_pin.sym} 2160 280 0 0 {name=l30 lab=RUNB_R}
C {sky130_stdcells/nand2_1.sym} 0 560 0 0 {name=xlbq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 540 0 0 {name=l31 lab=RUNB_S}
C {devices/lab_pin.sym} -60 580 0 0 {name=l32 lab=RUNB_LB}
C {devices/lab_pin.sym} 60 560 0 0 {name=l33 lab=RUNB_L}
C {sky130_stdcells/nand2_1.sym} 420 560 0 0 {name=xlbqb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 540 0 0 {name=l34 lab=RUNB_R}
C {devices/lab_pin.sym} 360 580 0 0 {name=l35 lab=RUNB_L}
C {devices/lab_pin.sym} 480 560 0 0 {name=l36 lab=RUNB_LB}
C {sky130_stdcells/and2_1.sym} 840 560 0 0 {name=xara VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 540 0 0 {name=l37 lab=CK}
C {devices/lab_pin.sym} 780 580 0 0 {name=l38 lab=RUNA_L}
C {devices/lab_pin.sym} 900 560 0 0 {name=l39 lab=AR_A}
C {sky130_stdcells/and2_1.sym} 1260 560 0 0 {name=xarb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1200 540 0 0 {name=l40 lab=CKB}
C {devices/lab_pin.sym} 1200 580 0 0 {name=l41 lab=RUNB_L}
C {devices/lab_pin.sym} 1320 560 0 0 {name=l42 lab=AR_B}
C {sky130_fd_pr/res_high_po.sym} 1680 560 0 0 {name=RD1A W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 530 0 0 {name=l43 lab=AR_A}
C {devices/lab_pin.sym} 1680 590 0 0 {name=l44 lab=D1R_A}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l45 lab=VSS}
T {0.35/46: SAMPE to SAMP, 2.9 ns at ff hot against 2 ns} 1620 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 560 0 0 {name=CD1A model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l46 lab=D1R_A}
C {devices/lab_pin.sym} 2100 590 0 0 {name=l47 lab=VSS}
T {7x7: MIM, so the delay follows only the passives and the buffer threshold} 2040 630 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 840 0 0 {name=xd1a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 840 0 0 {name=l48 lab=D1R_A}
C {devices/lab_pin.sym} 40 840 0 0 {name=l49 lab=D1_A}
C {sky130_fd_pr/res_high_po.sym} 420 840 0 0 {name=RD2A W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 810 0 0 {name=l50 lab=D1_A}
C {devices/lab_pin.sym} 420 870 0 0 {name=l51 lab=D2R_A}
C {devices/lab_pin.sym} 400 840 0 0 {name=l52 lab=VSS}
T {0.35/80: SAMP to AMP, AMP 7.7 ns after the edge at ff hot against 7 ns} 360 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 840 0 0 {name=CD2A model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 810 0 0 {name=l53 lab=D2R_A}
C {devices/lab_pin.sym} 840 870 0 0 {name=l54 lab=VSS}
T {7x7: MIM, so the delay follows only the passives and the buffer threshold} 780 910 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1260 840 0 0 {name=xd2a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1220 840 0 0 {name=l55 lab=D2R_A}
C {devices/lab_pin.sym} 1300 840 0 0 {name=l56 lab=D2_A}
C {sky130_fd_pr/res_high_po.sym} 1680 840 0 0 {name=RD3A W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 810 0 0 {name=l57 lab=D2_A}
C {devices/lab_pin.sym} 1680 870 0 0 {name=l58 lab=D3R_A}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l59 lab=VSS}
T {0.35/62: AMP fall to SAMP and SAMPE rise, 4.5 ns at ff hot against 3 ns} 1620 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 840 0 0 {name=CD3A model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 810 0 0 {name=l60 lab=D3R_A}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l61 lab=VSS}
T {7x7: MIM, so the delay follows only the passives and the buffer threshold} 2040 910 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 1120 0 0 {name=xd3a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1120 0 0 {name=l62 lab=D3R_A}
C {devices/lab_pin.sym} 40 1120 0 0 {name=l63 lab=D3_A}
C {sky130_fd_pr/res_high_po.sym} 420 1120 0 0 {name=RD4A W=0.35 L=206 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l64 lab=D2_A}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l65 lab=D4R_A}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l66 lab=VSS}
T {0.35/206: PRESET 15 ns after AMP at tt} 360 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1120 0 0 {name=CD4A model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1090 0 0 {name=l67 lab=D4R_A}
C {devices/lab_pin.sym} 840 1150 0 0 {name=l68 lab=VSS}
T {7x7: MIM, so the delay follows only the passives and the buffer threshold} 780 1190 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1260 1120 0 0 {name=xd4a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l69 lab=D4R_A}
C {devices/lab_pin.sym} 1300 1120 0 0 {name=l70 lab=D4_A}
C {sky130_fd_pr/res_high_po.sym} 1680 1120 0 0 {name=RD5A W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1090 0 0 {name=l71 lab=D4_A}
C {devices/lab_pin.sym} 1680 1150 0 0 {name=l72 lab=D5R_A}
C {devices/lab_pin.sym} 1660 1120 0 0 {name=l73 lab=VSS}
T {0.35/24: PRESET fall to RAMP, 1.5 ns at ff hot against 1 ns} 1620 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1120 0 0 {name=CD5A model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1090 0 0 {name=l74 lab=D5R_A}
C {devices/lab_pin.sym} 2100 1150 0 0 {name=l75 lab=VSS}
T {7x7: MIM, so the delay follows only the passives and the buffer threshold} 2040 1190 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 1400 0 0 {name=xd5a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1400 0 0 {name=l76 lab=D5R_A}
C {devices/lab_pin.sym} 40 1400 0 0 {name=l77 lab=D5_A}
C {sky130_stdcells/nor2_1.sym} 420 1400 0 0 {name=xsampea VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1380 0 0 {name=l78 lab=AR_A}
C {devices/lab_pin.sym} 360 1420 0 0 {name=l79 lab=D3_A}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l80 lab=SAMPE_R_A}
C {sky130_stdcells/buf_2.sym} 840 1400 0 0 {name=xsampeoa VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 800 1400 0 0 {name=l81 lab=SAMPE_R_A}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l82 lab=SAMPE_A}
T {buf_2 outputs drive 20 to 50 fF of switch buffers} 780 1470 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1260 1400 0 0 {name=xsampedlya VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l83 lab=SAMPE_A}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l84 lab=SAMPE_D_A}
C {sky130_stdcells/nor2_2.sym} 1680 1400 0 0 {name=xstrobea VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1620 1380 0 0 {name=l85 lab=SAMPE_A}
C {devices/lab_pin.sym} 1620 1420 0 0 {name=l86 lab=SAMPE_D_A}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l87 lab=STROBE_A}
T {strobe rises a delay cell after SAMPE falls, so the top plates are open before the comparators kick their input} 1620 1470 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2100 1400 0 0 {name=xsampa VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 1380 0 0 {name=l88 lab=D1_A}
C {devices/lab_pin.sym} 2040 1420 0 0 {name=l89 lab=D3_A}
C {devices/lab_pin.sym} 2160 1400 0 0 {name=l90 lab=SAMP_R_A}
C {sky130_stdcells/buf_2.sym} 0 1680 0 0 {name=xsampoa VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1680 0 0 {name=l91 lab=SAMP_R_A}
C {devices/lab_pin.sym} 40 1680 0 0 {name=l92 lab=SAMP_A}
C {sky130_stdcells/buf_2.sym} 420 1680 0 0 {name=xampa VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 1680 0 0 {name=l93 lab=D2_A}
C {devices/lab_pin.sym} 460 1680 0 0 {name=l94 lab=AMP_A}
C {sky130_stdcells/nand2_1.sym} 840 1680 0 0 {name=xpreseta VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 1660 0 0 {name=l95 lab=D2_A}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l96 lab=D4_A}
C {devices/lab_pin.sym} 900 1680 0 0 {name=l97 lab=PRESET_R_A}
C {sky130_stdcells/buf_2.sym} 1260 1680 0 0 {name=xpresetoa VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1220 1680 0 0 {name=l98 lab=PRESET_R_A}
C {devices/lab_pin.sym} 1300 1680 0 0 {name=l99 lab=PRESET_A}
C {sky130_stdcells/and2_1.sym} 1680 1680 0 0 {name=xrampa VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1620 1660 0 0 {name=l100 lab=AR_A}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=l101 lab=D5_A}
C {devices/lab_pin.sym} 1740 1680 0 0 {name=l102 lab=RAMP_R_A}
C {sky130_stdcells/buf_2.sym} 2100 1680 0 0 {name=xrampoa VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 1680 0 0 {name=l103 lab=RAMP_R_A}
C {devices/lab_pin.sym} 2140 1680 0 0 {name=l104 lab=RAMP_A}
C {sky130_fd_pr/res_high_po.sym} 0 1960 0 0 {name=RD1B W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l105 lab=AR_B}
C {devices/lab_pin.sym} 0 1990 0 0 {name=l106 lab=D1R_B}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l107 lab=VSS}
T {0.35/46: SAMPE to SAMP, 2.9 ns at ff hot against 2 ns} -60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1960 0 0 {name=CD1B model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l108 lab=D1R_B}
C {devices/lab_pin.sym} 420 1990 0 0 {name=l109 lab=VSS}
T {7x7: MIM, so the delay follows only the passives and the buffer threshold} 360 2030 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 840 1960 0 0 {name=xd1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 800 1960 0 0 {name=l110 lab=D1R_B}
C {devices/lab_pin.sym} 880 1960 0 0 {name=l111 lab=D1_B}
C {sky130_fd_pr/res_high_po.sym} 1260 1960 0 0 {name=RD2B W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1930 0 0 {name=l112 lab=D1_B}
C {devices/lab_pin.sym} 1260 1990 0 0 {name=l113 lab=D2R_B}
C {devices/lab_pin.sym} 1240 1960 0 0 {name=l114 lab=VSS}
T {0.35/80: SAMP to AMP, AMP 7.7 ns after the edge at ff hot against 7 ns} 1200 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1960 0 0 {name=CD2B model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1930 0 0 {name=l115 lab=D2R_B}
C {devices/lab_pin.sym} 1680 1990 0 0 {name=l116 lab=VSS}
T {7x7: MIM, so the delay follows only the passives and the buffer threshold} 1620 2030 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 2100 1960 0 0 {name=xd2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 1960 0 0 {name=l117 lab=D2R_B}
C {devices/lab_pin.sym} 2140 1960 0 0 {name=l118 lab=D2_B}
C {sky130_fd_pr/res_high_po.sym} 0 2240 0 0 {name=RD3B W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l119 lab=D2_B}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l120 lab=D3R_B}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l121 lab=VSS}
T {0.35/62: AMP fall to SAMP and SAMPE rise, 4.5 ns at ff hot against 3 ns} -60 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2240 0 0 {name=CD3B model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2210 0 0 {name=l122 lab=D3R_B}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l123 lab=VSS}
T {7x7: MIM, so the delay follows only the passives and the buffer threshold} 360 2310 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 840 2240 0 0 {name=xd3b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 800 2240 0 0 {name=l124 lab=D3R_B}
C {devices/lab_pin.sym} 880 2240 0 0 {name=l125 lab=D3_B}
C {sky130_fd_pr/res_high_po.sym} 1260 2240 0 0 {name=RD4B W=0.35 L=206 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2210 0 0 {name=l126 lab=D2_B}
C {devices/lab_pin.sym} 1260 2270 0 0 {name=l127 lab=D4R_B}
C {devices/lab_pin.sym} 1240 2240 0 0 {name=l128 lab=VSS}
T {0.35/206: PRESET 15 ns after AMP at tt} 1200 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2240 0 0 {name=CD4B model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 2210 0 0 {name=l129 lab=D4R_B}
C {devices/lab_pin.sym} 1680 2270 0 0 {name=l130 lab=VSS}
T {7x7: MIM, so the delay follows only the passives and the buffer threshold} 1620 2310 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 2100 2240 0 0 {name=xd4b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 2240 0 0 {name=l131 lab=D4R_B}
C {devices/lab_pin.sym} 2140 2240 0 0 {name=l132 lab=D4_B}
C {sky130_fd_pr/res_high_po.sym} 0 2520 0 0 {name=RD5B W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2490 0 0 {name=l133 lab=D4_B}
C {devices/lab_pin.sym} 0 2550 0 0 {name=l134 lab=D5R_B}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l135 lab=VSS}
T {0.35/24: PRESET fall to RAMP, 1.5 ns at ff hot against 1 ns} -60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2520 0 0 {name=CD5B model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2490 0 0 {name=l136 lab=D5R_B}
C {devices/lab_pin.sym} 420 2550 0 0 {name=l137 lab=VSS}
T {7x7: MIM, so the delay follows only the passives and the buffer threshold} 360 2590 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 840 2520 0 0 {name=xd5b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 800 2520 0 0 {name=l138 lab=D5R_B}
C {devices/lab_pin.sym} 880 2520 0 0 {name=l139 lab=D5_B}
C {sky130_stdcells/nor2_1.sym} 1260 2520 0 0 {name=xsampeb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1200 2500 0 0 {name=l140 lab=AR_B}
C {devices/lab_pin.sym} 1200 2540 0 0 {name=l141 lab=D3_B}
C {devices/lab_pin.sym} 1320 2520 0 0 {name=l142 lab=SAMPE_R_B}
C {sky130_stdcells/buf_2.sym} 1680 2520 0 0 {name=xsampeob VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1640 2520 0 0 {name=l143 lab=SAMPE_R_B}
C {devices/lab_pin.sym} 1720 2520 0 0 {name=l144 lab=SAMPE_B}
T {buf_2 outputs drive 20 to 50 fF of switch buffers} 1620 2590 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2100 2520 0 0 {name=xsampedlyb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 2520 0 0 {name=l145 lab=SAMPE_B}
C {devices/lab_pin.sym} 2140 2520 0 0 {name=l146 lab=SAMPE_D_B}
C {sky130_stdcells/nor2_2.sym} 0 2800 0 0 {name=xstrobeb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 2780 0 0 {name=l147 lab=SAMPE_B}
C {devices/lab_pin.sym} -60 2820 0 0 {name=l148 lab=SAMPE_D_B}
C {devices/lab_pin.sym} 60 2800 0 0 {name=l149 lab=STROBE_B}
T {strobe rises a delay cell after SAMPE falls, so the top plates are open before the comparators kick their input} -60 2870 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 420 2800 0 0 {name=xsampb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 2780 0 0 {name=l150 lab=D1_B}
C {devices/lab_pin.sym} 360 2820 0 0 {name=l151 lab=D3_B}
C {devices/lab_pin.sym} 480 2800 0 0 {name=l152 lab=SAMP_R_B}
C {sky130_stdcells/buf_2.sym} 840 2800 0 0 {name=xsampob VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 800 2800 0 0 {name=l153 lab=SAMP_R_B}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l154 lab=SAMP_B}
C {sky130_stdcells/buf_2.sym} 1260 2800 0 0 {name=xampb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l155 lab=D2_B}
C {devices/lab_pin.sym} 1300 2800 0 0 {name=l156 lab=AMP_B}
C {sky130_stdcells/nand2_1.sym} 1680 2800 0 0 {name=xpresetb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1620 2780 0 0 {name=l157 lab=D2_B}
C {devices/lab_pin.sym} 1620 2820 0 0 {name=l158 lab=D4_B}
C {devices/lab_pin.sym} 1740 2800 0 0 {name=l159 lab=PRESET_R_B}
C {sky130_stdcells/buf_2.sym} 2100 2800 0 0 {name=xpresetob VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 2800 0 0 {name=l160 lab=PRESET_R_B}
C {devices/lab_pin.sym} 2140 2800 0 0 {name=l161 lab=PRESET_B}
C {sky130_stdcells/and2_1.sym} 0 3080 0 0 {name=xrampb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 3060 0 0 {name=l162 lab=AR_B}
C {devices/lab_pin.sym} -60 3100 0 0 {name=l163 lab=D5_B}
C {devices/lab_pin.sym} 60 3080 0 0 {name=l164 lab=RAMP_R_B}
C {sky130_stdcells/buf_2.sym} 420 3080 0 0 {name=xrampob VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 3080 0 0 {name=l165 lab=RAMP_R_B}
C {devices/lab_pin.sym} 460 3080 0 0 {name=l166 lab=RAMP_B}
C {sky130_stdcells/dlygate4sd3_1.sym} 840 3080 0 0 {name=xtd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 800 3080 0 0 {name=l167 lab=TRACK}
C {devices/lab_pin.sym} 880 3080 0 0 {name=l168 lab=TRACK_D}
T {delay cell opens a gap between LOOPEN_A and BOOT when TRACK changes while stage A samples} 780 3150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1260 3080 0 0 {name=xsampb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1220 3080 0 0 {name=l169 lab=SAMP_R_A}
C {devices/lab_pin.sym} 1300 3080 0 0 {name=l170 lab=SAMP_RB_A}
C {sky130_stdcells/nor3_1.sym} 1680 3080 0 0 {name=xloopa VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1620 3040 0 0 {name=l171 lab=SAMP_RB_A}
C {devices/lab_pin.sym} 1620 3080 0 0 {name=l172 lab=TRACK}
C {devices/lab_pin.sym} 1620 3120 0 0 {name=l173 lab=TRACK_D}
C {devices/lab_pin.sym} 1740 3080 0 0 {name=l174 lab=LOOPEN_R_A}
C {sky130_stdcells/buf_2.sym} 2100 3080 0 0 {name=xloopao VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 3080 0 0 {name=l175 lab=LOOPEN_R_A}
C {devices/lab_pin.sym} 2140 3080 0 0 {name=l176 lab=LOOPEN_A}
C {sky130_stdcells/and3_1.sym} 0 3360 0 0 {name=xboot VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 3320 0 0 {name=l177 lab=SAMP_R_A}
C {devices/lab_pin.sym} -60 3360 0 0 {name=l178 lab=TRACK}
C {devices/lab_pin.sym} -60 3400 0 0 {name=l179 lab=TRACK_D}
C {devices/lab_pin.sym} 60 3360 0 0 {name=l180 lab=BOOT_R}
C {sky130_stdcells/buf_2.sym} 420 3360 0 0 {name=xbooto VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 3360 0 0 {name=l181 lab=BOOT_R}
C {devices/lab_pin.sym} 460 3360 0 0 {name=l182 lab=BOOT}
C {sky130_stdcells/buf_2.sym} 840 3360 0 0 {name=xloopbo VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 800 3360 0 0 {name=l183 lab=SAMP_R_B}
C {devices/lab_pin.sym} 880 3360 0 0 {name=l184 lab=LOOPEN_B}
