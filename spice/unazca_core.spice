* unazca analog core

.subckt unazca_core VIN VREFP VCM VREFN IBIAS CLK VTEST BIAS_EN RUNA RUNB TRACK FRC FHI FLO TEST SWAP HIA LOA HIB LOB VDD VSS

* bias, references, phases
xbias IBIAS BIAS_EN VBP VBPC VBN VDD VSS biasgen
xladder VREFP VREFN THI TLO VSS refladder
xphase CLK RUNA RUNB TRACK SAMPE_A SAMP_A AMP_A PRESET_A RAMP_A STROBE_A LOOPEN_A
+ SAMPE_B SAMP_B AMP_B PRESET_B RAMP_B STROBE_B LOOPEN_B BOOT VDD VSS phasegen

* input switch
xboot VIN INA BOOT VDD VSS bootsw

* stages
xa INA OUTB OUTA VCM VREFP VREFN SAMPE_A SAMP_A AMP_A PRESET_A RAMP_A LOOPEN_A HIA LOA FRC FHI FLO
+ VBP VBPC VBN VDD VSS zcstage
xb INB OUTA OUTB VCM VREFP VREFN SAMPE_B SAMP_B AMP_B PRESET_B RAMP_B LOOPEN_B HIB LOB VSS VSS VSS
+ VBP VBPC VBN VDD VSS zcstage

* sub-adc comparators
xcmp_ha INA THI STROBE_A HIA HIA_N VDD VSS strongarm
xcmp_la TLO INA STROBE_A LOA LOA_N VDD VSS strongarm
xcmp_hb INP_B INN_B STROBEH_B HIB HIB_N VDD VSS strongarm
xcmp_lb TLO INB STROBEL_B LOB LOB_N VDD VSS strongarm
xtest VTEST THI INB TEST SWAP STROBE_B CMPIN INP_B INN_B STROBEH_B STROBEL_B VDD VSS testgate

* estimated wire loads
cw_ina INA VSS 15f
cw_inb INB VSS 15f
cw_outa OUTA VSS 20f
cw_outb OUTB VSS 20f
cw_thi THI VSS 10f
cw_tlo TLO VSS 15f
cw_cmpin CMPIN VSS 5f
cw_inp_b INP_B VSS 3f
cw_inn_b INN_B VSS 3f
cw_vcm VCM VSS 20f
cw_vrefp VREFP VSS 20f
cw_vrefn VREFN VSS 20f
cw_vbp VBP VSS 10f
cw_vbpc VBPC VSS 10f
cw_vbn VBN VSS 10f
.ends unazca_core
