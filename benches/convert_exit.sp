unazca convert after test mode: the first reported code after halt falls, with vtest parked at 0 v and at vdd

.include ../spice/unazca.spice

* the overshoot moved by 13 mV with the step limit at trtol 7 and was settled to 0.1 mV
* at trtol 1, so trtol stays at 1 under d_cosim
.param step_max = 2n
.csparam step_limit = {step_max}
.options xtrtol=1

* supplies and references ramp up from 0 v
vdd vdd 0 pwl(0 0 1u {vdd})
vrefp refp_src 0 pwl(0 0 1u 1.3)
vcm cm_src 0 pwl(0 0 1u 0.8)
vrefn refn_src 0 pwl(0 0 1u 0.3)
rrefp refp_src refp 100
rcm cm_src cm 100
rrefn refn_src refn 100
crefp refp 0 100p
ccm cm 0 100p
crefn refn 0 100p

* bias current drawn from a pfet diode on chip
ibias ibias 0 1u
ribias ibias 0 10meg
cibias ibias 0 1p

* clock from 2 us, reset released at 4.25 us: frame k starts at 5 + 20 k us
vclk clk_src 0 pulse(0 {vdd} 2u 1n 1n 499n 1u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 4.25u 0 4.251u {vdd})
rrst rst_src rst_n 50
* halt for four cycles after the trim frame with vtest at 0 v, and again later with vtest at vdd;
* the frame that starts as halt falls is not reported, the one after it is
vhalt halt_src 0 pwl(0 0 45.1u 0 45.101u {vdd} 49.1u {vdd} 49.101u 0 89.1u 0 89.101u {vdd} 93.1u {vdd} 93.101u 0)
rhalt halt_src halt 50
vforce1 force1_src 0 pwl(0 0 45.1u 0 45.101u {vdd} 49.1u {vdd} 49.101u 0 89.1u 0 89.101u {vdd} 93.1u {vdd} 93.101u 0)
rforce1 force1_src force1 50
vforce0 force0 0 0
vvtest vtest_src 0 pwl(0 0.8 44u 0.8 44.1u 0 52u 0 52.1u 0.8 88u 0.8 88.1u {vdd} 96u {vdd} 96.1u 0.8)
rvtest vtest_src vtest 1k

* frame 0 is discarded and frame 1 is the 0.4 v trim; the reported frames after halt take 0.87 v,
* just under thi, after vtest at 0 v, and 0.95 v, just above it, after vtest at vdd
vvin vin_src 0 pwl(0 0.4 47u 0.4 47.1u 0.87 90u 0.87 90.1u 0.95)
rvin vin_src vin 1k

xdut vin refp cm refn ibias clk rst_n halt force1 force0 vtest
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy tdec vdd 0 unazca

.control
set num_threads=1
save vdd dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy
echo "step limit $&step_limit"
tran 10n 124u 0 $&step_limit
rusage time

let vth = v(vdd)[length(v(vdd)) - 1] / 2
let vin_frame = vector(4)
let vin_frame[0] = 0.4
let vin_frame[1] = 0.4
let vin_frame[2] = 0.87
let vin_frame[3] = 0.95
let at_frame = vector(4)
let at_frame[0] = 15e-6
let at_frame[1] = 35e-6
let at_frame[2] = 79.5e-6
let at_frame[3] = 123.5e-6
let frame = 0
while frame < 4
  let at = at_frame[frame]
  let code = 0
  let bit = 0
  while bit < 11
    let level = -1
    meas tran level find v(dout$&bit) at=$&at
    if level < 0
      echo "dout$&bit unread at $&at"
    end
    if level > vth
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  let vin_now = vin_frame[frame]
  echo "frame $&frame code $&code vin $&vin_now"
  let frame = frame + 1
end

* the frames that start as halt falls leave dout at the code before them
foreach at 68.5e-6 112.5e-6
  let code = 0
  let bit = 0
  while bit < 11
    meas tran level find v(dout$&bit) at=$at
    if level > vth
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  echo "dout $&code at $at"
end
.endc
.end
