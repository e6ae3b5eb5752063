* zcstage residue linearity, stage a with d = 0 loaded by stage b

* the residue must be resolved to about 10 uV, which the default tolerances miss
.options reltol=1e-5

vvdd vdd 0 {vdd}

* references through 100 ohm, 100 pF at the pin
vrefp refp_drive 0 1.3
rrefp refp_drive vrefp 100
crefp vrefp 0 100p
vcm cm_drive 0 0.8
rcm cm_drive vcm 100
ccm vcm 0 100p
vrefn refn_drive 0 0.3
rrefn refn_drive vrefn 100
crefn vrefn 0 100p

* bias current sink with its own impedance
ibias ibias 0 1u
rbias ibias 0 10meg
cbias ibias 0 1p
xbias ibias bias_en vbp vbpc vbn vdd 0 biasgen

* stages, each loaded by the next
xa in_a out_b out_a vcm vrefp vrefn sampe_a samp_a amp_a preset_a ramp_a loopen_a
+ 0 0 frc_a fhi_a flo_a vbp vbpc vbn vdd 0 zcstage
xb in_b out_a out_b vcm vrefp vrefn sampe_b samp_b amp_b preset_b ramp_b loopen_b
+ 0 0 frc_b fhi_b flo_b vbp vbpc vbn vdd 0 zcstage

* sub-adc comparator inputs on each stage input: strongarm input pair in reset
.subckt cmpload in vdd
xm vdd in tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ct tail 0 5f
.ends
xla1 in_a vdd cmpload
xla2 in_a vdd cmpload
xlb1 in_b vdd cmpload
xlb2 in_b vdd cmpload

* input through 1 kohm and the bootstrapped switch
rvin vin_drive vin 1k
xboot vin in_a boot vdd 0 bootsw
vvin vin_drive 0 pwl(0.000n 0.6000 1100.000n 0.6000 1110.000n 0.6250 2100.000n 0.6250 2110.000n 0.6500 3100.000n 0.6500 3110.000n 0.6750 4100.000n 0.6750 4110.000n 0.7000 5100.000n 0.7000 5110.000n 0.7250 6100.000n 0.7250 6110.000n 0.7500 7100.000n 0.7500 7110.000n 0.7750 8100.000n 0.7750 8110.000n 0.8000 9100.000n 0.8000 9110.000n 0.8250 10100.000n 0.8250 10110.000n 0.8500 11100.000n 0.8500 11110.000n 0.8750 12100.000n 0.8750 12110.000n 0.9000 13100.000n 0.9000 13110.000n 0.9250 14100.000n 0.9250 14110.000n 0.9500 15100.000n 0.9500 15110.000n 0.9750 16100.000n 0.9750 16110.000n 1.0000)

* phase signals with the phasegen timing
vsampe_a sampe_a_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1001.000n {vdd} 1002.000n 0 1512.000n 0 1513.000n {vdd} 2001.000n {vdd} 2002.000n 0 2512.000n 0 2513.000n {vdd} 3001.000n {vdd} 3002.000n 0 3512.000n 0 3513.000n {vdd} 4001.000n {vdd} 4002.000n 0 4512.000n 0 4513.000n {vdd} 5001.000n {vdd} 5002.000n 0 5512.000n 0 5513.000n {vdd} 6001.000n {vdd} 6002.000n 0 6512.000n 0 6513.000n {vdd} 7001.000n {vdd} 7002.000n 0 7512.000n 0 7513.000n {vdd} 8001.000n {vdd} 8002.000n 0 8512.000n 0 8513.000n {vdd} 9001.000n {vdd} 9002.000n 0 9512.000n 0 9513.000n {vdd} 10001.000n {vdd} 10002.000n 0 10512.000n 0 10513.000n {vdd} 11001.000n {vdd} 11002.000n 0 11512.000n 0 11513.000n {vdd} 12001.000n {vdd} 12002.000n 0 12512.000n 0 12513.000n {vdd} 13001.000n {vdd} 13002.000n 0 13512.000n 0 13513.000n {vdd} 14001.000n {vdd} 14002.000n 0 14512.000n 0 14513.000n {vdd} 15001.000n {vdd} 15002.000n 0 15512.000n 0 15513.000n {vdd} 16001.000n {vdd} 16002.000n 0 16512.000n 0 16513.000n {vdd} 17001.000n {vdd} 17002.000n 0 17512.000n 0 17513.000n {vdd})
rdrive_sampe_a sampe_a_drive sampe_a 100
vsamp_a samp_a_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1004.000n {vdd} 1005.000n 0 1512.000n 0 1513.000n {vdd} 2004.000n {vdd} 2005.000n 0 2512.000n 0 2513.000n {vdd} 3004.000n {vdd} 3005.000n 0 3512.000n 0 3513.000n {vdd} 4004.000n {vdd} 4005.000n 0 4512.000n 0 4513.000n {vdd} 5004.000n {vdd} 5005.000n 0 5512.000n 0 5513.000n {vdd} 6004.000n {vdd} 6005.000n 0 6512.000n 0 6513.000n {vdd} 7004.000n {vdd} 7005.000n 0 7512.000n 0 7513.000n {vdd} 8004.000n {vdd} 8005.000n 0 8512.000n 0 8513.000n {vdd} 9004.000n {vdd} 9005.000n 0 9512.000n 0 9513.000n {vdd} 10004.000n {vdd} 10005.000n 0 10512.000n 0 10513.000n {vdd} 11004.000n {vdd} 11005.000n 0 11512.000n 0 11513.000n {vdd} 12004.000n {vdd} 12005.000n 0 12512.000n 0 12513.000n {vdd} 13004.000n {vdd} 13005.000n 0 13512.000n 0 13513.000n {vdd} 14004.000n {vdd} 14005.000n 0 14512.000n 0 14513.000n {vdd} 15004.000n {vdd} 15005.000n 0 15512.000n 0 15513.000n {vdd} 16004.000n {vdd} 16005.000n 0 16512.000n 0 16513.000n {vdd} 17004.000n {vdd} 17005.000n 0 17512.000n 0 17513.000n {vdd})
rdrive_samp_a samp_a_drive samp_a 100
vamp_a amp_a_drive 0 pwl(0 0 1008.000n 0 1009.000n {vdd} 1508.000n {vdd} 1509.000n 0 2008.000n 0 2009.000n {vdd} 2508.000n {vdd} 2509.000n 0 3008.000n 0 3009.000n {vdd} 3508.000n {vdd} 3509.000n 0 4008.000n 0 4009.000n {vdd} 4508.000n {vdd} 4509.000n 0 5008.000n 0 5009.000n {vdd} 5508.000n {vdd} 5509.000n 0 6008.000n 0 6009.000n {vdd} 6508.000n {vdd} 6509.000n 0 7008.000n 0 7009.000n {vdd} 7508.000n {vdd} 7509.000n 0 8008.000n 0 8009.000n {vdd} 8508.000n {vdd} 8509.000n 0 9008.000n 0 9009.000n {vdd} 9508.000n {vdd} 9509.000n 0 10008.000n 0 10009.000n {vdd} 10508.000n {vdd} 10509.000n 0 11008.000n 0 11009.000n {vdd} 11508.000n {vdd} 11509.000n 0 12008.000n 0 12009.000n {vdd} 12508.000n {vdd} 12509.000n 0 13008.000n 0 13009.000n {vdd} 13508.000n {vdd} 13509.000n 0 14008.000n 0 14009.000n {vdd} 14508.000n {vdd} 14509.000n 0 15008.000n 0 15009.000n {vdd} 15508.000n {vdd} 15509.000n 0 16008.000n 0 16009.000n {vdd} 16508.000n {vdd} 16509.000n 0 17008.000n 0 17009.000n {vdd} 17508.000n {vdd} 17509.000n 0)
rdrive_amp_a amp_a_drive amp_a 100
vpreset_a preset_a_drive 0 pwl(0 {vdd} 1024.000n {vdd} 1025.000n 0 1508.000n 0 1509.000n {vdd} 2024.000n {vdd} 2025.000n 0 2508.000n 0 2509.000n {vdd} 3024.000n {vdd} 3025.000n 0 3508.000n 0 3509.000n {vdd} 4024.000n {vdd} 4025.000n 0 4508.000n 0 4509.000n {vdd} 5024.000n {vdd} 5025.000n 0 5508.000n 0 5509.000n {vdd} 6024.000n {vdd} 6025.000n 0 6508.000n 0 6509.000n {vdd} 7024.000n {vdd} 7025.000n 0 7508.000n 0 7509.000n {vdd} 8024.000n {vdd} 8025.000n 0 8508.000n 0 8509.000n {vdd} 9024.000n {vdd} 9025.000n 0 9508.000n 0 9509.000n {vdd} 10024.000n {vdd} 10025.000n 0 10508.000n 0 10509.000n {vdd} 11024.000n {vdd} 11025.000n 0 11508.000n 0 11509.000n {vdd} 12024.000n {vdd} 12025.000n 0 12508.000n 0 12509.000n {vdd} 13024.000n {vdd} 13025.000n 0 13508.000n 0 13509.000n {vdd} 14024.000n {vdd} 14025.000n 0 14508.000n 0 14509.000n {vdd} 15024.000n {vdd} 15025.000n 0 15508.000n 0 15509.000n {vdd} 16024.000n {vdd} 16025.000n 0 16508.000n 0 16509.000n {vdd} 17024.000n {vdd} 17025.000n 0 17508.000n 0 17509.000n {vdd})
rdrive_preset_a preset_a_drive preset_a 100
vramp_a ramp_a_drive 0 pwl(0 0 1026.000n 0 1027.000n {vdd} 1501.000n {vdd} 1502.000n 0 2026.000n 0 2027.000n {vdd} 2501.000n {vdd} 2502.000n 0 3026.000n 0 3027.000n {vdd} 3501.000n {vdd} 3502.000n 0 4026.000n 0 4027.000n {vdd} 4501.000n {vdd} 4502.000n 0 5026.000n 0 5027.000n {vdd} 5501.000n {vdd} 5502.000n 0 6026.000n 0 6027.000n {vdd} 6501.000n {vdd} 6502.000n 0 7026.000n 0 7027.000n {vdd} 7501.000n {vdd} 7502.000n 0 8026.000n 0 8027.000n {vdd} 8501.000n {vdd} 8502.000n 0 9026.000n 0 9027.000n {vdd} 9501.000n {vdd} 9502.000n 0 10026.000n 0 10027.000n {vdd} 10501.000n {vdd} 10502.000n 0 11026.000n 0 11027.000n {vdd} 11501.000n {vdd} 11502.000n 0 12026.000n 0 12027.000n {vdd} 12501.000n {vdd} 12502.000n 0 13026.000n 0 13027.000n {vdd} 13501.000n {vdd} 13502.000n 0 14026.000n 0 14027.000n {vdd} 14501.000n {vdd} 14502.000n 0 15026.000n 0 15027.000n {vdd} 15501.000n {vdd} 15502.000n 0 16026.000n 0 16027.000n {vdd} 16501.000n {vdd} 16502.000n 0 17026.000n 0 17027.000n {vdd} 17501.000n {vdd} 17502.000n 0)
rdrive_ramp_a ramp_a_drive ramp_a 100
vloopen_a loopen_a_drive 0 pwl(0 0)
rdrive_loopen_a loopen_a_drive loopen_a 100
vsampe_b sampe_b_drive 0 pwl(0 0 12.000n 0 13.000n {vdd})
rdrive_sampe_b sampe_b_drive sampe_b 100
vsamp_b samp_b_drive 0 pwl(0 0 12.000n 0 13.000n {vdd})
rdrive_samp_b samp_b_drive samp_b 100
vamp_b amp_b_drive 0 pwl(0 0)
rdrive_amp_b amp_b_drive amp_b 100
vpreset_b preset_b_drive 0 pwl(0 {vdd})
rdrive_preset_b preset_b_drive preset_b 100
vramp_b ramp_b_drive 0 pwl(0 0)
rdrive_ramp_b ramp_b_drive ramp_b 100
vloopen_b loopen_b_drive 0 pwl(0 0 12.000n 0 13.000n {vdd})
rdrive_loopen_b loopen_b_drive loopen_b 100
vboot boot_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1004.000n {vdd} 1005.000n 0 1512.000n 0 1513.000n {vdd} 2004.000n {vdd} 2005.000n 0 2512.000n 0 2513.000n {vdd} 3004.000n {vdd} 3005.000n 0 3512.000n 0 3513.000n {vdd} 4004.000n {vdd} 4005.000n 0 4512.000n 0 4513.000n {vdd} 5004.000n {vdd} 5005.000n 0 5512.000n 0 5513.000n {vdd} 6004.000n {vdd} 6005.000n 0 6512.000n 0 6513.000n {vdd} 7004.000n {vdd} 7005.000n 0 7512.000n 0 7513.000n {vdd} 8004.000n {vdd} 8005.000n 0 8512.000n 0 8513.000n {vdd} 9004.000n {vdd} 9005.000n 0 9512.000n 0 9513.000n {vdd} 10004.000n {vdd} 10005.000n 0 10512.000n 0 10513.000n {vdd} 11004.000n {vdd} 11005.000n 0 11512.000n 0 11513.000n {vdd} 12004.000n {vdd} 12005.000n 0 12512.000n 0 12513.000n {vdd} 13004.000n {vdd} 13005.000n 0 13512.000n 0 13513.000n {vdd} 14004.000n {vdd} 14005.000n 0 14512.000n 0 14513.000n {vdd} 15004.000n {vdd} 15005.000n 0 15512.000n 0 15513.000n {vdd} 16004.000n {vdd} 16005.000n 0 16512.000n 0 16513.000n {vdd} 17004.000n {vdd} 17005.000n 0 17512.000n 0 17513.000n {vdd})
rdrive_boot boot_drive boot 100
vbias_en bias_en_drive 0 pwl(0 0 10.000n 0 11.000n {vdd})
rdrive_bias_en bias_en_drive bias_en 100

* forced decisions
vfhi_a fhi_a_drive 0 pwl(0 0)
rdrive_fhi_a fhi_a_drive fhi_a 100
vflo_a flo_a_drive 0 pwl(0 0)
rdrive_flo_a flo_a_drive flo_a 100
vfrc_a frc_a 0 {vdd}
vfhi_b fhi_b_drive 0 pwl(0 0)
rdrive_fhi_b fhi_b_drive fhi_b 100
vflo_b flo_b_drive 0 pwl(0 0)
rdrive_flo_b flo_b_drive flo_b 100
vfrc_b frc_b 0 {vdd}

.control
set num_threads=1
save v(out_a)
tran 5n 17500.000n
let failed = 0
let vin = vector(17)
let res = vector(17)
let r0 = 1e30
meas tran r0 find v(out_a) at=1499.000n
if r0 > 1e29
  let failed = failed + 1
end
let vin[0] = 0.6000
let res[0] = r0
let r1 = 1e30
meas tran r1 find v(out_a) at=2499.000n
if r1 > 1e29
  let failed = failed + 1
end
let vin[1] = 0.6250
let res[1] = r1
let r2 = 1e30
meas tran r2 find v(out_a) at=3499.000n
if r2 > 1e29
  let failed = failed + 1
end
let vin[2] = 0.6500
let res[2] = r2
let r3 = 1e30
meas tran r3 find v(out_a) at=4499.000n
if r3 > 1e29
  let failed = failed + 1
end
let vin[3] = 0.6750
let res[3] = r3
let r4 = 1e30
meas tran r4 find v(out_a) at=5499.000n
if r4 > 1e29
  let failed = failed + 1
end
let vin[4] = 0.7000
let res[4] = r4
let r5 = 1e30
meas tran r5 find v(out_a) at=6499.000n
if r5 > 1e29
  let failed = failed + 1
end
let vin[5] = 0.7250
let res[5] = r5
let r6 = 1e30
meas tran r6 find v(out_a) at=7499.000n
if r6 > 1e29
  let failed = failed + 1
end
let vin[6] = 0.7500
let res[6] = r6
let r7 = 1e30
meas tran r7 find v(out_a) at=8499.000n
if r7 > 1e29
  let failed = failed + 1
end
let vin[7] = 0.7750
let res[7] = r7
let r8 = 1e30
meas tran r8 find v(out_a) at=9499.000n
if r8 > 1e29
  let failed = failed + 1
end
let vin[8] = 0.8000
let res[8] = r8
let r9 = 1e30
meas tran r9 find v(out_a) at=10499.000n
if r9 > 1e29
  let failed = failed + 1
end
let vin[9] = 0.8250
let res[9] = r9
let r10 = 1e30
meas tran r10 find v(out_a) at=11499.000n
if r10 > 1e29
  let failed = failed + 1
end
let vin[10] = 0.8500
let res[10] = r10
let r11 = 1e30
meas tran r11 find v(out_a) at=12499.000n
if r11 > 1e29
  let failed = failed + 1
end
let vin[11] = 0.8750
let res[11] = r11
let r12 = 1e30
meas tran r12 find v(out_a) at=13499.000n
if r12 > 1e29
  let failed = failed + 1
end
let vin[12] = 0.9000
let res[12] = r12
let r13 = 1e30
meas tran r13 find v(out_a) at=14499.000n
if r13 > 1e29
  let failed = failed + 1
end
let vin[13] = 0.9250
let res[13] = r13
let r14 = 1e30
meas tran r14 find v(out_a) at=15499.000n
if r14 > 1e29
  let failed = failed + 1
end
let vin[14] = 0.9500
let res[14] = r14
let r15 = 1e30
meas tran r15 find v(out_a) at=16499.000n
if r15 > 1e29
  let failed = failed + 1
end
let vin[15] = 0.9750
let res[15] = r15
let r16 = 1e30
meas tran r16 find v(out_a) at=17499.000n
if r16 > 1e29
  let failed = failed + 1
end
let vin[16] = 1.0000
let res[16] = r16
let n = length(vin)
let mx = mean(vin)
let my = mean(res)
let slope = mean((vin - mx) * (res - my)) / mean((vin - mx) * (vin - mx))
let fit = my + slope * (vin - mx)
let inl = vecmax(abs(res - fit)) * 1000
let span = (res[n - 1] - res[0]) * 1000
if failed = 0
  echo inl_mv = $&inl
  echo residue_gain = $&slope
  echo residue_span_mv = $&span
else
  echo measurements failed: $&failed
end
print res - fit
rusage totaltime
.endc
.end
