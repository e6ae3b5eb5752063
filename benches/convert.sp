unazca convert: five dc inputs after a one-point trim, whole converter from power-up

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
vhalt halt 0 0
vforce1 force1 0 0
vforce0 force0 0 0
vvtest vtest_src 0 0.8
rvtest vtest_src vtest 1k

* frame 0 is discarded, frame 1 is the 0.4 v trim, frames 2 to 6 are the test inputs
vvin vin_src 0 pwl(0 0.4 37u 0.4 37.1u 0.41 57u 0.41 57.1u 0.60 77u 0.60 77.1u 0.80
+ 97u 0.80 97.1u 1.00 117u 1.00 117.1u 1.19)
rvin vin_src vin 1k

xdut vin refp cm refn ibias clk rst_n halt force1 force0 vtest
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy tdec vdd 0 unazca

.control
set num_threads=1
save vdd dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy

* the step limit holds from cycle 1 to the middle of cycle 5 of each frame, 100 ns either side of
* the ramps, and elsewhere the truncation error alone sets the step. The transient pauses at each
* window edge and resumes with nostepsizelimit changed; the pauses lie 0.37 ns off the grid of
* source corners. delete all also clears the save list, but the running plot keeps its vectors.
echo step limit $&step_limit
set nostepsizelimit
let frame = 0
let pause = 5.90037e-6
stop when time > $&pause
tran $&step_limit 136u
while frame < 7
  delete all
  unset nostepsizelimit
  let pause = 5.90037e-6 + frame * 20e-6 + 4.7e-6
  stop when time > $&pause
  resume
  delete all
  set nostepsizelimit
  let frame = frame + 1
  if frame < 7
    let pause = 5.90037e-6 + frame * 20e-6
    stop when time > $&pause
  end
  resume
end
unset nostepsizelimit
let points = length(time)
echo time points: $&points
rusage time

let vth = v(vdd)[length(v(vdd)) - 1] / 2
let vin_frame = vector(7)
let vin_frame[0] = 0.4
let vin_frame[1] = 0.4
let vin_frame[2] = 0.41
let vin_frame[3] = 0.60
let vin_frame[4] = 0.80
let vin_frame[5] = 1.00
let vin_frame[6] = 1.19
let frame = 0
while frame < 7
  let at = 15e-6 + frame * 20e-6
  let code = 0
  let bit = 0
  while bit < 11
    meas tran level find v(dout$&bit) at=$&at
    if level > vth
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  let vin_now = vin_frame[frame]
  echo "frame $&frame code $&code vin $&vin_now"
  let frame = frame + 1
end
.endc
.end
