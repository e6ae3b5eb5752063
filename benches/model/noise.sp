* detector input noise: .noise on one stage's preamplifier with its summing node held at vcm

* klu breaks .noise
.options sparse

vvdd vdd 0 {vdd}
vcm cm 0 0.8
vrefp refp 0 1.3
vrefn refn 0 0.3

* bias current drawn from a pfet diode on chip
ibias ibias 0 1u
ribias ibias 0 10meg
xbias ibias vdd vbp vbpc vbn vdd 0 biasgen

* the stage idles with its switches open, and the noise source holds the summing node
vx xs.x 0 dc 0.8 ac 1
rin in cm 1k
rout out cm 100k
rloop loop cm 100k
xs in loop out cm refp refn 0 0 0 0 0 0 0 0 0 0 0 vbp vbpc vbn vdd 0 zcstage

.control
set num_threads=1
op
let pre = v(xs.pre_m1) - v(xs.pre_m2)
echo preamp offset at the output = $&pre
* below the 50 kHz frame rate the noise moves every decision of a frame alike
noise v(xs.pre_m1, xs.pre_m2) vx dec 20 50k 10g

* plots are taken by position, since their numbers depend on the runs before in the session
echo noise output_rms = $&onoise_total
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
echo noise gain = $&gain
.endc
.end
