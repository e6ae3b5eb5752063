* zcstage gain, stages a and b in the core, three decisions each

.include ../spice/unazca_core.spice

* the residue must be resolved to about 10 uV, and at reltol 1e-4 the detector fired
* before the summing node reached VCM
.options reltol=1e-5

* the six gains moved by at most 0.015% between trtol 7 and 20 with bypass, and trtol 20
* takes a fifth fewer time points
.options trtol=20

* the step limit holds only while a stage amplifies (see the control section)
.param step_max = 2.5n
.csparam step_limit = {step_max}
.csparam supply = {vdd}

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

* clock with 1 ns edges through 50 ohm, cycle n rises at n + 0.5 us
vclk clk_drive 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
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

* controller outputs through 50 ohm, 1 ns after their clock edges
* cycle 0 ends a frame with both stages amplifying, cycles 1 to 14 are idle with the bias off,
* cycle 15 wakes the bias, and cycles 16, 18 ... 26 each take one pair of measurements
* (stage a amplifies while the clock is high, stage b while it is low, and in the next cycle
* stage a tracks the next input)
vruna runa_drive runa_pairs pwl(0 {vdd} 1001n {vdd} 1002n 0)
vruna_pairs runa_pairs 0 pulse(0 {vdd} 16001n 1n 1n 999n 2u 6)
rruna runa_drive runa 50
vrunb runb_drive runb_pairs pwl(0 {vdd} 1501n {vdd} 1502n 0)
vrunb_pairs runb_pairs 0 pulse(0 {vdd} 16501n 1n 1n 999n 2u 6)
rrunb runb_drive runb 50

* stage a samples stage b while b amplifies, as in a conversion
vtrack track_drive track_pairs pwl(0 0 1001n 0 1002n {vdd})
vtrack_pairs track_pairs 0 pulse(0 {-vdd} 17001n 1n 1n 999n 2u 6)
rtrack track_drive track 50

vbias_en bias_en_drive 0 pwl(0 {vdd} 1501n {vdd} 1502n 0 15501n 0 15502n {vdd})
rbias_en bias_en_drive bias_en 50

* stage a's forced decisions 0, +1, -1, 0, +1, -1
vfrc frc_drive 0 {vdd}
rfrc frc_drive frc 50
vfhi fhi_drive 0 pulse(0 {vdd} 18001n 1n 1n 999n 6u 2)
rfhi fhi_drive fhi 50
vflo flo_drive 0 pulse(0 {vdd} 20001n 1n 1n 999n 6u 2)
rflo flo_drive flo 50

* input through 1 kohm, moved while stage a holds
* stage b's inputs lie at least 50 mV inside the bands of its own decisions 0, +1, -1, +1, -1, 0,
* and 150 mV above THI, where the strobe kick on CMPIN raises the threshold
vvin vin_drive 0 pwl(0 0.735 17600n 0.735 17610n 1.165 19600n 1.165 19610n 0.425
+ 21600n 0.425 21610n 0.965 23600n 0.965 23610n 0.875 25600n 0.875 25610n 0.545)
rvin vin_drive vin 1k

.control
set num_threads=1
save v(vdd) v(cm) v(hib) v(lob) v(xcore.xa.fire) v(xcore.xb.fire) v(xcore.ina) v(xcore.outa) v(xcore.inb) v(xcore.outb) v(xcore.xa.x) v(xcore.xb.x) v(xcore.ramp_a) v(xcore.ramp_b)

* the step limit holds from 5 ns before each clock edge that starts an amplify phase until 20 ns
* after its detector has fired, or 470 ns into the phase for a detector that has not, and elsewhere
* the truncation error alone sets the step, since no detector is armed. The transient pauses at
* each of these points and resumes with the nostepsizelimit flag changed, which every resume reads
* again (without the flag the limit is the tran step). The timed pauses fall 0.37 ns off the grid
* of source corners, because limited steps that met a corner exactly stepped over its edge.
* delete all also clears the save list, but the running plot keeps its vectors.
echo step limit $&step_limit
let half = supply / 2
compose edges values 0.5 1 16.5 17 18.5 19 20.5 21 22.5 23 24.5 25 26.5 27
let from = edges[0] * 1e-6 - 4.63e-9
set nostepsizelimit
stop when time > $&from
tran $&step_limit 27500n
let k = 0
while k < 14
  let bound = edges[k] * 1e-6 + 470.37e-9
  delete all
  unset nostepsizelimit
  if k = 2 * floor(k / 2)
    stop when v(xcore.xa.fire) > $&half
  else
    stop when v(xcore.xb.fire) > $&half
  end
  stop when time > $&bound
  resume
  let to = time[length(time) - 1] + 20e-9
  delete all
  stop when time > $&to
  resume
  delete all
  set nostepsizelimit
  if k < 13
    let from = edges[k + 1] * 1e-6 - 4.63e-9
    stop when time > $&from
  end
  resume
  let k = k + 1
end
delete all
let points = length(time)
echo time points: $&points

* measurements of each pair
let half = v(vdd)[0] / 2
let vxa = v(cm) - v(xcore.xa.x)
let vxb = v(cm) - v(xcore.xb.x)
let in_a = vector(6)
let out_a = vector(6)
let in_b = vector(6)
let out_b = vector(6)
let hi_b = vector(6)
let lo_b = vector(6)
let start_a = vector(6)
let start_b = vector(6)
let k = 0
while k < 6
  let up = (16.5 + 2 * k) * 1e-6
  let down = up + 500e-9
  let next = up + 1e-6
  let before_up = up - 1e-9
  let before_down = down - 1e-9
  let before_next = next - 1e-9
  let found = 1e30
  meas tran found find v(xcore.ina) at=$&before_up
  let in_a[k] = found
  let found = 1e30
  meas tran found find v(xcore.outa) at=$&before_down
  let out_a[k] = found
  let found = 1e30
  meas tran found find v(xcore.inb) at=$&before_down
  let in_b[k] = found
  let found = 1e30
  meas tran found find v(xcore.outb) at=$&before_next
  let out_b[k] = found
  let found = 1e30
  meas tran found find v(hib) at=$&before_next
  let hi_b[k] = found
  let found = 1e30
  meas tran found find v(lob) at=$&before_next
  let lo_b[k] = found

  * a ramp that never starts must not be matched to the next phase's ramp
  let ramp = 1e30
  meas tran ramp when v(xcore.ramp_a)=$&half rise=1 from=$&up to=$&down
  let found = 1e30
  meas tran found find vxa at=$&ramp
  let start_a[k] = found
  let ramp = 1e30
  meas tran ramp when v(xcore.ramp_b)=$&half rise=1 from=$&down to=$&next
  let found = 1e30
  meas tran found find vxb at=$&ramp
  let start_b[k] = found
  let k = k + 1
end
let failed = 0
let k = 0
while k < 6
  if in_a[k] gt 1e29 or out_a[k] gt 1e29 or in_b[k] gt 1e29 or out_b[k] gt 1e29
    let failed = failed + 1
  end
  if hi_b[k] gt 1e29 or lo_b[k] gt 1e29 or start_a[k] gt 1e29 or start_b[k] gt 1e29
    let failed = failed + 1
  end
  let k = k + 1
end

* stage b's own decisions must be those planned, or its pairs mix decisions
let planned_b = vector(6) * 0
let planned_b[1] = 1
let planned_b[2] = -1
let planned_b[3] = 1
let planned_b[4] = -1
let taken_b = (hi_b gt half) - (lo_b gt half) * (hi_b lt half)
let k = 0
while k < 6
  if taken_b[k] ne planned_b[k]
    let failed = failed + 1
    let taken = taken_b[k]
    let planned = planned_b[k]
    let input = in_b[k]
    echo stage b took $&taken at input $&input, planned $&planned
  end
  let k = k + 1
end

* gains from the pairs that share a decision
let gain_am1 = (out_a[5] - out_a[2]) / (in_a[5] - in_a[2])
let gain_ap0 = (out_a[3] - out_a[0]) / (in_a[3] - in_a[0])
let gain_ap1 = (out_a[4] - out_a[1]) / (in_a[4] - in_a[1])
let gain_bm1 = (out_b[4] - out_b[2]) / (in_b[4] - in_b[2])
let gain_bp0 = (out_b[5] - out_b[0]) / (in_b[5] - in_b[0])
let gain_bp1 = (out_b[3] - out_b[1]) / (in_b[3] - in_b[1])
echo gain_am1 = $&gain_am1
echo gain_ap0 = $&gain_ap0
echo gain_ap1 = $&gain_ap1
echo gain_bm1 = $&gain_bm1
echo gain_bp0 = $&gain_bp0
echo gain_bp1 = $&gain_bp1
let gains = vector(6)
let gains[0] = gain_am1
let gains[1] = gain_ap0
let gains[2] = gain_ap1
let gains[3] = gain_bm1
let gains[4] = gain_bp0
let gains[5] = gain_bp1
let worst = vecmax(abs(gains / 2 - 1)) * 100
let vxmin_mv = vecmin(start_a) * 1000
if vecmin(start_b) lt vecmin(start_a)
  let vxmin_mv = vecmin(start_b) * 1000
end

if failed = 0
  echo gain_error_pct = $&worst
  echo vx_start_mv = $&vxmin_mv
else
  echo measurements failed: $&failed
end
unset nostepsizelimit
rusage time
.endc
.end
