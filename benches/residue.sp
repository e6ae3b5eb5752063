* zcstage residue linearity, stage a at d = 0 loaded by stage b sampling

.include ../spice/unazca_core.spice

* the residue must be resolved to about 10 uV, and at reltol 1e-4 the detector fired
* before the summing node reached VCM
.options reltol=1e-5

* the step limit holds only while stage a amplifies (see the control section)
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
* cycle 15 wakes the bias, and stage a amplifies at d = 0 in cycles 16 to 32
vruna runa_drive 0 pwl(0 {vdd} 1001n {vdd} 1002n 0 16001n 0 16002n {vdd} 33001n {vdd} 33002n 0)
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

* input through 1 kohm, 0.6 to 1.0 V in steps of 25 mV, moved while stage a holds
vvin vin_drive 0 pwl(0 0.600 16600n 0.600 16610n 0.625 17600n 0.625 17610n 0.650
+ 18600n 0.650 18610n 0.675 19600n 0.675 19610n 0.700 20600n 0.700 20610n 0.725
+ 21600n 0.725 21610n 0.750 22600n 0.750 22610n 0.775 23600n 0.775 23610n 0.800
+ 24600n 0.800 24610n 0.825 25600n 0.825 25610n 0.850 26600n 0.850 26610n 0.875
+ 27600n 0.875 27610n 0.900 28600n 0.900 28610n 0.925 29600n 0.925 29610n 0.950
+ 30600n 0.950 30610n 0.975 31600n 0.975 31610n 1.000)
rvin vin_drive vin 1k

.control
set num_threads=1
save v(vdd) v(xcore.ina) v(xcore.outa)

* the step limit holds from 100 ns before a stage amplifies until 100 ns after, and elsewhere the
* truncation error alone sets the step, since no detector is armed. The transient pauses at each
* window edge and resumes with the nostepsizelimit flag changed, which every resume reads again
* (without the flag the limit is the tran step). The pauses fall about 0.4 ns off the grid of source
* corners, because limited steps that met a corner exactly stepped over its edge. delete all
* also clears the save list, but the running plot keeps its vectors.
echo step limit $&step_limit
unset nostepsizelimit
stop when time > 1.60037e-6
tran $&step_limit 33000n
let k = 0
while k < 17
  let from = (16.4 + k) * 1e-6 + 0.37e-9
  let to = from + 0.7e-6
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

let vin = vector(17)
let res = vector(17)
let k = 0
while k < 17
  let up = (16.5 + k) * 1e-6
  let before_up = up - 1e-9
  let before_down = up + 499e-9
  let found = 1e30
  meas tran found find v(xcore.ina) at=$&before_up
  let vin[k] = found
  let found = 1e30
  meas tran found find v(xcore.outa) at=$&before_down
  let res[k] = found
  let k = k + 1
end
let failed = 0
if vecmax(vin) gt 1e29 or vecmax(res) gt 1e29
  let failed = 1
end

* straight-line fit over the 17 points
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
unset nostepsizelimit
rusage time
.endc
.end
