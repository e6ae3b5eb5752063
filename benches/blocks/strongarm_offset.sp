StrongARM offset: ten instances at each common mode on a 1 mV-per-strobe input ramp
vdd vdd 0 {vdd}
vss vss 0 0
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
rclk clks clk 50

* each instance has its own mismatch draw; INP ramps 120 mV over 120 strobes
vref65 ref65 0 0.65
vramp65 ramp65 0 pwl(0 0.59 4.8u 0.71)
vref90 ref90 0 0.90
vramp90 ramp90 0 pwl(0 0.84 4.8u 0.96)
x65_0 ramp65 ref65 clk o650 ob650 vdd vss strongarm
x65_1 ramp65 ref65 clk o651 ob651 vdd vss strongarm
x65_2 ramp65 ref65 clk o652 ob652 vdd vss strongarm
x65_3 ramp65 ref65 clk o653 ob653 vdd vss strongarm
x65_4 ramp65 ref65 clk o654 ob654 vdd vss strongarm
x65_5 ramp65 ref65 clk o655 ob655 vdd vss strongarm
x65_6 ramp65 ref65 clk o656 ob656 vdd vss strongarm
x65_7 ramp65 ref65 clk o657 ob657 vdd vss strongarm
x65_8 ramp65 ref65 clk o658 ob658 vdd vss strongarm
x65_9 ramp65 ref65 clk o659 ob659 vdd vss strongarm
x90_0 ramp90 ref90 clk o900 ob900 vdd vss strongarm
x90_1 ramp90 ref90 clk o901 ob901 vdd vss strongarm
x90_2 ramp90 ref90 clk o902 ob902 vdd vss strongarm
x90_3 ramp90 ref90 clk o903 ob903 vdd vss strongarm
x90_4 ramp90 ref90 clk o904 ob904 vdd vss strongarm
x90_5 ramp90 ref90 clk o905 ob905 vdd vss strongarm
x90_6 ramp90 ref90 clk o906 ob906 vdd vss strongarm
x90_7 ramp90 ref90 clk o907 ob907 vdd vss strongarm
x90_8 ramp90 ref90 clk o908 ob908 vdd vss strongarm
x90_9 ramp90 ref90 clk o909 ob909 vdd vss strongarm

.control
set num_threads=1
save v(vdd) v(o650) v(o651) v(o652) v(o653) v(o654) v(o655) v(o656) v(o657) v(o658) v(o659)
+ v(o900) v(o901) v(o902) v(o903) v(o904) v(o905) v(o906) v(o907) v(o908) v(o909)
tran 1n 4.8u
let half = 0.5*v(vdd)

* offset of each instance: the ramp's level at its first high decision
let missing = 0
let offset_worst_mv = 0
foreach cm 65 90
  let sum = 0
  let sum2 = 0
  foreach i 0 1 2 3 4 5 6 7 8 9
    let level = v(o$cm$i) - half
    let t = -1
    meas tran t when level=0 rise=1 from=40n
    if t lt 0
      let missing = missing + 1
    end
    let offset = (t*25e6 - 60)
    let sum = sum + offset
    let sum2 = sum2 + offset*offset
    if abs(offset) gt offset_worst_mv
      let offset_worst_mv = abs(offset)
    end
  end
  let mean = sum/10
  let sigma = sqrt(sum2/10 - mean*mean)
  let rms = sqrt(sum2/10)
  echo "offset_mean_mv_$cm = $&mean"
  echo "offset_sigma_mv_$cm = $&sigma"
  echo "offset_rms_mv_$cm = $&rms"
end
echo "offset_worst_mv = $&offset_worst_mv"
echo "missing = $&missing"
.endc
.end
