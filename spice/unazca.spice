* unazca converter: analog core and conversion controller

.include unazca_core.spice
.include unazca_ctrl_cosim.spice

.subckt unazca VIN VREFP VCM VREFN IBIAS CLK RST_N HALT FORCE1 FORCE0 VTEST
+ DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY TDEC VDD VSS
xcore VIN VREFP VCM VREFN IBIAS CLK VTEST BIAS_EN RUNA RUNB TRACK FRC FHI FLO TEST SWAP HIA LOA HIB LOB VDD VSS
+ unazca_core
xctrl CLK RST_N HALT FORCE1 FORCE0 HIA LOA HIB LOB BIAS_EN RUNA RUNB TRACK FRC FHI FLO TEST SWAP
+ DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY TDEC VDD VSS unazca_ctrl_cosim
.ends unazca
