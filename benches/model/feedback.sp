* summing node's factor: an ac step on c2's bottom plate against what reaches x

vvdd vdd 0 {vdd}
vcm cm 0 0.8
vrefp refp 0 1.3
vrefn refn 0 0.3

* bias current drawn from a pfet diode on chip
ibias ibias 0 1u
ribias ibias 0 10meg
xbias ibias vdd vbp vbpc vbn vdd 0 biasgen

* the stage idles with its switches open; the bottom plates are held and x floats at vcm
* through 1 tohm, so that the preamplifier sits at balance as it does at the crossing
vc2b xs.c2b 0 dc 0.8 ac 1
vc1b xs.c1b 0 dc 0.8
rfloat xs.x cm 1t
rin in cm 1k
rout out cm 100k
rloop loop cm 100k
xs in loop out cm refp refn 0 0 0 0 0 0 0 0 0 0 0 vbp vbpc vbn vdd 0 zcstage

.control
set num_threads=1
op
let balance = v(xs.pre_m1) - v(xs.pre_m2)
echo preamp offset at the output = $&balance
ac lin 1 1meg 1meg
let factor = 1 / mag(v(xs.x))
echo feedback factor = $&factor
.endc
.end
