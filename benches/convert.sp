unazca convert: five dc inputs after a one-point trim, whole converter from power-up

.include ../spice/unazca.spice

* trtol 7 in place of the 1 that ngspice sets under d_cosim, which cost about 900 time points
* at each phase edge. At 0.5 ns the residues of frames 1 and 2 lay within 0.05 LSB at the input
* of those at trtol 1, and 0.25 ns agreed within 0.04 LSB. The overshoot needs this fine limit,
* since at 1 ns the residues sat up to 0.13 LSB lower at the input and frame 6 read one code lower
.param step_max = 0.5n
.csparam step_limit = {step_max}
.csparam on_level = {vdd / 2}
.options xtrtol=7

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

* the step limit holds only while a stage ramps, from the rise of its on signal to its fall at
* the fire or at the end of the phase, and elsewhere the truncation error alone sets the step. The
* transient pauses at each of those edges and resumes with nostepsizelimit changed. delete all also
* clears the save list, but the running plot keeps its vectors.
echo step limit $&step_limit
save xdut.xcore.xa.on xdut.xcore.xb.on
set nostepsizelimit
stop when v(xdut.xcore.xa.on) > $&on_level
stop when v(xdut.xcore.xb.on) > $&on_level
tran $&step_limit 136u
let now = time[length(time) - 1]
let before = -1

* a resume that gains no time ends the loop
while now < 135.9e-6 and now > before
  let before = now
  delete all
  if v(xdut.xcore.xa.on)[length(time) - 1] > on_level
    stop when v(xdut.xcore.xa.on) < $&on_level
  else
    stop when v(xdut.xcore.xb.on) < $&on_level
  end
  unset nostepsizelimit
  resume
  delete all
  set nostepsizelimit
  stop when v(xdut.xcore.xa.on) > $&on_level
  stop when v(xdut.xcore.xb.on) > $&on_level
  resume
  let now = time[length(time) - 1]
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
  let unread = 0
  let bit = 0
  while bit < 11
    let level = -1
    meas tran level find v(dout$&bit) at=$&at
    if level < 0
      let unread = unread + 1
    end
    if level > vth
      let code = code + 2^bit
    end
    let bit = bit + 1
  end

  * a failed meas keeps its old value, so a frame with an unread bit is left out of the log
  let vin_now = vin_frame[frame]
  if unread = 0
    echo "frame $&frame code $&code vin $&vin_now"
  else
    echo "frame $&frame: $&unread bits unread at $&at"
  end
  let frame = frame + 1
end
.endc
.end
