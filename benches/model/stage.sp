* zcstage points for the model, one idle cycle before the wake

.include ../../spice/unazca_core.spice

* the residue must be resolved to about 10 uV, and at reltol 1e-4 the detector fired
* before the summing node reached VCM
.options reltol=1e-5

* the six gains moved by at most 0.015% between trtol 7 and 20 with bypass, and trtol 20
* takes a fifth fewer time points
.options trtol=20

* the step limit holds only while a stage amplifies (see the control section)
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
* cycle 0 ends a frame with both stages amplifying, cycle 1 is idle with the bias off, cycle 2
* wakes the bias, and cycles 3, 5 ... 13 each take one pair of measurements
* (stage a amplifies while the clock is high, stage b while it is low, and in the next cycle
* stage a tracks the next input)
vruna runa_drive runa_pairs pwl(0 {vdd} 1001n {vdd} 1002n 0)
vruna_pairs runa_pairs 0 pulse(0 {vdd} 3001n 1n 1n 999n 2u 6)
rruna runa_drive runa 50
vrunb runb_drive runb_pairs pwl(0 {vdd} 1501n {vdd} 1502n 0)
vrunb_pairs runb_pairs 0 pulse(0 {vdd} 3501n 1n 1n 999n 2u 6)
rrunb runb_drive runb 50

* stage a samples stage b while b amplifies, as in a conversion
vtrack track_drive track_pairs pwl(0 0 1001n 0 1002n {vdd})
vtrack_pairs track_pairs 0 pulse(0 {-vdd} 4001n 1n 1n 999n 2u 6)
rtrack track_drive track 50

vbias_en bias_en_drive 0 pwl(0 {vdd} 1501n {vdd} 1502n 0 2501n 0 2502n {vdd})
rbias_en bias_en_drive bias_en 50

* stage a's forced decisions 0, +1, -1, 0, +1, -1
vfrc frc_drive 0 {vdd}
rfrc frc_drive frc 50
vfhi fhi_drive 0 pulse(0 {vdd} 5001n 1n 1n 999n 6u 2)
rfhi fhi_drive fhi 50
vflo flo_drive 0 pulse(0 {vdd} 7001n 1n 1n 999n 6u 2)
rflo flo_drive flo 50

* input through 1 kohm, moved while stage a holds
* the stage's offset lifts every residue by 50 to 80 mV against the plan's 30 mV, so stage b's
* inputs for d = -1 are 60 mV lower than in the stage bench and its upper input for d = 0 is at
* 0.76 V, and a feedback capacitor 10% small moves the outer residues 20 mV further out
vvin vin_drive 0 pwl(0 0.735 4600n 0.735 4610n 1.165 6600n 1.165 6610n 0.395
+ 8600n 0.395 8610n 0.965 10600n 0.965 10610n 0.845 12600n 0.845 12610n 0.515)
rvin vin_drive vin 1k

.control
set num_threads=1
save v(vdd) v(cm) v(hib) v(lob) v(xcore.ina) v(xcore.outa) v(xcore.inb) v(xcore.outb) v(xcore.xa.x) v(xcore.xb.x) v(xcore.ramp_a) v(xcore.ramp_b)

* the step limit holds from 100 ns before a stage amplifies until 100 ns after, and elsewhere the
* truncation error alone sets the step, since no detector is armed. The transient pauses at each
* window edge and resumes with the nostepsizelimit flag changed, which every resume reads again
* (without the flag the limit is the tran step). The pauses fall about 0.4 ns off the grid of source
* corners, because limited steps that met a corner exactly stepped over its edge. delete all
* also clears the save list, but the running plot keeps its vectors.
echo step limit $&step_limit
unset nostepsizelimit
stop when time > 1.60037e-6
tran $&step_limit 14500n
let k = 0
while k < 6
  let from = (3.4 + 2 * k) * 1e-6 + 0.37e-9
  let to = from + 1.2e-6
  delete all
  set nostepsizelimit
  stop when time > $&from
  resume
  delete all
  unset nostepsizelimit
  stop when time > $&to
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
  let up = (3.5 + 2 * k) * 1e-6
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

* the raw points, from which the model bench fits each stage, with stage b's decisions as taken
let taken_b = (hi_b gt half) - (lo_b gt half) * (hi_b lt half)
if failed = 0
  let k = 0
  while k < 6
    let taken = taken_b[k]
    let forced = 0
    if k = 1 or k = 4
      let forced = 1
    end
    if k = 2 or k = 5
      let forced = -1
    end
    let input_a = in_a[k]
    let output_a = out_a[k]
    let input_b = in_b[k]
    let output_b = out_b[k]
    echo point a $&k $&forced $&input_a $&output_a
    echo point b $&k $&taken $&input_b $&output_b
    let k = k + 1
  end
else
  echo measurements failed: $&failed
end
unset nostepsizelimit
rusage time
.endc
.end
