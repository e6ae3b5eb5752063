StrongARM offset at two input levels, the same instances

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 19n 40n)
rclk clk_src clk 50

* both inputs sit near 0.7 v for 24 us and near 0.9 v for the next 24 us; inp sweeps 60 mV at 0.1 mV per strobe
vinn inn_src 0 pwl(0 0.7 24u 0.7 24.001u 0.9)
vinp inp_src 0 pwl(0 0.67 24u 0.73 24.001u 0.87 48u 0.93)
rinn inn_src inn 1k
rinp inp_src inp 1k

x0 inp inn clk out0 outb0 vdd 0 strongarm
x1 inp inn clk out1 outb1 vdd 0 strongarm
x2 inp inn clk out2 outb2 vdd 0 strongarm
x3 inp inn clk out3 outb3 vdd 0 strongarm
x4 inp inn clk out4 outb4 vdd 0 strongarm
x5 inp inn clk out5 outb5 vdd 0 strongarm
x6 inp inn clk out6 outb6 vdd 0 strongarm
x7 inp inn clk out7 outb7 vdd 0 strongarm

.control
set num_threads=1
save out0 out1 out2 out3 out4 out5 out6 out7
tran 1n 48u
let level_shift_mv = 0
let instance = 0
while instance < 8
  meas tran low when v(out$&instance)=0.9 rise=1 from=40n to=24u
  meas tran high when v(out$&instance)=0.9 rise=1 from=24.05u to=48u
  let shift = abs((high - 24e-6 - low) / 24e-6 * 60)
  if shift > level_shift_mv
    let level_shift_mv = shift
  end
  let instance = instance + 1
end
echo "level_shift_mv = $&level_shift_mv"
.endc
.end
