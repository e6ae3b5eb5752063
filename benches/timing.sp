* zcstage firing time and overshoot, 1.2 V residue after an idle frame

.include ../spice/unazca_core.spice

* the residue must be resolved to about 10 uV, and at reltol 1e-4 the detector fired
* before the summing node reached VCM
.options reltol=1e-5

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
* cycle 0 ends a frame with both stages amplifying, cycles 1 to 14 are idle with the bias off,
* cycle 15 wakes the bias, and stage a amplifies at d = 0 in cycle 16
vruna runa_drive 0 pwl(0 {vdd} 1001n {vdd} 1002n 0 16001n 0 16002n {vdd} 17001n {vdd} 17002n 0)
rruna runa_drive runa 50
vrunb runb_drive 0 pwl(0 {vdd} 1501n {vdd} 1502n 0)
rrunb runb_drive runb 50
vtrack track_drive 0 pwl(0 0 1001n 0 1002n {vdd})
rtrack track_drive track 50
vbias_en bias_en_drive 0 pwl(0 {vdd} 1501n {vdd} 1502n 0 15501n 0 15502n {vdd})
rbias_en bias_en_drive bias_en 50
vfrc frc_drive 0 {vdd}
rfrc frc_drive frc 50
vfhi fhi_drive 0 0
rfhi fhi_drive fhi 50
vflo flo_drive 0 0
rflo flo_drive flo 50

* 1.0 V at d = 0 gives a 1.2 V residue plus the overshoot
vvin vin_drive 0 1.0
rvin vin_drive vin 1k

.control
set num_threads=1
save v(vdd) v(clk) v(cm) v(xcore.outa) v(xcore.xa.x) v(xcore.xa.fire) v(xcore.ramp_a)

* the step limit holds from 100 ns before a stage amplifies until 100 ns after, and elsewhere the
* truncation error alone sets the step, since no detector is armed. The transient pauses at each
* window edge and resumes with the nostepsizelimit flag changed, which every resume reads again
* (without the flag the limit is the tran step). The pauses fall about 0.4 ns off the grid of source
* corners, because limited steps that met a corner exactly stepped over its edge. delete all
* also clears the save list, but the running plot keeps its vectors.
echo step limit $&step_limit
unset nostepsizelimit
stop when time > 1.60037e-6
tran $&step_limit 17000n
delete all
set nostepsizelimit
stop when time > 16.40037e-6
resume
delete all
unset nostepsizelimit
resume
let points = length(time)
echo time points: $&points

let failed = 0
let half = v(vdd)[0] / 2
let tclk = 1e30
meas tran tclk when v(clk)=$&half rise=1 from=16495n
let tramp = 1e30
meas tran tramp when v(xcore.ramp_a)=$&half rise=1 from=16500n to=17000n
let ofinal = 1e30
meas tran ofinal find v(xcore.outa) at=16999n
if tclk gt 1e29 or tramp gt 1e29 or ofinal gt 1e29
  let failed = failed + 1
end

* a detector that does not fire within the phase is given the phase end, which fails the row
let tfire = 1e30
meas tran tfire when v(xcore.xa.fire)=$&half rise=1 from=16500n to=17000n
if tfire gt 1e29
  echo detector did not fire within the phase
  let tfire = 17e-6
end
let fire_ns = (tfire - tclk) * 1e9
if failed = 0
  echo fire_ns = $&fire_ns
  echo residue_v = $&ofinal
end

let ocross = 1e30
meas tran ocross find v(xcore.outa) when v(xcore.xa.x)=v(cm) rise=1 from=$&tramp
if ocross gt 1e29
  let failed = failed + 1
end
let overshoot_mv = (ofinal - ocross) * 1000
if failed = 0
  echo overshoot_mv = $&overshoot_mv
else
  echo measurements failed: $&failed
end
rusage time
.endc
.end
