* zcstage residue linearity, stage a at d = 0 loaded by stage b sampling

.include ../spice/unazca_core.spice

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

* controller outputs through 50 ohm
vruna runa_drive 0 pwl(0 {vdd} 1001.000n {vdd} 1002.000n 0 16001.000n 0 16002.000n {vdd} 33001.000n {vdd} 33002.000n 0)
rruna runa_drive runa 50
vrunb runb_drive 0 pwl(0 {vdd} 1501.000n {vdd} 1502.000n 0)
rrunb runb_drive runb 50
vtrack track_drive 0 pwl(0 0 1001.000n 0 1002.000n {vdd})
rtrack track_drive track 50
vbias_en bias_en_drive 0 pwl(0 {vdd} 1501.000n {vdd} 1502.000n 0 15501.000n 0 15502.000n {vdd})
rbias_en bias_en_drive bias_en 50
vfrc frc_drive 0 pwl(0 {vdd})
rfrc frc_drive frc 50
vfhi fhi_drive 0 pwl(0 0)
rfhi fhi_drive fhi 50
vflo flo_drive 0 pwl(0 0)
rflo flo_drive flo 50

* input through 1 kohm
vvin vin_drive 0 pwl(0 0.6000 16600.000n 0.6000 16610.000n 0.6250 17600.000n 0.6250 17610.000n 0.6500 18600.000n 0.6500 18610.000n 0.6750 19600.000n 0.6750 19610.000n 0.7000 20600.000n 0.7000 20610.000n 0.7250 21600.000n 0.7250 21610.000n 0.7500 22600.000n 0.7500 22610.000n 0.7750 23600.000n 0.7750 23610.000n 0.8000 24600.000n 0.8000 24610.000n 0.8250 25600.000n 0.8250 25610.000n 0.8500 26600.000n 0.8500 26610.000n 0.8750 27600.000n 0.8750 27610.000n 0.9000 28600.000n 0.9000 28610.000n 0.9250 29600.000n 0.9250 29610.000n 0.9500 30600.000n 0.9500 30610.000n 0.9750 31600.000n 0.9750 31610.000n 1.0000)
rvin vin_drive vin 1k

.control
set num_threads=1
save v(vdd) v(xcore.ina) v(xcore.outa)
echo step limit $&step_limit
tran 1n 33000.000n 0 $&step_limit
let failed = 0
let half = v(vdd)[0] / 2
let vin = vector(17)
let res = vector(17)
let i0 = 1e30
meas tran i0 find v(xcore.ina) at=16499.000n
if i0 gt 1e29
  let failed = failed + 1
end
let r0 = 1e30
meas tran r0 find v(xcore.outa) at=16999.000n
if r0 gt 1e29
  let failed = failed + 1
end
let vin[0] = i0
let res[0] = r0
let i1 = 1e30
meas tran i1 find v(xcore.ina) at=17499.000n
if i1 gt 1e29
  let failed = failed + 1
end
let r1 = 1e30
meas tran r1 find v(xcore.outa) at=17999.000n
if r1 gt 1e29
  let failed = failed + 1
end
let vin[1] = i1
let res[1] = r1
let i2 = 1e30
meas tran i2 find v(xcore.ina) at=18499.000n
if i2 gt 1e29
  let failed = failed + 1
end
let r2 = 1e30
meas tran r2 find v(xcore.outa) at=18999.000n
if r2 gt 1e29
  let failed = failed + 1
end
let vin[2] = i2
let res[2] = r2
let i3 = 1e30
meas tran i3 find v(xcore.ina) at=19499.000n
if i3 gt 1e29
  let failed = failed + 1
end
let r3 = 1e30
meas tran r3 find v(xcore.outa) at=19999.000n
if r3 gt 1e29
  let failed = failed + 1
end
let vin[3] = i3
let res[3] = r3
let i4 = 1e30
meas tran i4 find v(xcore.ina) at=20499.000n
if i4 gt 1e29
  let failed = failed + 1
end
let r4 = 1e30
meas tran r4 find v(xcore.outa) at=20999.000n
if r4 gt 1e29
  let failed = failed + 1
end
let vin[4] = i4
let res[4] = r4
let i5 = 1e30
meas tran i5 find v(xcore.ina) at=21499.000n
if i5 gt 1e29
  let failed = failed + 1
end
let r5 = 1e30
meas tran r5 find v(xcore.outa) at=21999.000n
if r5 gt 1e29
  let failed = failed + 1
end
let vin[5] = i5
let res[5] = r5
let i6 = 1e30
meas tran i6 find v(xcore.ina) at=22499.000n
if i6 gt 1e29
  let failed = failed + 1
end
let r6 = 1e30
meas tran r6 find v(xcore.outa) at=22999.000n
if r6 gt 1e29
  let failed = failed + 1
end
let vin[6] = i6
let res[6] = r6
let i7 = 1e30
meas tran i7 find v(xcore.ina) at=23499.000n
if i7 gt 1e29
  let failed = failed + 1
end
let r7 = 1e30
meas tran r7 find v(xcore.outa) at=23999.000n
if r7 gt 1e29
  let failed = failed + 1
end
let vin[7] = i7
let res[7] = r7
let i8 = 1e30
meas tran i8 find v(xcore.ina) at=24499.000n
if i8 gt 1e29
  let failed = failed + 1
end
let r8 = 1e30
meas tran r8 find v(xcore.outa) at=24999.000n
if r8 gt 1e29
  let failed = failed + 1
end
let vin[8] = i8
let res[8] = r8
let i9 = 1e30
meas tran i9 find v(xcore.ina) at=25499.000n
if i9 gt 1e29
  let failed = failed + 1
end
let r9 = 1e30
meas tran r9 find v(xcore.outa) at=25999.000n
if r9 gt 1e29
  let failed = failed + 1
end
let vin[9] = i9
let res[9] = r9
let i10 = 1e30
meas tran i10 find v(xcore.ina) at=26499.000n
if i10 gt 1e29
  let failed = failed + 1
end
let r10 = 1e30
meas tran r10 find v(xcore.outa) at=26999.000n
if r10 gt 1e29
  let failed = failed + 1
end
let vin[10] = i10
let res[10] = r10
let i11 = 1e30
meas tran i11 find v(xcore.ina) at=27499.000n
if i11 gt 1e29
  let failed = failed + 1
end
let r11 = 1e30
meas tran r11 find v(xcore.outa) at=27999.000n
if r11 gt 1e29
  let failed = failed + 1
end
let vin[11] = i11
let res[11] = r11
let i12 = 1e30
meas tran i12 find v(xcore.ina) at=28499.000n
if i12 gt 1e29
  let failed = failed + 1
end
let r12 = 1e30
meas tran r12 find v(xcore.outa) at=28999.000n
if r12 gt 1e29
  let failed = failed + 1
end
let vin[12] = i12
let res[12] = r12
let i13 = 1e30
meas tran i13 find v(xcore.ina) at=29499.000n
if i13 gt 1e29
  let failed = failed + 1
end
let r13 = 1e30
meas tran r13 find v(xcore.outa) at=29999.000n
if r13 gt 1e29
  let failed = failed + 1
end
let vin[13] = i13
let res[13] = r13
let i14 = 1e30
meas tran i14 find v(xcore.ina) at=30499.000n
if i14 gt 1e29
  let failed = failed + 1
end
let r14 = 1e30
meas tran r14 find v(xcore.outa) at=30999.000n
if r14 gt 1e29
  let failed = failed + 1
end
let vin[14] = i14
let res[14] = r14
let i15 = 1e30
meas tran i15 find v(xcore.ina) at=31499.000n
if i15 gt 1e29
  let failed = failed + 1
end
let r15 = 1e30
meas tran r15 find v(xcore.outa) at=31999.000n
if r15 gt 1e29
  let failed = failed + 1
end
let vin[15] = i15
let res[15] = r15
let i16 = 1e30
meas tran i16 find v(xcore.ina) at=32499.000n
if i16 gt 1e29
  let failed = failed + 1
end
let r16 = 1e30
meas tran r16 find v(xcore.outa) at=32999.000n
if r16 gt 1e29
  let failed = failed + 1
end
let vin[16] = i16
let res[16] = r16
let n = length(vin)
let mx = mean(vin)
let my = mean(res)
let slope = mean((vin - mx) * (res - my)) / mean((vin - mx) * (vin - mx))
let fit = my + slope * (vin - mx)
let inl = vecmax(abs(res - fit)) * 1000
let span = (res[n - 1] - res[0]) * 1000
print res - fit
if failed = 0
  echo inl_mv = $&inl
  echo residue_gain = $&slope
  echo residue_span_mv = $&span
else
  echo measurements failed: $&failed
end
rusage time
.endc
.end
