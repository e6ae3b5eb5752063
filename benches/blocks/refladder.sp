Reference ladder: taps, string current and comparator kickback at 1 MHz
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refps 0 1.3
rrefp refps vrefp 100
crefp vrefp 0 100p
vrefn refns 0 0.3
rrefn refns vrefn 100
crefn vrefn 0 100p
xdut vrefp vrefn thi tlo vss refladder

* both stages' comparators on the taps, strobed once per microsecond, on a supply of their own
vddc vddc 0 {vdd}
vclk clks 0 pulse(0 {vdd} 500n 1n 1n 499n 1000n)
rclk clks clk 50
vin in 0 0.8
xhia in thi clk o1 ob1 vddc vss strongarm
xhib in thi clk o2 ob2 vddc vss strongarm
xloa tlo in clk o3 ob3 vddc vss strongarm
xlob tlo in clk o4 ob4 vddc vss strongarm

.control
set num_threads=1
save v(thi) v(tlo) v(vddc) vrefp#branch vddc#branch
tran 1n 8u
meas tran thi_avg avg v(thi) from=6u to=8u
meas tran tlo_avg avg v(tlo) from=6u to=8u
meas tran iref avg vrefp#branch from=6u to=8u
meas tran icmp avg vddc#branch from=6u to=8u

* tap levels just before the strobes at 6.5 and 7.5 us, where the comparators read them
meas tran thi_s1 find v(thi) at=6.4995u
meas tran thi_s2 find v(thi) at=7.4995u
meas tran tlo_s1 find v(tlo) at=6.4995u
meas tran tlo_s2 find v(tlo) at=7.4995u
let thi_err_mv = (thi_avg - 0.9)*1000
let tlo_err_mv = (tlo_avg - 0.65)*1000
let thi_strobe_err_mv = ((thi_s1 + thi_s2)/2 - 0.9)*1000
let tlo_strobe_err_mv = ((tlo_s1 + tlo_s2)/2 - 0.65)*1000
let ladder_ua = -iref*1e6
let comparator_nw = -icmp*v(vddc)[0]*1e9/4
echo "thi_err_mv = $&thi_err_mv"
echo "tlo_err_mv = $&tlo_err_mv"
echo "thi_strobe_err_mv = $&thi_strobe_err_mv"
echo "tlo_strobe_err_mv = $&tlo_strobe_err_mv"
echo "ladder_ua = $&ladder_ua"
echo "comparator_nw = $&comparator_nw"
.endc
.end
