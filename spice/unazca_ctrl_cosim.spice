* controller rtl through xspice d_cosim and icarus
* the compiled model is made by iverilog -g2012 -o build/rtl/unazca_ctrl.vvp rtl/unazca_ctrl.sv

.subckt unazca_ctrl_cosim CLK RST_N HALT FORCE1 FORCE0 HIA LOA HIB LOB
+ BIAS_EN RUNA RUNB TRACK FRC FHI FLO TEST SWAP
+ DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY TDEC VDD VSS

* switch driver for one mode signal
.subckt unazca_ctrl_drive A Y VDD VSS
* w/l 0.42/0.15 and 0.84/0.15: minimum first stage, it sees only the second stage's gates
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* w/l 1/0.15 and 2/0.15: edges well under 1 ns into 50 fF of switch gates and wire at ss, 1.62 V
XN2 Y M VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Y M VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* inputs
AIN [%vd(CLK VSS) %vd(RST_N VSS) %vd(HALT VSS) %vd(FORCE1 VSS) %vd(FORCE0 VSS)
+ %vd(HIA VSS) %vd(LOA VSS) %vd(HIB VSS) %vd(LOB VSS)]
+ [d_clk d_rst_n d_halt d_force1 d_force0 d_hia d_loa d_hib d_lob] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* rtl
* with these delays the buffered outputs follow the clock edge by 0.7 ns at tt, the gate-level netlist by 0.45 to 0.6 ns
ARTL [d_clk d_rst_n d_halt d_force1 d_force0 d_hia d_loa d_hib d_lob]
+ [d_bias_en d_runa d_runb d_track d_frc d_fhi d_flo d_test d_swap
+ d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_drdy d_tdec] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/unazca_ctrl.vvp"] delay=100p

* mode signals, buffered by transistors before any switch
AMODE [d_bias_en d_runa d_runb d_track d_frc d_fhi d_flo d_test d_swap]
+ [%vd(a_bias_en VSS) %vd(a_runa VSS) %vd(a_runb VSS) %vd(a_track VSS)
+ %vd(a_frc VSS) %vd(a_fhi VSS) %vd(a_flo VSS) %vd(a_test VSS) %vd(a_swap VSS)] ctrl_out
XBIAS_EN a_bias_en BIAS_EN VDD VSS unazca_ctrl_drive
XRUNA a_runa RUNA VDD VSS unazca_ctrl_drive
XRUNB a_runb RUNB VDD VSS unazca_ctrl_drive
XTRACK a_track TRACK VDD VSS unazca_ctrl_drive
XFRC a_frc FRC VDD VSS unazca_ctrl_drive
XFHI a_fhi FHI VDD VSS unazca_ctrl_drive
XFLO a_flo FLO VDD VSS unazca_ctrl_drive
XTEST a_test TEST VDD VSS unazca_ctrl_drive
XSWAP a_swap SWAP VDD VSS unazca_ctrl_drive

* pins read by the bench
APIN [d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_drdy d_tdec]
+ [%vd(DOUT10 VSS) %vd(DOUT9 VSS) %vd(DOUT8 VSS) %vd(DOUT7 VSS) %vd(DOUT6 VSS) %vd(DOUT5 VSS)
+ %vd(DOUT4 VSS) %vd(DOUT3 VSS) %vd(DOUT2 VSS) %vd(DOUT1 VSS) %vd(DOUT0 VSS) %vd(DRDY VSS) %vd(TDEC VSS)] ctrl_out

.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.ends
