* zcstage firing time and overshoot, 1.2 V residue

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
vvin vin_drive 0 pwl(0.000n 1.0000)

* phase signals with the phasegen timing
vsampe_a sampe_a_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1001.000n {vdd} 1002.000n 0 1512.000n 0 1513.000n {vdd})
rdrive_sampe_a sampe_a_drive sampe_a 100
vsamp_a samp_a_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1004.000n {vdd} 1005.000n 0 1512.000n 0 1513.000n {vdd})
rdrive_samp_a samp_a_drive samp_a 100
vamp_a amp_a_drive 0 pwl(0 0 1008.000n 0 1009.000n {vdd} 1508.000n {vdd} 1509.000n 0)
rdrive_amp_a amp_a_drive amp_a 100
vpreset_a preset_a_drive 0 pwl(0 {vdd} 1024.000n {vdd} 1025.000n 0 1508.000n 0 1509.000n {vdd})
rdrive_preset_a preset_a_drive preset_a 100
vramp_a ramp_a_drive 0 pwl(0 0 1026.000n 0 1027.000n {vdd} 1501.000n {vdd} 1502.000n 0)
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
vboot boot_drive 0 pwl(0 0 12.000n 0 13.000n {vdd} 1004.000n {vdd} 1005.000n 0 1512.000n 0 1513.000n {vdd})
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
save v(out_a) v(xa.x) v(vcm) v(xa.fire) v(vdd)
tran 1n 1500.000n
let failed = 0
let half = v(vdd)[0] / 2
let tfire = 1e30
meas tran tfire when v(xa.fire)=$&half rise=1 from=1000.000n
let ocross = 1e30
meas tran ocross find v(out_a) when v(xa.x)=v(vcm) rise=1 from=1026.000n
let ofinal = 1e30
meas tran ofinal find v(out_a) at=1499.000n
if tfire > 1e29
  let failed = failed + 1
end
if ocross > 1e29
  let failed = failed + 1
end
if ofinal > 1e29
  let failed = failed + 1
end
let fire_ns = (tfire - 1.000e-06) * 1e9
let overshoot_mv = (ofinal - ocross) * 1000
let residue_v = ofinal
if failed = 0
  echo fire_ns = $&fire_ns
  echo overshoot_mv = $&overshoot_mv
  echo residue_v = $&residue_v
else
  echo measurements failed: $&failed
end
rusage totaltime
.endc
.end
