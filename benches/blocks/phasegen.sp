Phase generator: edge order and spacing, glitches, loop and boot overlap, power
vdd vdd 0 {vdd}
vss vss 0 0
vclk clks 0 pulse(0 {vdd} 0 1n 1n 499n 1000n)
rclk clks clk 50

* reset with TRACK low, TRACK up at 1.5 us with stage A idle, then A amplifies at 3, 4 and 5 us and B at
* 3.5 and 4.5 us. RUNA rises exactly with the 2.5 us clock fall and RUNB with the 3 us clock rise.
vruna runas 0 pwl(0 0 2500n 0 2501n {vdd} 5501n {vdd} 5502n 0)
rruna runas runa 50
vrunb runbs 0 pwl(0 0 3000n 0 3001n {vdd} 5001n {vdd} 5002n 0)
rrunb runbs runb 50
vtrack tracks 0 pwl(0 0 1501n 0 1502n {vdd} 3501n {vdd} 3502n 0 5501n 0 5502n {vdd})
rtrack tracks track 50
xdut clk runa runb track sampe_a samp_a amp_a preset_a ramp_a strobe_a loopen_a
+ sampe_b samp_b amp_b preset_b ramp_b strobe_b loopen_b boot vdd vss phasegen

* switch buffers and two comparator clocks per line
csampe_a sampe_a 0 50f
csamp_a samp_a 0 50f
camp_a amp_a 0 50f
cpreset_a preset_a 0 50f
cramp_a ramp_a 0 50f
cstrobe_a strobe_a 0 50f
cloopen_a loopen_a 0 50f
csampe_b sampe_b 0 50f
csamp_b samp_b 0 50f
camp_b amp_b 0 50f
cpreset_b preset_b 0 50f
cramp_b ramp_b 0 50f
cstrobe_b strobe_b 0 50f
cloopen_b loopen_b 0 50f
cboot boot 0 50f

.control
set num_threads=1
save v(vdd) v(clk) vdd#branch v(sampe_a) v(samp_a) v(amp_a) v(preset_a) v(ramp_a) v(strobe_a) v(loopen_a)
+ v(sampe_b) v(samp_b) v(amp_b) v(preset_b) v(ramp_b) v(strobe_b) v(loopen_b) v(boot)
tran 0.2n 7u
let half = 0.5*v(vdd)
let ck = v(clk) - half
let failures = 0

* edges of each stage, from the clock edge that starts its amplify phase
foreach s a b
  strcmp other $s a
  if $other eq 0
    let up = 3e-6
    let other_samp = v(samp_b) - half
  else
    let up = 3.5e-6
    let other_samp = v(samp_a) - half
  end
  let t0 = up - 2e-9
  let t1 = up + 100e-9
  let t2 = up + 498e-9
  let t3 = up + 600e-9
  let sampe = v(sampe_$s) - half
  let samp = v(samp_$s) - half
  let amp = v(amp_$s) - half
  let preset = v(preset_$s) - half
  let ramp = v(ramp_$s) - half
  let strobe = v(strobe_$s) - half
  foreach name e_up e_down sampe_f strobe_r samp_f amp_r preset_f ramp_r ramp_f amp_f preset_r samp_r sampe_r other_f
    let $name = -1
  end
  meas tran e_up when ck=0 cross=1 from=$&t0 to=$&t1
  meas tran e_down when ck=0 cross=1 from=$&t2 to=$&t3
  meas tran sampe_f when sampe=0 fall=1 from=$&t0 to=$&t1
  meas tran strobe_r when strobe=0 rise=1 from=$&t0 to=$&t1
  meas tran samp_f when samp=0 fall=1 from=$&t0 to=$&t1
  meas tran amp_r when amp=0 rise=1 from=$&t0 to=$&t1
  meas tran preset_f when preset=0 fall=1 from=$&t0 to=$&t1
  meas tran ramp_r when ramp=0 rise=1 from=$&t0 to=$&t1
  meas tran ramp_f when ramp=0 fall=1 from=$&t2 to=$&t3
  meas tran amp_f when amp=0 fall=1 from=$&t2 to=$&t3
  meas tran preset_r when preset=0 rise=1 from=$&t2 to=$&t3
  meas tran samp_r when samp=0 rise=1 from=$&t2 to=$&t3
  meas tran sampe_r when sampe=0 rise=1 from=$&t2 to=$&t3
  meas tran other_f when other_samp=0 fall=1 from=$&t2 to=$&t3
  foreach name e_up e_down sampe_f strobe_r samp_f amp_r preset_f ramp_r ramp_f amp_f preset_r samp_r sampe_r other_f
    if $name lt 0
      let failures = failures + 1
    end
  end
  let sampe_fall_ns = (sampe_f - e_up)*1e9
  let strobe_gap_ns = (strobe_r - sampe_f)*1e9
  let samp_gap_ns = (samp_f - sampe_f)*1e9
  let amp_gap_ns = (amp_r - samp_f)*1e9
  let amp_rise_ns = (amp_r - e_up)*1e9
  let preset_ns = (preset_f - amp_r)*1e9
  let ramp_gap_ns = (ramp_r - preset_f)*1e9
  let ramp_start_ns = (ramp_r - e_up)*1e9
  let ramp_fall_ns = (ramp_f - e_down)*1e9
  let amp_fall_ns = (amp_f - e_down)*1e9
  let preset_rise_ns = (preset_r - e_down)*1e9
  let samp_rise_gap_ns = (samp_r - amp_f)*1e9
  let sampe_rise_gap_ns = (sampe_r - amp_f)*1e9
  let plates_open_ns = (amp_f - other_f)*1e9
  echo "sampe_fall_ns_$s = $&sampe_fall_ns"
  echo "strobe_gap_ns_$s = $&strobe_gap_ns"
  echo "samp_gap_ns_$s = $&samp_gap_ns"
  echo "amp_gap_ns_$s = $&amp_gap_ns"
  echo "amp_rise_ns_$s = $&amp_rise_ns"
  echo "preset_ns_$s = $&preset_ns"
  echo "ramp_gap_ns_$s = $&ramp_gap_ns"
  echo "ramp_start_ns_$s = $&ramp_start_ns"
  echo "ramp_fall_ns_$s = $&ramp_fall_ns"
  echo "amp_fall_ns_$s = $&amp_fall_ns"
  echo "preset_rise_ns_$s = $&preset_rise_ns"
  echo "samp_rise_gap_ns_$s = $&samp_rise_gap_ns"
  echo "sampe_rise_gap_ns_$s = $&sampe_rise_gap_ns"
  echo "plates_open_ns_$s = $&plates_open_ns"
end

* edges after the first 100 ns, so that a glitch shows as an extra pair
let edge_errors = 0
let n = length(time)
let i0 = mean(time le 100e-9)*n
foreach sig sampe_a samp_a amp_a preset_a ramp_a strobe_a
  let level = v($sig) gt half
  let edges = mean(abs(level[i0+1,n-1] - level[i0,n-2]))*(n-1-i0)
  if edges ne 6
    let edge_errors = edge_errors + 1
    echo "edges of $sig: $&edges"
  end
end
foreach sig sampe_b samp_b amp_b preset_b ramp_b strobe_b loopen_b
  let level = v($sig) gt half
  let edges = mean(abs(level[i0+1,n-1] - level[i0,n-2]))*(n-1-i0)
  if edges ne 4
    let edge_errors = edge_errors + 1
    echo "edges of $sig: $&edges"
  end
end
foreach sig loopen_a
  let level = v($sig) gt half
  let edges = mean(abs(level[i0+1,n-1] - level[i0,n-2]))*(n-1-i0)
  if edges ne 5
    let edge_errors = edge_errors + 1
    echo "edges of $sig: $&edges"
  end
end
foreach sig boot
  let level = v($sig) gt half
  let edges = mean(abs(level[i0+1,n-1] - level[i0,n-2]))*(n-1-i0)
  if edges ne 3
    let edge_errors = edge_errors + 1
    echo "edges of $sig: $&edges"
  end
end
echo "edge_errors = $&edge_errors"

* loop gate and boot switch never on together
let both = (v(loopen_a) + v(boot) - abs(v(loopen_a) - v(boot)))/2
let overlap_v = vecmax(both)
echo "overlap_v = $&overlap_v"

* supply power with both stages amplifying, and idle with only the clock running
meas tran i_active avg vdd#branch from=2.95u to=4.95u
meas tran i_idle avg vdd#branch from=5.55u to=6.55u
let power_active_uw = -i_active*v(vdd)[0]*1e6
let power_idle_uw = -i_idle*v(vdd)[0]*1e6
echo "power_active_uw = $&power_active_uw"
echo "power_idle_uw = $&power_idle_uw"
echo "failures = $&failures"
.endc
.end
