Bootstrapped input switch: settling, tracking, droop over 15 us and oxide stress
vdd vdd 0 {vdd}
vss vss 0 0

* vin steps while the switch is off, then a slow ramp of the full-scale 1 kHz sine's slope
vvin vins 0 pwl(0 0.3 5.5u 0.3 5.501u 1.3 21.5u 1.3 21.501u 0.3 25.5u 0.3 25.501u 0.8 30u 0.81125)
rvin vins vin 1k
von ons 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd} 21u {vdd} 21.001u 0 22u 0
+ 22.001u {vdd} 25u {vdd} 25.001u 0 26u 0 26.001u {vdd} 30u {vdd} 30.001u 0)
ron ons on 50
xdut vin out on vdd vss bootsw

* stage A sampling capacitors with their top plates at vcm
csamp out top 1p
vtop top 0 0.8
cwire out 0 50f

.control
set num_threads=1
save v(vin) v(vins) v(out) v(vdd) v(xdut.gate) v(xdut.top) v(xdut.bot) v(xdut.x) v(xdut.dis)
+ v(xdut.onb) v(xdut.oni) v(xdut.onbx) v(xdut.onbd)
tran 0.2n 31u

* settling to 0.1 mV after the switch closes
let e13 = abs(v(out) - 1.3)
let e03 = abs(v(out) - 0.3)
let t13 = -1
let t03 = -1
meas tran t13 when e13=1e-4 fall=last from=6.001u to=21u
meas tran t03 when e03=1e-4 fall=last from=22.001u to=25u
let settle_up_ns = (t13 - 6.001e-6)*1e9
let settle_down_ns = (t03 - 22.001e-6)*1e9
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"

* tracking error at the end of each on phase
meas tran e_hi find e13 at=20.99u
meas tran e_lo find e03 at=24.99u
meas tran ramp_out find v(out) at=29.99u
meas tran ramp_in find v(vins) at=29.99u
let track_dc_uv = 1e6*(e_hi + e_lo + abs(e_hi - e_lo))/2
let track_ramp_uv = abs(ramp_out - ramp_in)*1e6
echo "track_dc_uv = $&track_dc_uv"
echo "track_ramp_uv = $&track_ramp_uv"

* boosted gate drive and its droop over 15 us at 1.3 V
let vgs = v(xdut.gate) - v(out)
meas tran vgs_start find vgs at=6.2u
meas tran vgs_end find vgs at=20.99u
let droop_mv = (vgs_start - vgs_end)*1000
echo "vgs_end_v = $&vgs_end"
echo "droop_mv = $&droop_mv"

* largest gate-source or gate-drain voltage of any device
let oxide_max_v = 0
let stress = vecmax(abs(v(xdut.gate) - v(vin)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.gate) - v(out)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.gate) - v(xdut.bot)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.gate) - v(xdut.x)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.gate) - v(xdut.top)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.gate) - v(vdd)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.x) - v(xdut.top)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.oni) - v(xdut.x)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.oni) - v(xdut.bot)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.onbd) - v(xdut.bot)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.onb) - v(xdut.dis)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(vdd) - v(xdut.dis)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.onbx) - v(xdut.onbd)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
let stress = vecmax(abs(v(xdut.onb) - v(xdut.onbx)))
if stress gt oxide_max_v
  let oxide_max_v = stress
end
echo "oxide_max_v = $&oxide_max_v"
.endc
.end
