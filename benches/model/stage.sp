* zcstage points for the model, one idle cycle before the wake

.include ../../spice/unazca_core.spice

* the residue must be resolved to about 10 uV, and at reltol 1e-4 the detector fired
* before the summing node reached VCM
.options reltol=1e-5

* the residue forms on ramps of 500 ns, where a long step once let a detector fire early
.param step_max = 2.5n
.csparam step_limit = {step_max}

vvdd vdd 0 {vdd}

* references through 100 ohm, 100 pF at the pin
vrefp refp_drive 0 1.3
rrefp refp_drive refp 100
crefp refp 0 100p
vcm cm_drive 0 0.8
rcm cm_drive cm 100
ccm cm 0 100p
vrefn refn_drive 0 0.3
rrefn refn_drive refn 100
crefn refn 0 100p

* bias current drawn from a pfet diode on chip
ibias ibias 0 1u
ribias ibias 0 10meg
cibias ibias 0 1p

* clock with 1 ns edges through 50 ohm
vclk clk_drive 0 pulse(0 {vdd} 500.000n 1n 1n 499n 1u)
rclk clk_drive clk 50

* idle test pin, test mode and swap off
vvtest vtest_drive 0 0.8
rvtest vtest_drive vtest 1k
vtest test_drive 0 0
rtest test_drive test 50
vswap swap_drive 0 0
rswap swap_drive swap 50

xcore vin refp cm refn ibias clk vtest bias_en runa runb track frc fhi flo test swap
+ hia loa hib lob vdd 0 unazca_core

* the step limit bounds the error on the ramps, and the six gains moved by at most
* 0.015% between trtol 7 and 20 with bypass, which takes a fifth fewer time points
.options trtol=20

* controller outputs through 50 ohm
vruna runa_drive 0 pwl(0 {vdd} 1001.000n {vdd} 1002.000n 0 3001.000n 0 3002.000n {vdd} 4001.000n {vdd} 4002.000n 0 5001.000n 0 5002.000n {vdd} 6001.000n {vdd} 6002.000n 0 7001.000n 0 7002.000n {vdd} 8001.000n {vdd} 8002.000n 0 9001.000n 0 9002.000n {vdd} 10001.000n {vdd} 10002.000n 0 11001.000n 0 11002.000n {vdd} 12001.000n {vdd} 12002.000n 0 13001.000n 0 13002.000n {vdd} 14001.000n {vdd} 14002.000n 0)
rruna runa_drive runa 50
vrunb runb_drive 0 pwl(0 {vdd} 1501.000n {vdd} 1502.000n 0 3501.000n 0 3502.000n {vdd} 4501.000n {vdd} 4502.000n 0 5501.000n 0 5502.000n {vdd} 6501.000n {vdd} 6502.000n 0 7501.000n 0 7502.000n {vdd} 8501.000n {vdd} 8502.000n 0 9501.000n 0 9502.000n {vdd} 10501.000n {vdd} 10502.000n 0 11501.000n 0 11502.000n {vdd} 12501.000n {vdd} 12502.000n 0 13501.000n 0 13502.000n {vdd} 14501.000n {vdd} 14502.000n 0)
rrunb runb_drive runb 50
vtrack track_drive 0 pwl(0 0 1001.000n 0 1002.000n {vdd} 4001.000n {vdd} 4002.000n 0 5001.000n 0 5002.000n {vdd} 6001.000n {vdd} 6002.000n 0 7001.000n 0 7002.000n {vdd} 8001.000n {vdd} 8002.000n 0 9001.000n 0 9002.000n {vdd} 10001.000n {vdd} 10002.000n 0 11001.000n 0 11002.000n {vdd} 12001.000n {vdd} 12002.000n 0 13001.000n 0 13002.000n {vdd} 14001.000n {vdd} 14002.000n 0 15001.000n 0 15002.000n {vdd})
rtrack track_drive track 50
vbias_en bias_en_drive 0 pwl(0 {vdd} 1501.000n {vdd} 1502.000n 0 2501.000n 0 2502.000n {vdd})
rbias_en bias_en_drive bias_en 50
vfrc frc_drive 0 pwl(0 {vdd})
rfrc frc_drive frc 50
vfhi fhi_drive 0 pwl(0 0 5001.000n 0 5002.000n {vdd} 6001.000n {vdd} 6002.000n 0 11001.000n 0 11002.000n {vdd} 12001.000n {vdd} 12002.000n 0)
rfhi fhi_drive fhi 50
vflo flo_drive 0 pwl(0 0 7001.000n 0 7002.000n {vdd} 8001.000n {vdd} 8002.000n 0 13001.000n 0 13002.000n {vdd} 14001.000n {vdd} 14002.000n 0)
rflo flo_drive flo 50

* input through 1 kohm
vvin vin_drive 0 pwl(0 0.7350 4600.000n 0.7350 4610.000n 1.1650 6600.000n 1.1650 6610.000n 0.3950 8600.000n 0.3950 8610.000n 0.9650 10600.000n 0.9650 10610.000n 0.8450 12600.000n 0.8450 12610.000n 0.5150)
rvin vin_drive vin 1k

.control
set num_threads=1
save v(vdd) v(cm) v(hib) v(lob) v(xcore.ina) v(xcore.outa) v(xcore.inb) v(xcore.outb) v(xcore.xa.x) v(xcore.xb.x) v(xcore.ramp_a) v(xcore.ramp_b)
echo step limit $&step_limit
tran 1n 14500.000n 0 $&step_limit
let failed = 0
let half = v(vdd)[0] / 2
let vxa = v(cm) - v(xcore.xa.x)
let vxb = v(cm) - v(xcore.xb.x)
let ia0 = 1e30
meas tran ia0 find v(xcore.ina) at=3499.000n
if ia0 gt 1e29
  let failed = failed + 1
end
let oa0 = 1e30
meas tran oa0 find v(xcore.outa) at=3999.000n
if oa0 gt 1e29
  let failed = failed + 1
end
let ib0 = 1e30
meas tran ib0 find v(xcore.inb) at=3999.000n
if ib0 gt 1e29
  let failed = failed + 1
end
let ob0 = 1e30
meas tran ob0 find v(xcore.outb) at=4499.000n
if ob0 gt 1e29
  let failed = failed + 1
end
let hb0 = 1e30
meas tran hb0 find v(hib) at=4499.000n
if hb0 gt 1e29
  let failed = failed + 1
end
let lb0 = 1e30
meas tran lb0 find v(lob) at=4499.000n
if lb0 gt 1e29
  let failed = failed + 1
end
let ra0 = 1e30
meas tran ra0 when v(xcore.ramp_a)=$&half rise=1 from=3500.000n to=4000.000n
if ra0 gt 1e29
  let failed = failed + 1
end
let rb0 = 1e30
meas tran rb0 when v(xcore.ramp_b)=$&half rise=1 from=4000.000n to=4500.000n
if rb0 gt 1e29
  let failed = failed + 1
end
let xa0 = 1e30
meas tran xa0 find vxa at=$&ra0
if xa0 gt 1e29
  let failed = failed + 1
end
let xb0 = 1e30
meas tran xb0 find vxb at=$&rb0
if xb0 gt 1e29
  let failed = failed + 1
end
let ia1 = 1e30
meas tran ia1 find v(xcore.ina) at=5499.000n
if ia1 gt 1e29
  let failed = failed + 1
end
let oa1 = 1e30
meas tran oa1 find v(xcore.outa) at=5999.000n
if oa1 gt 1e29
  let failed = failed + 1
end
let ib1 = 1e30
meas tran ib1 find v(xcore.inb) at=5999.000n
if ib1 gt 1e29
  let failed = failed + 1
end
let ob1 = 1e30
meas tran ob1 find v(xcore.outb) at=6499.000n
if ob1 gt 1e29
  let failed = failed + 1
end
let hb1 = 1e30
meas tran hb1 find v(hib) at=6499.000n
if hb1 gt 1e29
  let failed = failed + 1
end
let lb1 = 1e30
meas tran lb1 find v(lob) at=6499.000n
if lb1 gt 1e29
  let failed = failed + 1
end
let ra1 = 1e30
meas tran ra1 when v(xcore.ramp_a)=$&half rise=1 from=5500.000n to=6000.000n
if ra1 gt 1e29
  let failed = failed + 1
end
let rb1 = 1e30
meas tran rb1 when v(xcore.ramp_b)=$&half rise=1 from=6000.000n to=6500.000n
if rb1 gt 1e29
  let failed = failed + 1
end
let xa1 = 1e30
meas tran xa1 find vxa at=$&ra1
if xa1 gt 1e29
  let failed = failed + 1
end
let xb1 = 1e30
meas tran xb1 find vxb at=$&rb1
if xb1 gt 1e29
  let failed = failed + 1
end
let ia2 = 1e30
meas tran ia2 find v(xcore.ina) at=7499.000n
if ia2 gt 1e29
  let failed = failed + 1
end
let oa2 = 1e30
meas tran oa2 find v(xcore.outa) at=7999.000n
if oa2 gt 1e29
  let failed = failed + 1
end
let ib2 = 1e30
meas tran ib2 find v(xcore.inb) at=7999.000n
if ib2 gt 1e29
  let failed = failed + 1
end
let ob2 = 1e30
meas tran ob2 find v(xcore.outb) at=8499.000n
if ob2 gt 1e29
  let failed = failed + 1
end
let hb2 = 1e30
meas tran hb2 find v(hib) at=8499.000n
if hb2 gt 1e29
  let failed = failed + 1
end
let lb2 = 1e30
meas tran lb2 find v(lob) at=8499.000n
if lb2 gt 1e29
  let failed = failed + 1
end
let ra2 = 1e30
meas tran ra2 when v(xcore.ramp_a)=$&half rise=1 from=7500.000n to=8000.000n
if ra2 gt 1e29
  let failed = failed + 1
end
let rb2 = 1e30
meas tran rb2 when v(xcore.ramp_b)=$&half rise=1 from=8000.000n to=8500.000n
if rb2 gt 1e29
  let failed = failed + 1
end
let xa2 = 1e30
meas tran xa2 find vxa at=$&ra2
if xa2 gt 1e29
  let failed = failed + 1
end
let xb2 = 1e30
meas tran xb2 find vxb at=$&rb2
if xb2 gt 1e29
  let failed = failed + 1
end
let ia3 = 1e30
meas tran ia3 find v(xcore.ina) at=9499.000n
if ia3 gt 1e29
  let failed = failed + 1
end
let oa3 = 1e30
meas tran oa3 find v(xcore.outa) at=9999.000n
if oa3 gt 1e29
  let failed = failed + 1
end
let ib3 = 1e30
meas tran ib3 find v(xcore.inb) at=9999.000n
if ib3 gt 1e29
  let failed = failed + 1
end
let ob3 = 1e30
meas tran ob3 find v(xcore.outb) at=10499.000n
if ob3 gt 1e29
  let failed = failed + 1
end
let hb3 = 1e30
meas tran hb3 find v(hib) at=10499.000n
if hb3 gt 1e29
  let failed = failed + 1
end
let lb3 = 1e30
meas tran lb3 find v(lob) at=10499.000n
if lb3 gt 1e29
  let failed = failed + 1
end
let ra3 = 1e30
meas tran ra3 when v(xcore.ramp_a)=$&half rise=1 from=9500.000n to=10000.000n
if ra3 gt 1e29
  let failed = failed + 1
end
let rb3 = 1e30
meas tran rb3 when v(xcore.ramp_b)=$&half rise=1 from=10000.000n to=10500.000n
if rb3 gt 1e29
  let failed = failed + 1
end
let xa3 = 1e30
meas tran xa3 find vxa at=$&ra3
if xa3 gt 1e29
  let failed = failed + 1
end
let xb3 = 1e30
meas tran xb3 find vxb at=$&rb3
if xb3 gt 1e29
  let failed = failed + 1
end
let ia4 = 1e30
meas tran ia4 find v(xcore.ina) at=11499.000n
if ia4 gt 1e29
  let failed = failed + 1
end
let oa4 = 1e30
meas tran oa4 find v(xcore.outa) at=11999.000n
if oa4 gt 1e29
  let failed = failed + 1
end
let ib4 = 1e30
meas tran ib4 find v(xcore.inb) at=11999.000n
if ib4 gt 1e29
  let failed = failed + 1
end
let ob4 = 1e30
meas tran ob4 find v(xcore.outb) at=12499.000n
if ob4 gt 1e29
  let failed = failed + 1
end
let hb4 = 1e30
meas tran hb4 find v(hib) at=12499.000n
if hb4 gt 1e29
  let failed = failed + 1
end
let lb4 = 1e30
meas tran lb4 find v(lob) at=12499.000n
if lb4 gt 1e29
  let failed = failed + 1
end
let ra4 = 1e30
meas tran ra4 when v(xcore.ramp_a)=$&half rise=1 from=11500.000n to=12000.000n
if ra4 gt 1e29
  let failed = failed + 1
end
let rb4 = 1e30
meas tran rb4 when v(xcore.ramp_b)=$&half rise=1 from=12000.000n to=12500.000n
if rb4 gt 1e29
  let failed = failed + 1
end
let xa4 = 1e30
meas tran xa4 find vxa at=$&ra4
if xa4 gt 1e29
  let failed = failed + 1
end
let xb4 = 1e30
meas tran xb4 find vxb at=$&rb4
if xb4 gt 1e29
  let failed = failed + 1
end
let ia5 = 1e30
meas tran ia5 find v(xcore.ina) at=13499.000n
if ia5 gt 1e29
  let failed = failed + 1
end
let oa5 = 1e30
meas tran oa5 find v(xcore.outa) at=13999.000n
if oa5 gt 1e29
  let failed = failed + 1
end
let ib5 = 1e30
meas tran ib5 find v(xcore.inb) at=13999.000n
if ib5 gt 1e29
  let failed = failed + 1
end
let ob5 = 1e30
meas tran ob5 find v(xcore.outb) at=14499.000n
if ob5 gt 1e29
  let failed = failed + 1
end
let hb5 = 1e30
meas tran hb5 find v(hib) at=14499.000n
if hb5 gt 1e29
  let failed = failed + 1
end
let lb5 = 1e30
meas tran lb5 find v(lob) at=14499.000n
if lb5 gt 1e29
  let failed = failed + 1
end
let ra5 = 1e30
meas tran ra5 when v(xcore.ramp_a)=$&half rise=1 from=13500.000n to=14000.000n
if ra5 gt 1e29
  let failed = failed + 1
end
let rb5 = 1e30
meas tran rb5 when v(xcore.ramp_b)=$&half rise=1 from=14000.000n to=14500.000n
if rb5 gt 1e29
  let failed = failed + 1
end
let xa5 = 1e30
meas tran xa5 find vxa at=$&ra5
if xa5 gt 1e29
  let failed = failed + 1
end
let xb5 = 1e30
meas tran xb5 find vxb at=$&rb5
if xb5 gt 1e29
  let failed = failed + 1
end
let db0 = (hb0 gt half) - (lb0 gt half) * (hb0 lt half)
let db1 = (hb1 gt half) - (lb1 gt half) * (hb1 lt half)
let db2 = (hb2 gt half) - (lb2 gt half) * (hb2 lt half)
let db3 = (hb3 gt half) - (lb3 gt half) * (hb3 lt half)
let db4 = (hb4 gt half) - (lb4 gt half) * (hb4 lt half)
let db5 = (hb5 gt half) - (lb5 gt half) * (hb5 lt half)
if failed = 0
  echo point a 0 0 $&ia0 $&oa0
  echo point b 0 $&db0 $&ib0 $&ob0
  echo point a 1 1 $&ia1 $&oa1
  echo point b 1 $&db1 $&ib1 $&ob1
  echo point a 2 -1 $&ia2 $&oa2
  echo point b 2 $&db2 $&ib2 $&ob2
  echo point a 3 0 $&ia3 $&oa3
  echo point b 3 $&db3 $&ib3 $&ob3
  echo point a 4 1 $&ia4 $&oa4
  echo point b 4 $&db4 $&ib4 $&ob4
  echo point a 5 -1 $&ia5 $&oa5
  echo point b 5 $&db5 $&ib5 $&ob5
end
if failed gt 0
  echo measurements failed: $&failed
end
rusage time
.endc
.end
