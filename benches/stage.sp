* zcstage gain, stage a into b into c, three forced decisions each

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
xc in_c out_b out_c vcm vrefp vrefn sampe_c samp_c 0 vdd 0 samp_c
+ 0 0 0 0 0 vbp vbpc vbn vdd 0 zcstage

* sub-adc comparator inputs on each stage input: strongarm input pair in reset
.subckt cmpload in vdd
xm vdd in tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ct tail 0 5f
.ends
xla1 in_a vdd cmpload
xla2 in_a vdd cmpload
xlb1 in_b vdd cmpload
xlb2 in_b vdd cmpload
xlc1 in_c vdd cmpload
xlc2 in_c vdd cmpload

* input through 1 kohm and the bootstrapped switch
rvin vin_drive vin 1k
xboot vin in_a boot vdd 0 bootsw
vvin vin_drive 0 pwl(0.000n 0.4700 1100.000n 0.4700 1110.000n 0.6800 2100.000n 0.6800 2110.000n 0.7200 3100.000n 0.7200 3110.000n 0.8600 4100.000n 0.8600 4110.000n 1.0900 5100.000n 1.0900 5110.000n 0.9000)

* phase signals with the phasegen timing
vsampe_a sampe_a_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1001.000n {vdd} 1002.000n 0 1512.000n 0 1513.000n {vdd} 2001.000n {vdd} 2002.000n 0 2512.000n 0 2513.000n {vdd} 3001.000n {vdd} 3002.000n 0 3512.000n 0 3513.000n {vdd} 4001.000n {vdd} 4002.000n 0 4512.000n 0 4513.000n {vdd} 5001.000n {vdd} 5002.000n 0 5512.000n 0 5513.000n {vdd} 6001.000n {vdd} 6002.000n 0 6512.000n 0 6513.000n {vdd})
rdrive_sampe_a sampe_a_drive sampe_a 100
vsamp_a samp_a_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1004.000n {vdd} 1005.000n 0 1512.000n 0 1513.000n {vdd} 2004.000n {vdd} 2005.000n 0 2512.000n 0 2513.000n {vdd} 3004.000n {vdd} 3005.000n 0 3512.000n 0 3513.000n {vdd} 4004.000n {vdd} 4005.000n 0 4512.000n 0 4513.000n {vdd} 5004.000n {vdd} 5005.000n 0 5512.000n 0 5513.000n {vdd} 6004.000n {vdd} 6005.000n 0 6512.000n 0 6513.000n {vdd})
rdrive_samp_a samp_a_drive samp_a 100
vamp_a amp_a_drive 0 pwl(0 0 1008.000n 0 1009.000n {vdd} 1508.000n {vdd} 1509.000n 0 2008.000n 0 2009.000n {vdd} 2508.000n {vdd} 2509.000n 0 3008.000n 0 3009.000n {vdd} 3508.000n {vdd} 3509.000n 0 4008.000n 0 4009.000n {vdd} 4508.000n {vdd} 4509.000n 0 5008.000n 0 5009.000n {vdd} 5508.000n {vdd} 5509.000n 0 6008.000n 0 6009.000n {vdd} 6508.000n {vdd} 6509.000n 0)
rdrive_amp_a amp_a_drive amp_a 100
vpreset_a preset_a_drive 0 pwl(0 {vdd} 1024.000n {vdd} 1025.000n 0 1508.000n 0 1509.000n {vdd} 2024.000n {vdd} 2025.000n 0 2508.000n 0 2509.000n {vdd} 3024.000n {vdd} 3025.000n 0 3508.000n 0 3509.000n {vdd} 4024.000n {vdd} 4025.000n 0 4508.000n 0 4509.000n {vdd} 5024.000n {vdd} 5025.000n 0 5508.000n 0 5509.000n {vdd} 6024.000n {vdd} 6025.000n 0 6508.000n 0 6509.000n {vdd})
rdrive_preset_a preset_a_drive preset_a 100
vramp_a ramp_a_drive 0 pwl(0 0 1026.000n 0 1027.000n {vdd} 1501.000n {vdd} 1502.000n 0 2026.000n 0 2027.000n {vdd} 2501.000n {vdd} 2502.000n 0 3026.000n 0 3027.000n {vdd} 3501.000n {vdd} 3502.000n 0 4026.000n 0 4027.000n {vdd} 4501.000n {vdd} 4502.000n 0 5026.000n 0 5027.000n {vdd} 5501.000n {vdd} 5502.000n 0 6026.000n 0 6027.000n {vdd} 6501.000n {vdd} 6502.000n 0)
rdrive_ramp_a ramp_a_drive ramp_a 100
vloopen_a loopen_a_drive 0 pwl(0 0)
rdrive_loopen_a loopen_a_drive loopen_a 100
vsampe_b sampe_b_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1501.000n {vdd} 1502.000n 0 2012.000n 0 2013.000n {vdd} 2501.000n {vdd} 2502.000n 0 3012.000n 0 3013.000n {vdd} 3501.000n {vdd} 3502.000n 0 4012.000n 0 4013.000n {vdd} 4501.000n {vdd} 4502.000n 0 5012.000n 0 5013.000n {vdd} 5501.000n {vdd} 5502.000n 0 6012.000n 0 6013.000n {vdd} 6501.000n {vdd} 6502.000n 0 7012.000n 0 7013.000n {vdd})
rdrive_sampe_b sampe_b_drive sampe_b 100
vsamp_b samp_b_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1504.000n {vdd} 1505.000n 0 2012.000n 0 2013.000n {vdd} 2504.000n {vdd} 2505.000n 0 3012.000n 0 3013.000n {vdd} 3504.000n {vdd} 3505.000n 0 4012.000n 0 4013.000n {vdd} 4504.000n {vdd} 4505.000n 0 5012.000n 0 5013.000n {vdd} 5504.000n {vdd} 5505.000n 0 6012.000n 0 6013.000n {vdd} 6504.000n {vdd} 6505.000n 0 7012.000n 0 7013.000n {vdd})
rdrive_samp_b samp_b_drive samp_b 100
vamp_b amp_b_drive 0 pwl(0 0 1508.000n 0 1509.000n {vdd} 2008.000n {vdd} 2009.000n 0 2508.000n 0 2509.000n {vdd} 3008.000n {vdd} 3009.000n 0 3508.000n 0 3509.000n {vdd} 4008.000n {vdd} 4009.000n 0 4508.000n 0 4509.000n {vdd} 5008.000n {vdd} 5009.000n 0 5508.000n 0 5509.000n {vdd} 6008.000n {vdd} 6009.000n 0 6508.000n 0 6509.000n {vdd} 7008.000n {vdd} 7009.000n 0)
rdrive_amp_b amp_b_drive amp_b 100
vpreset_b preset_b_drive 0 pwl(0 {vdd} 1524.000n {vdd} 1525.000n 0 2008.000n 0 2009.000n {vdd} 2524.000n {vdd} 2525.000n 0 3008.000n 0 3009.000n {vdd} 3524.000n {vdd} 3525.000n 0 4008.000n 0 4009.000n {vdd} 4524.000n {vdd} 4525.000n 0 5008.000n 0 5009.000n {vdd} 5524.000n {vdd} 5525.000n 0 6008.000n 0 6009.000n {vdd} 6524.000n {vdd} 6525.000n 0 7008.000n 0 7009.000n {vdd})
rdrive_preset_b preset_b_drive preset_b 100
vramp_b ramp_b_drive 0 pwl(0 0 1526.000n 0 1527.000n {vdd} 2001.000n {vdd} 2002.000n 0 2526.000n 0 2527.000n {vdd} 3001.000n {vdd} 3002.000n 0 3526.000n 0 3527.000n {vdd} 4001.000n {vdd} 4002.000n 0 4526.000n 0 4527.000n {vdd} 5001.000n {vdd} 5002.000n 0 5526.000n 0 5527.000n {vdd} 6001.000n {vdd} 6002.000n 0 6526.000n 0 6527.000n {vdd} 7001.000n {vdd} 7002.000n 0)
rdrive_ramp_b ramp_b_drive ramp_b 100
vloopen_b loopen_b_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1504.000n {vdd} 1505.000n 0 2012.000n 0 2013.000n {vdd} 2504.000n {vdd} 2505.000n 0 3012.000n 0 3013.000n {vdd} 3504.000n {vdd} 3505.000n 0 4012.000n 0 4013.000n {vdd} 4504.000n {vdd} 4505.000n 0 5012.000n 0 5013.000n {vdd} 5504.000n {vdd} 5505.000n 0 6012.000n 0 6013.000n {vdd} 6504.000n {vdd} 6505.000n 0 7012.000n 0 7013.000n {vdd})
rdrive_loopen_b loopen_b_drive loopen_b 100
vsampe_c sampe_c_drive 0 pwl(0 0 12.000n 0 13.000n {vdd})
rdrive_sampe_c sampe_c_drive sampe_c 100
vsamp_c samp_c_drive 0 pwl(0 0 12.000n 0 13.000n {vdd})
rdrive_samp_c samp_c_drive samp_c 100
vboot boot_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1004.000n {vdd} 1005.000n 0 1512.000n 0 1513.000n {vdd} 2004.000n {vdd} 2005.000n 0 2512.000n 0 2513.000n {vdd} 3004.000n {vdd} 3005.000n 0 3512.000n 0 3513.000n {vdd} 4004.000n {vdd} 4005.000n 0 4512.000n 0 4513.000n {vdd} 5004.000n {vdd} 5005.000n 0 5512.000n 0 5513.000n {vdd} 6004.000n {vdd} 6005.000n 0 6512.000n 0 6513.000n {vdd})
rdrive_boot boot_drive boot 100
vbias_en bias_en_drive 0 pwl(0 0 10.000n 0 11.000n {vdd})
rdrive_bias_en bias_en_drive bias_en 100

* forced decisions
vfhi_a fhi_a_drive 0 pwl(0 0 5000.000n 0 5001.000n {vdd})
rdrive_fhi_a fhi_a_drive fhi_a 100
vflo_a flo_a_drive 0 pwl(0 0 1000.000n 0 1001.000n {vdd} 3000.000n {vdd} 3001.000n 0)
rdrive_flo_a flo_a_drive flo_a 100
vfrc_a frc_a 0 {vdd}
vfhi_b fhi_b_drive 0 pwl(0 0 2500.000n 0 2501.000n {vdd} 3500.000n {vdd} 3501.000n 0 4500.000n 0 4501.000n {vdd} 5500.000n {vdd} 5501.000n 0)
rdrive_fhi_b fhi_b_drive fhi_b 100
vflo_b flo_b_drive 0 pwl(0 0 1500.000n 0 1501.000n {vdd} 2500.000n {vdd} 2501.000n 0 6500.000n 0 6501.000n {vdd})
rdrive_flo_b flo_b_drive flo_b 100
vfrc_b frc_b 0 {vdd}

.control
set num_threads=1
save v(out_a) v(out_b) v(in_b) v(vcm) v(xa.x) v(xb.x)
tran 5n 7000.000n
let failed = 0
let vxa = v(vcm) - v(xa.x)
let vxb = v(vcm) - v(xb.x)
let oa0 = 1e30
meas tran oa0 find v(out_a) at=1499.000n
if oa0 > 1e29
  let failed = failed + 1
end
let ib0 = 1e30
meas tran ib0 find v(in_b) at=1499.000n
if ib0 > 1e29
  let failed = failed + 1
end
let ob0 = 1e30
meas tran ob0 find v(out_b) at=1999.000n
if ob0 > 1e29
  let failed = failed + 1
end
let xa0 = 1e30
meas tran xa0 find vxa at=1026.000n
if xa0 > 1e29
  let failed = failed + 1
end
let xb0 = 1e30
meas tran xb0 find vxb at=1526.000n
if xb0 > 1e29
  let failed = failed + 1
end
let oa1 = 1e30
meas tran oa1 find v(out_a) at=2499.000n
if oa1 > 1e29
  let failed = failed + 1
end
let ib1 = 1e30
meas tran ib1 find v(in_b) at=2499.000n
if ib1 > 1e29
  let failed = failed + 1
end
let ob1 = 1e30
meas tran ob1 find v(out_b) at=2999.000n
if ob1 > 1e29
  let failed = failed + 1
end
let xa1 = 1e30
meas tran xa1 find vxa at=2026.000n
if xa1 > 1e29
  let failed = failed + 1
end
let xb1 = 1e30
meas tran xb1 find vxb at=2526.000n
if xb1 > 1e29
  let failed = failed + 1
end
let oa2 = 1e30
meas tran oa2 find v(out_a) at=3499.000n
if oa2 > 1e29
  let failed = failed + 1
end
let ib2 = 1e30
meas tran ib2 find v(in_b) at=3499.000n
if ib2 > 1e29
  let failed = failed + 1
end
let ob2 = 1e30
meas tran ob2 find v(out_b) at=3999.000n
if ob2 > 1e29
  let failed = failed + 1
end
let xa2 = 1e30
meas tran xa2 find vxa at=3026.000n
if xa2 > 1e29
  let failed = failed + 1
end
let xb2 = 1e30
meas tran xb2 find vxb at=3526.000n
if xb2 > 1e29
  let failed = failed + 1
end
let oa3 = 1e30
meas tran oa3 find v(out_a) at=4499.000n
if oa3 > 1e29
  let failed = failed + 1
end
let ib3 = 1e30
meas tran ib3 find v(in_b) at=4499.000n
if ib3 > 1e29
  let failed = failed + 1
end
let ob3 = 1e30
meas tran ob3 find v(out_b) at=4999.000n
if ob3 > 1e29
  let failed = failed + 1
end
let xa3 = 1e30
meas tran xa3 find vxa at=4026.000n
if xa3 > 1e29
  let failed = failed + 1
end
let xb3 = 1e30
meas tran xb3 find vxb at=4526.000n
if xb3 > 1e29
  let failed = failed + 1
end
let oa4 = 1e30
meas tran oa4 find v(out_a) at=5499.000n
if oa4 > 1e29
  let failed = failed + 1
end
let ib4 = 1e30
meas tran ib4 find v(in_b) at=5499.000n
if ib4 > 1e29
  let failed = failed + 1
end
let ob4 = 1e30
meas tran ob4 find v(out_b) at=5999.000n
if ob4 > 1e29
  let failed = failed + 1
end
let xa4 = 1e30
meas tran xa4 find vxa at=5026.000n
if xa4 > 1e29
  let failed = failed + 1
end
let xb4 = 1e30
meas tran xb4 find vxb at=5526.000n
if xb4 > 1e29
  let failed = failed + 1
end
let oa5 = 1e30
meas tran oa5 find v(out_a) at=6499.000n
if oa5 > 1e29
  let failed = failed + 1
end
let ib5 = 1e30
meas tran ib5 find v(in_b) at=6499.000n
if ib5 > 1e29
  let failed = failed + 1
end
let ob5 = 1e30
meas tran ob5 find v(out_b) at=6999.000n
if ob5 > 1e29
  let failed = failed + 1
end
let xa5 = 1e30
meas tran xa5 find vxa at=6026.000n
if xa5 > 1e29
  let failed = failed + 1
end
let xb5 = 1e30
meas tran xb5 find vxb at=6526.000n
if xb5 > 1e29
  let failed = failed + 1
end
let worst = 0
let g0 = (oa1 - oa0) / (0.68 - 0.47)
echo gain_am1 = $&g0
let e0 = abs(g0 / 2 - 1) * 100
if e0 > worst
  let worst = e0
end
let g1 = (oa3 - oa2) / (0.86 - 0.72)
echo gain_ap0 = $&g1
let e1 = abs(g1 / 2 - 1) * 100
if e1 > worst
  let worst = e1
end
let g2 = (oa5 - oa4) / (0.9 - 1.09)
echo gain_ap1 = $&g2
let e2 = abs(g2 / 2 - 1) * 100
if e2 > worst
  let worst = e2
end
let g3 = (ob5 - ob0) / (ib5 - ib0)
echo gain_bm1 = $&g3
let e3 = abs(g3 / 2 - 1) * 100
if e3 > worst
  let worst = e3
end
let g4 = (ob4 - ob2) / (ib4 - ib2)
echo gain_bp0 = $&g4
let e4 = abs(g4 / 2 - 1) * 100
if e4 > worst
  let worst = e4
end
let g5 = (ob3 - ob1) / (ib3 - ib1)
echo gain_bp1 = $&g5
let e5 = abs(g5 / 2 - 1) * 100
if e5 > worst
  let worst = e5
end
let vxmin = 1e30
if xa0 < vxmin
  let vxmin = xa0
end
if xb0 < vxmin
  let vxmin = xb0
end
if xa1 < vxmin
  let vxmin = xa1
end
if xb1 < vxmin
  let vxmin = xb1
end
if xa2 < vxmin
  let vxmin = xa2
end
if xb2 < vxmin
  let vxmin = xb2
end
if xa3 < vxmin
  let vxmin = xa3
end
if xb3 < vxmin
  let vxmin = xb3
end
if xa4 < vxmin
  let vxmin = xa4
end
if xb4 < vxmin
  let vxmin = xb4
end
if xa5 < vxmin
  let vxmin = xa5
end
if xb5 < vxmin
  let vxmin = xb5
end
let vxmin_mv = vxmin * 1000
if failed = 0
  echo gain_error_pct = $&worst
  echo vx_start_mv = $&vxmin_mv
else
  echo measurements failed: $&failed
end
rusage totaltime
.endc
.end
