StrongARM comparator: decisions at 2 mV and at the range ends, delay and kickback
vdd vdd 0 {vdd}
vss vss 0 0
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 50

* inputs change mid-reset; odd strobes must give OUT = 1, even ones OUT = 0
* strobes 1 to 6 at 2 mV about 0.65, 0.90 and 0.70 V, strobes 7 to 12 at the range ends
vinp sp 0 pwl(0 0.3 110n 0.3 111n 0.652 210n 0.652 211n 0.648 310n 0.648 311n 0.902 410n 0.902 411n 0.898
+ 510n 0.898 511n 0.702 610n 0.702 611n 0.698 710n 0.698 711n 1.3 810n 1.3 811n 0.3 910n 0.3 911n 0.65
+ 1010n 0.65 1011n 0.65 1110n 0.65 1111n 1.3 1210n 1.3 1211n 0.3)
vinn sn 0 pwl(0 0.9 110n 0.9 111n 0.65 310n 0.65 311n 0.90 510n 0.90 511n 0.70 710n 0.70 711n 0.9
+ 810n 0.9 811n 0.65 910n 0.65 911n 0.3 1010n 0.3 1011n 1.3 1110n 1.3 1111n 0.65 1210n 0.65 1211n 0.9)
rinp sp inp 1k
cinp inp 0 1p
rinn sn inn 1k
cinn inn 0 1p
xdut inp inn clk out outb vdd vss strongarm
cout out 0 10f
coutb outb 0 10f

* kickback onto a 1 pF node fed through 100 kOhm
vkp kp 0 0.9
vkn kn 0 0.85
rkp kp kinp 100k
ckp kinp 0 1p
xkick kinp kn clk kout koutb vdd vss strongarm
ckout kout 0 10f
ckoutb koutb 0 10f

.control
set num_threads=1
save v(clk) v(out) v(outb) v(kinp) v(vdd)
tran 0.02n 1300n
let half = 0.5*v(vdd)
let clkn = v(clk) - half
let outn = v(out) - half
let outbn = v(outb) - half

let errors = 0
let decide_2mv_ns = 0
let decide_large_ns = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let t0 = 45e-9 + 100e-9*$k
  let t1 = t0 + 50e-9
  let t2 = t0 + 53e-9
  let d = -1
  let target = 1
  if $k eq 2 or $k eq 4 or $k eq 6 or $k eq 8 or $k eq 10 or $k eq 12
    let target = 0
    meas tran d trig clkn val=0 rise=1 targ outbn val=0 rise=1 from=$&t0 to=$&t1
  else
    meas tran d trig clkn val=0 rise=1 targ outn val=0 rise=1 from=$&t0 to=$&t1
  end
  meas tran level find v(out) at=$&t2
  if d lt 0 or (level gt half[0]) ne target
    let errors = errors + 1
  end
  if $k le 6 and d*1e9 gt decide_2mv_ns
    let decide_2mv_ns = d*1e9
  end
  if $k gt 6 and d*1e9 gt decide_large_ns
    let decide_large_ns = d*1e9
  end
end
echo "errors = $&errors"
echo "decide_2mv_ns = $&decide_2mv_ns"
echo "decide_large_ns = $&decide_large_ns"

meas tran kmax max v(kinp) from=100n to=1300n
meas tran kmin min v(kinp) from=100n to=1300n
let kick_up_mv = (kmax - 0.9)*1000
let kick_down_mv = (0.9 - kmin)*1000
echo "kick_up_mv = $&kick_up_mv"
echo "kick_down_mv = $&kick_down_mv"
.endc
.end
