Test gate: VTEST and tap paths into the comparator input, settling and leakage from an idle pin
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refps 0 1.3
rrefp refps vrefp 100
crefp vrefp 0 100p
vrefn refns 0 0.3
rrefn refns vrefn 100
crefn vrefn 0 100p
xladder vrefp vrefn thi tlo vss refladder

* VTEST at either rail while TEST is low, then 0.7 and 0.9 V while TEST is high, then back to the tap
vtest vts 0 pwl(0 0 6u 0 6.001u {vdd} 12u {vdd} 12.001u 0.7 15u 0.7 15.001u 0.9 24u 0.9)
rtest vts vtest 1k
vmode tms 0 pwl(0 0 12u 0 12.001u {vdd} 18u {vdd} 18.001u 0)
rmode tms test 50
xdut vtest thi in test vss clk cmpin inp inn strobeh strobel vdd vss testgate

* stage B's upper comparator, inputs in the direct order
vclk clks 0 pulse(0 {vdd} 500n 1n 1n 499n 1000n)
rclk clks clk 50
vin in 0 0.85
xcmp inp inn strobeh o ob vdd vss strongarm

.control
set num_threads=1
save v(cmpin) v(thi) v(vdd) v(strobeh) v(xdut.direct)
tran 1n 24u
let etap = v(cmpin) - v(thi)
meas tran e_low find etap at=5.99u
meas tran e_high find etap at=11.99u
meas tran v07 find v(cmpin) at=14.99u
meas tran v09 find v(cmpin) at=17.99u
meas tran e_back find etap at=23.99u
let d07 = abs(v(cmpin) - 0.7)
let t07 = -1
meas tran t07 when d07=1e-4 fall=last from=12.001u to=12.49u
let settle_ns = (t07 - 12.001e-6)*1e9
let tap_err_vtest_low_uv = e_low*1e6
let tap_err_vtest_high_uv = e_high*1e6
let tap_err_after_test_uv = e_back*1e6
let test07_err_uv = (v07 - 0.7)*1e6
let test09_err_uv = (v09 - 0.9)*1e6
echo "tap_err_vtest_low_uv = $&tap_err_vtest_low_uv"
echo "tap_err_vtest_high_uv = $&tap_err_vtest_high_uv"
echo "tap_err_after_test_uv = $&tap_err_after_test_uv"
echo "test07_err_uv = $&test07_err_uv"
echo "test09_err_uv = $&test09_err_uv"
echo "settle_ns = $&settle_ns"

* in test mode the hold gates must be open before the comparator fires
let half = v(vdd)[0] / 2
meas tran hold_open when v(xdut.direct)=$&half fall=1 from=13u to=14u
meas tran strobe_fire when v(strobeh)=$&half rise=1 from=13u to=14u
let hold_lead_ns = (strobe_fire - hold_open) * 1e9
echo "hold_lead_ns = $&hold_lead_ns"
.endc
.end
