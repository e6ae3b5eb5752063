* sub-adc thresholds: the four comparators on the ladder, each input ramped across its tap

.param step_max = 1n
.csparam step_limit = {step_max}

vvdd vdd 0 {vdd}

* references through 100 ohm, 100 pF at the pin
vrefp refp_drive 0 1.3
rrefp refp_drive refp 100
crefp refp 0 100p
vrefn refn_drive 0 0.3
rrefn refn_drive refn 100
crefn refn 0 100p
xladder refp refn thi tlo 0 refladder

* inputs through 1 kohm onto a stage's 1 pF, 0.5 mV per strobe across 80 mV
vina_hi ina_hi_drive 0 pwl(0 0.86 1u 0.86 17u 0.94)
rina_hi ina_hi_drive ina_hi 1k
cina_hi ina_hi 0 1p
vina_lo ina_lo_drive 0 pwl(0 0.69 1u 0.69 17u 0.61)
rina_lo ina_lo_drive ina_lo 1k
cina_lo ina_lo 0 1p
vinb_hi inb_hi_drive 0 pwl(0 0.86 1u 0.86 17u 0.94)
rinb_hi inb_hi_drive inb_hi 1k
cinb_hi inb_hi 0 1p
vinb_lo inb_lo_drive 0 pwl(0 0.69 1u 0.69 17u 0.61)
rinb_lo inb_lo_drive inb_lo 1k
cinb_lo inb_lo 0 1p

* strobes at 10 MHz through 50 ohm
vstrobe strobe_drive 0 pulse(0 {vdd} 1u 200p 200p 50n 100n)
rstrobe strobe_drive strobe 50

* test pin idle, test mode and swap off
vvtest vtest_drive 0 0.8
rvtest vtest_drive vtest 1k
vtest test 0 0
vswap swap 0 0

xcmp_ha ina_hi thi strobe hia hia_n vdd 0 strongarm
xcmp_la tlo ina_lo strobe loa loa_n vdd 0 strongarm
xtest vtest thi inb_hi test swap strobe cmpin inp_b inn_b strobeh_b strobel_b vdd 0 testgate
xcmp_hb inp_b inn_b strobeh_b hib hib_n vdd 0 strongarm
xcmp_lb tlo inb_lo strobel_b lob lob_n vdd 0 strongarm

* wire loads as in the core
cw_thi thi 0 10f
cw_tlo tlo 0 15f
cw_cmpin cmpin 0 5f
cw_inp_b inp_b 0 3f
cw_inn_b inn_b 0 3f

.control
set num_threads=1
save v(vdd) v(ina_hi) v(ina_lo) v(inb_hi) v(inb_lo) v(hia) v(loa) v(hib) v(lob) v(thi) v(tlo)
tran 1n 17u 0 $&step_limit
let half = v(vdd)[0] / 2
let failed = 0
meas tran tap_hi find v(thi) at=16u
meas tran tap_lo find v(tlo) at=16u

* each output latches at the first strobe past the threshold, and the input moves 0.5 mV per strobe
let t_ha = 1e30
meas tran t_ha when v(hia)=$&half rise=1 from=1.05u
let t_la = 1e30
meas tran t_la when v(loa)=$&half rise=1 from=1.05u
let t_hb = 1e30
meas tran t_hb when v(hib)=$&half rise=1 from=1.05u
let t_lb = 1e30
meas tran t_lb when v(lob)=$&half rise=1 from=1.05u
if t_ha gt 1e29 or t_la gt 1e29 or t_hb gt 1e29 or t_lb gt 1e29
  let failed = 1
  echo a comparator never flipped within its ramp
else
  meas tran thi_a find v(ina_hi) at=$&t_ha
  meas tran tlo_a find v(ina_lo) at=$&t_la
  meas tran thi_b find v(inb_hi) at=$&t_hb
  meas tran tlo_b find v(inb_lo) at=$&t_lb
  echo threshold thi_a = $&thi_a
  echo threshold tlo_a = $&tlo_a
  echo threshold thi_b = $&thi_b
  echo threshold tlo_b = $&tlo_b
  echo threshold tap_hi = $&tap_hi
  echo threshold tap_lo = $&tap_lo
end
rusage time
.endc
.end
