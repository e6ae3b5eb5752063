zcstage alone: gain of stages a and b in their loop, three forced decisions each

* the residue must be resolved to about 10 uV, and at reltol 1e-4 the detector fired
* before the summing node reached VCM
.param rel_tol = 1e-5
.csparam tolerance = {rel_tol}
.param step_max = 2.5n
.csparam step_limit = {step_max}
.csparam supply = {vdd}
.options trtol=20

* phasegen's edges stretch by about 1.5 at ss_cold and shrink to 0.77 at ff_hot against tt,
* and the supply is what tells the three corners apart here
.param tscale = {vdd < 1.7 ? 1.5 : vdd > 1.9 ? 0.77 : 1}
.param warm = 1u
.param ta = {warm + 1u}
.param tb = {ta + 0.5u}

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

* bias from ideal currents into biasgen's diodes
ivbp vbp 0 1u
xdvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ivbn vdd vbn 1u
xdvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivbpc vbpc 0 2u
xdvbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* phases of stage a, amplifying from ta every 1 us, with the edges that phasegen gives
vsampe_a sampe_a 0 pulse({vdd} 0 {warm + 1.0n*tscale - 0.5n} 1n 1n {500n + 18.2n*tscale - 1n} 1u)
vsamp_a samp_a 0 pulse({vdd} 0 {warm + 4.6n*tscale - 0.5n} 1n 1n {500n + 14.7n*tscale - 1n} 1u)
vamp_a amp_a 0 pulse(0 {vdd} {warm + 10.6n*tscale - 0.5n} 1n 1n {500n + 2.6n*tscale - 1n} 1u)
vpreset_a preset_a 0 pulse({vdd} 0 {warm + 25.5n*tscale - 0.5n} 1n 1n {500n - 12.2n*tscale - 1n} 1u)
vramp_a ramp_a 0 pulse(0 {vdd} {warm + 27.7n*tscale - 0.5n} 1n 1n {500n - 26.5n*tscale - 1n} 1u)

* a samples b through its loop gate every other cycle, and tracks vin in between
vloopen_a loopen_a 0 pulse(0 {vdd} {ta + 500n + 19.4n*tscale - 0.5n} 1n 1n {500n - 14.7n*tscale - 1n} 2u)

* phases of stage b, which samples a through its loop gate every cycle
vsampe_b sampe_b 0 pulse({vdd} 0 {warm + 0.5u + 1.2n*tscale - 0.5n} 1n 1n {500n + 17.9n*tscale - 1n} 1u)
vsamp_b samp_b 0 pulse({vdd} 0 {warm + 0.5u + 4.8n*tscale - 0.5n} 1n 1n {500n + 14.3n*tscale - 1n} 1u)
vamp_b amp_b 0 pulse(0 {vdd} {warm + 0.5u + 10.8n*tscale - 0.5n} 1n 1n {500n + 2.3n*tscale - 1n} 1u)
vpreset_b preset_b 0 pulse({vdd} 0 {warm + 0.5u + 25.7n*tscale - 0.5n} 1n 1n {500n - 12.6n*tscale - 1n} 1u)
vramp_b ramp_b 0 pulse(0 {vdd} {warm + 0.5u + 27.9n*tscale - 0.5n} 1n 1n {500n - 26.8n*tscale - 1n} 1u)
vloopen_b loopen_b 0 pulse({vdd} 0 {warm + 0.5u + 4.8n*tscale - 0.5n} 1n 1n {500n + 14.3n*tscale - 1n} 1u)

* vin through 1 kohm and a bootstrapped switch of bootsw's size, a warm-up cycle and six frames of two cycles
vvin vin_drive 0 pwl(0 0.8 {warm + 0.1u} 0.8 {warm + 0.11u} 0.45 {ta + 1.1u} 0.45 {ta + 1.11u} 0.695
+ {ta + 3.1u} 0.695 {ta + 3.11u} 0.7 {ta + 5.1u} 0.7 {ta + 5.11u} 0.865 {ta + 9.1u} 0.865 {ta + 9.11u} 1.065)
rvin vin_drive vin 1k
vtrack_first track_first 0 pwl(0 1 {warm + 4.7n*tscale - 0.5n} 1 {warm + 4.7n*tscale + 0.5n} 0)
vtrack track 0 pulse(0 1 {ta - 0.5u + 19.4n*tscale - 0.5n} 1n 1n {500n - 14.7n*tscale - 1n} 2u)
bboot boot 0 v = (v(track_first) + v(track)) * (v(vin) + {vdd})
xsw vin boot ina 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* forced decisions, set as a strobed comparator would set them
* a: -1 +1 0 -1 -1 +1 0 0 +1 0 +1, b: -1 +1 0 +1 +1 +1 +1 0 -1 0 0
vfhi_a fhi_a 0 pwl(0 0
+ {ta + 1.0025u} 0 {ta + 1.0035u} {vdd}
+ {ta + 2.0025u} {vdd} {ta + 2.0035u} 0
+ {ta + 5.0025u} 0 {ta + 5.0035u} {vdd}
+ {ta + 6.0025u} {vdd} {ta + 6.0035u} 0
+ {ta + 8.0025u} 0 {ta + 8.0035u} {vdd}
+ {ta + 9.0025u} {vdd} {ta + 9.0035u} 0
+ {ta + 10.0025u} 0 {ta + 10.0035u} {vdd})
vflo_a flo_a 0 pwl(0 0
+ {ta + 0.0025u} 0 {ta + 0.0035u} {vdd}
+ {ta + 1.0025u} {vdd} {ta + 1.0035u} 0
+ {ta + 3.0025u} 0 {ta + 3.0035u} {vdd}
+ {ta + 5.0025u} {vdd} {ta + 5.0035u} 0)
vfhi_b fhi_b 0 pwl(0 0
+ {tb + 1.0025u} 0 {tb + 1.0035u} {vdd}
+ {tb + 2.0025u} {vdd} {tb + 2.0035u} 0
+ {tb + 3.0025u} 0 {tb + 3.0035u} {vdd}
+ {tb + 7.0025u} {vdd} {tb + 7.0035u} 0)
vflo_b flo_b 0 pwl(0 0
+ {tb + 0.0025u} 0 {tb + 0.0035u} {vdd}
+ {tb + 1.0025u} {vdd} {tb + 1.0035u} 0
+ {tb + 8.0025u} 0 {tb + 8.0035u} {vdd}
+ {tb + 9.0025u} {vdd} {tb + 9.0035u} 0)

xa ina outb outa cm refp refn sampe_a samp_a amp_a preset_a ramp_a loopen_a 0 0 vdd fhi_a flo_a
+ vbp vbpc vbn vdd 0 zcstage
xb inb outa outb cm refp refn sampe_b samp_b amp_b preset_b ramp_b loopen_b 0 0 vdd fhi_b flo_b
+ vbp vbpc vbn vdd 0 zcstage

* strongarm input gates, two on each stage input
xgha ina 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgla ina 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xghb inb 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xglb inb 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wires between the stages, as estimated in the core
cw_ina ina 0 15f
cw_inb inb 0 15f
cw_outa outa 0 20f
cw_outb outb 0 20f

.control
set num_threads=1
option reltol=$&tolerance
save v(ina) v(outa) v(inb) v(outb) v(xa.fire) v(xb.fire)
echo step limit $&step_limit reltol $&tolerance

* the step limit holds from 5 ns before each amplify phase until 20 ns after its detector has
* fired, or 470 ns into the phase for a detector that has not, and elsewhere the truncation error
* alone sets the step. The transient pauses at each of these points and resumes with the
* nostepsizelimit flag changed, which every resume reads again (without the flag the limit is the
* tran step). delete all also clears the save list, but the running plot keeps its vectors.
let half = supply / 2
compose edges start=1e-6 stop=12.6e-6 step=0.5e-6
let from = edges[0] - 5e-9
set nostepsizelimit
stop when time > $&from
tran $&step_limit 13u
let k = 0
while k < 24
  let bound = edges[k] + 470e-9
  delete all
  unset nostepsizelimit
  if k = 2 * floor(k / 2)
    stop when v(xa.fire) > $&half
  else
    stop when v(xb.fire) > $&half
  end
  stop when time > $&bound
  resume
  let to = time[length(time) - 1] + 20e-9
  delete all
  stop when time > $&to
  resume
  delete all
  set nostepsizelimit
  if k < 23
    let from = edges[k + 1] - 5e-9
    stop when time > $&from
  end
  resume
  let k = k + 1
end
delete all

* frame f starts at ta + 2f us: a amplifies vin, b amplifies that residue while a samples it,
* then a amplifies b's residue; a's loop samples only load b, since the gain of a loop sample
* differs by about 0.1% from that of a vin sample through the other switch
let ta = 2e-6
* decisions plus one, since compose reads a minus sign as a subtraction
compose decision_a values 0 1 0 1 2 2
compose decision_b values 0 1 2 2 0 1
let decision_a = decision_a - 1
let decision_b = decision_b - 1
let in_a = vector(6)
let out_a = vector(6)
let in_b = vector(6)
let out_b = vector(6)
let frame = 0
while frame < 6
  let t_in = ta + frame * 2e-6 - 1e-9
  let t_a = t_in + 0.5e-6
  let t_b = t_a + 0.5e-6
  let value = 1e30
  meas tran value find v(ina) at=$&t_in
  let in_a[$&frame] = value
  let value = 1e30
  meas tran value find v(outa) at=$&t_a
  let out_a[$&frame] = value
  let value = 1e30
  meas tran value find v(inb) at=$&t_a
  let in_b[$&frame] = value
  let value = 1e30
  meas tran value find v(outb) at=$&t_b
  let out_b[$&frame] = value
  let frame = frame + 1
end
let failed = vecmax(in_a) gt 1e29 or vecmax(out_a) gt 1e29 or vecmax(in_b) gt 1e29 or vecmax(out_b) gt 1e29
echo stage a in $&in_a
echo stage a out $&out_a
echo stage b in $&in_b
echo stage b out $&out_b

* gain of each stage at each decision, m picks the two points of one decision
let gain_error_pct = 0
foreach stage a b
  foreach d -1 0 1
    let delta = decision_$stage - ($d)
    let m = (1 - delta * delta) * (4 - delta * delta) / 4
    let n = mean(m) * length(m)
    let dx = mean(m * in_$stage * (in_$stage - mean(m * in_$stage) * length(m) / n)) * length(m)
    let dy = mean(m * out_$stage * (in_$stage - mean(m * in_$stage) * length(m) / n)) * length(m)
    let gain = dy / dx
    echo gain $stage $d $&gain from $&n points
    let error = abs(gain / 2 - 1) * 100
    if error gt gain_error_pct
      let gain_error_pct = error
    end
  end
end
if failed = 0
  echo gain_error_pct = $&gain_error_pct
else
  echo measurements failed
end
rusage time
.endc
.end
