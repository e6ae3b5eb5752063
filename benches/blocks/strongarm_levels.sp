Test comparator's null on its real input path at residues of 0.72 V and 0.92 V for each forced decision, swept both ways, inputs in both orders

.param max_step_ns = 2
.csparam step_limit_ns = {max_step_ns}

vdd vdd 0 {vdd}
vss vss 0 0

* references and ladder
vrefp refps 0 1.3
rrefp refps vrefp 100
crefp vrefp 0 100p
vrefn refns 0 0.3
rrefn refns vrefn 100
crefn vrefn 0 100p
vcm cms 0 0.8
rcm cms vcm 100
ccm vcm 0 100p
xladder vrefp vrefn thi tlo vss refladder

* The stages boost their switch gates by vdd above the signal. The bench holds both switch gates at
* vdd above VCM, which gives them the same resistance within about 10% over the two residues.
vboost boost 0 {vdd + 0.8}

* test pin, test gate and swap gates
vmode tms 0 {vdd}
rmode tms test 50
vswap sws 0 dc 0
rswap sws swap 50
vvtest vts 0 dc 0.72
rvtest vts vtest 1k
xtest vtest thi inb test swap strobe cmpin inp inn strobeh strobel vdd vss testgate

* Stage A's output holds the residue while stage B samples it, so the source sits behind
* 100 kOhm: the kick lands on the capacitors alone and is restored between strobes.
vres ress 0 dc 0.72
rres ress outa 100k

* stage A feedback path at the end of its amplify phase, C2 on OUTA and C1 on VCM through the dac switch
xc2a1 xa outa sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc2a2 xa outa sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc2a3 xa outa sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc2a4 xa outa sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc1a1 xa daca sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc1a2 xa daca sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc1a3 xa daca sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc1a4 xa daca sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xcwxa xa vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xcwouta outa vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
* The detector gates on XA and XB and the junctions on OUTA are MIM of about the same size, set so that
* INB dips by the 15 and 24 mV that the strobe gives it in the converter.
xgatexa xa vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xjunctouta outa vss sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1 m=1

* the forced decision's dac leg holds C1: VREFP for d = +1, VCM for 0, VREFN for -1
vselz selz 0 dc {vdd + 0.8}
vselp selp 0 dc {vdd}
vseln seln 0 dc 0
xdacz daca selz vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdacp daca selp vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xdacn daca seln vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop gate on, and stage B's bottom plates with their top plates already open
xloop outa boost inb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1b1 xb inb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc1b2 xb inb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc1b3 xb inb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc1b4 xb inb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc2b1 xb inb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc2b2 xb inb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc2b3 xb inb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xc2b4 xb inb sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xcwxb xb vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
* top-plate switches, off; their junctions are the only dc path of the top plates
xtopa xa vss vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xtopb xb vss vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xgatexb xb vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
xcwinb inb vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1

* estimated wire loads as in the core
cw_outa outa vss 20f
cw_inb inb vss 15f
cw_cmpin cmpin vss 5f
cw_inp inp vss 3f
cw_inn inn vss 3f

* stage B's strobe, 1 us period, edges and drive of a kit buffer
vstrobe strobes 0 pulse(0 {vdd} 100n 0.3n 0.3n 500n 1u)
rstrobe strobes strobe 200

* stage B's comparators as in the core, strobed through the test gate cell
xcmp_hb inp inn strobeh hib hib_n vdd vss strongarm
xcmp_lb tlo inb strobel lob lob_n vdd vss strongarm

.control
set num_threads=1
save v(vdd) v(hib) v(inb) v(cmpin) v(thi)

* one strobe per microsecond, read 400 ns after its rising edge
let period = 1e-6
let strobe = 100e-9
let tread = strobe + 400e-9
let tmax = step_limit_ns * 1e-9
let tstop = 720e-6
stop when time = $&tread
tran 1n $&tstop 0 $&tmax

let failed = 0
let worst_hysteresis_mv = 0
let level_shift_mv = 0
let direct_shift_mv = 0
let decision = -1
while decision < 2
  let vdd_now = v(vdd)[length(v(vdd)) - 1]
  let boost_now = vdd_now + 0.8
  alter vselz dc = 0
  alter vselp dc = $&vdd_now
  alter vseln dc = 0
  if decision = 1
    alter vselp dc = 0
  end
  if decision = 0
    alter vselz dc = $&boost_now
  end
  if decision = -1
    alter vseln dc = $&vdd_now
  end
  let mean_072_mv = 0
  let direct_072_mv = 0
  let index = 0
  while index < 2
    let level = 0.72 + 0.2 * index
    alter vres dc = $&level
    let order = 0
    let error_direct_mv = 0
    while order < 2
      alter vswap dc = 0
      if order = 1
        alter vswap dc = $&vdd_now
      end
      alter vvtest dc = $&level

      * settle the new decision, residue or input order
      let tread = tread + 2 * period
      stop when time = $&tread
      resume
      if abs(time[length(time) - 1] - tread) > 1e-9
        let failed = 1
      end

      * kick on each input at one strobe, from just before it to its lowest point
      let ta = tread - 400.5e-9
      let tb = tread - 300e-9
      meas tran inb_before find v(inb) at=$&ta
      meas tran inb_low min v(inb) from=$&ta to=$&tb
      meas tran cmpin_before find v(cmpin) at=$&ta
      meas tran cmpin_low min v(cmpin) from=$&ta to=$&tb
      let kick_inb_mv = (inb_before - inb_low) * 1e3
      let kick_cmpin_mv = (cmpin_before - cmpin_low) * 1e3
      echo "d $&decision level $&level order $&order kick_inb_mv $&kick_inb_mv kick_cmpin_mv $&kick_cmpin_mv"

      * bisection over 200 mV either side in 14 steps to 24 uV, where above means the residue lies above VTEST
      let lo = level - 0.2
      let hi = level + 0.2
      let moved_lo = 0
      let moved_hi = 0
      let step = 0
      while step < 14
        let vtest = (lo + hi) / 2
        alter vvtest dc = $&vtest
        let tread = tread + period
        stop when time = $&tread
        resume
        if abs(time[length(time) - 1] - tread) > 1e-9
          let failed = 1
        end
        let half = v(vdd)[length(v(vdd)) - 1] / 2
        let above = v(hib)[length(v(hib)) - 1] gt half
        if order = 1
          let above = 1 - above
        end
        if above = 1
          let lo = vtest
          let moved_lo = 1
        else
          let hi = vtest
          let moved_hi = 1
        end
        let step = step + 1
      end
      if moved_lo = 0 or moved_hi = 0
        echo "d $&decision level $&level order $&order: the null is outside the bracket"
        let failed = 1
      end
      let coarse = (lo + hi) / 2

      * sweep 100 uV either side of the bisection's null in 10 uV steps, up then down, and take each flip
      * halfway between two strobes
      let null_up = 0
      let null_down = 0
      let found_up = 0
      let found_down = 0
      let start = coarse - 100e-6
      let count = 0
      while count < 41
        let vtest = start + count * 10e-6
        if count > 20
          let vtest = start + (40 - count) * 10e-6
        end
        alter vvtest dc = $&vtest
        let tread = tread + period
        stop when time = $&tread
        resume
        if abs(time[length(time) - 1] - tread) > 1e-9
          let failed = 1
        end
        let half = v(vdd)[length(v(vdd)) - 1] / 2
        let above = v(hib)[length(v(hib)) - 1] gt half
        if order = 1
          let above = 1 - above
        end
        if count > 0 and count < 21 and found_up = 0 and above = 0
          let null_up = vtest - 5e-6
          let found_up = 1
        end
        if count > 20 and found_down = 0 and above = 1
          let null_down = vtest + 5e-6
          let found_down = 1
        end
        if count = 0 and above = 0
          echo "d $&decision level $&level order $&order: the up sweep starts above the null"
          let failed = 1
        end
        if count = 20 and above = 1
          echo "d $&decision level $&level order $&order: the up sweep ends below the null"
          let failed = 1
        end
        let count = count + 1
      end
      if found_up = 0 or found_down = 0
        echo "d $&decision level $&level order $&order: a sweep did not flip"
        let failed = 1
      end
      let error_mv = ((null_up + null_down) / 2 - level) * 1e3
      let hysteresis_mv = (null_up - null_down) * 1e3
      if abs(hysteresis_mv) > worst_hysteresis_mv
        let worst_hysteresis_mv = abs(hysteresis_mv)
      end
      echo "d $&decision level $&level order $&order null_up $&null_up null_down $&null_down null_error_mv $&error_mv hysteresis_mv $&hysteresis_mv"
      if order = 0
        let error_direct_mv = error_mv
      else
        let mean_mv = (error_direct_mv + error_mv) / 2
        let comparator_mv = (error_direct_mv - error_mv) / 2
        echo "d $&decision level $&level swapped_mean_error_mv $&mean_mv comparator_offset_mv $&comparator_mv"
        if index = 0
          let mean_072_mv = mean_mv
          let direct_072_mv = error_direct_mv
        else
          let shift_mv = abs(mean_mv - mean_072_mv)
          let shift_direct_mv = abs(error_direct_mv - direct_072_mv)
          echo "d $&decision shift_mv $&shift_mv direct_shift_mv $&shift_direct_mv"
          if shift_mv > level_shift_mv
            let level_shift_mv = shift_mv
          end
          if shift_direct_mv > direct_shift_mv
            let direct_shift_mv = shift_direct_mv
          end
        end
      end
      let order = order + 1
    end
    let index = index + 1
  end
  let decision = decision + 1
end
alter vswap dc = 0

* normal conversion: CMPIN takes THI, C1 sits on VCM, and the residue is bisected for stage B's upper threshold
alter vmode dc = 0
alter vselp dc = $&vdd_now
alter vselz dc = $&boost_now
let tread = tread + period
stop when time = $&tread
resume
let lo = 0.8
let hi = 1.0
let moved_lo = 0
let moved_hi = 0
let step = 0
while step < 13
  let vnow = (lo + hi) / 2
  alter vres dc = $&vnow
  let tread = tread + period
  stop when time = $&tread
  resume
  if abs(time[length(time) - 1] - tread) > 1e-9
    let failed = 1
  end
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  if v(hib)[length(v(hib)) - 1] > half
    let hi = vnow
    let moved_hi = 1
  else
    let lo = vnow
    let moved_lo = 1
  end
  let step = step + 1
end
if moved_lo = 0 or moved_hi = 0
  echo "the upper threshold is outside 0.8 to 1.0 V"
  let failed = 1
end
let threshold_error_mv = ((lo + hi) / 2 - v(thi)[length(v(thi)) - 1]) * 1e3
echo "threshold_error_mv = $&threshold_error_mv"
echo "max_step_ns = $&step_limit_ns"
echo "direct_shift_mv = $&direct_shift_mv"
echo "hysteresis_mv = $&worst_hysteresis_mv"
if failed = 0
  echo "level_shift_mv = $&level_shift_mv"
else
  echo "a search failed or a stop was missed, so no level shift is given"
end
rusage time
.endc
.end
