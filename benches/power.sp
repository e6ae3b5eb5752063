unazca power: whole converter with the gate-level controller, the frame after the first

.include ../spice/unazca_core.spice

* the gate-level controller's transistor flip-flops restarted frames after 8 to 19 cycles at reltol 1e-3
* and 1e-4, which averaged frames of uneven length; at 1e-5 every frame takes its 20 cycles
.options reltol=1e-5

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

ibias ibias 0 1u
ribias ibias 0 10meg
cibias ibias 0 1p

* frame k starts at 5 + 20 k us; power is taken over frame 1, since frame 2 read
* within 0.06% of it
vclk clk_src 0 pulse(0 {vdd} 2u 1n 1n 499n 1u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 4.25u 0 4.251u {vdd})
rrst rst_src rst_n 50
vvtest vtest_src 0 0.8
rvtest vtest_src vtest 1k
vvin vin_src 0 0.7
rvin vin_src vin 1k

xcore vin refp cm refn ibias clk vtest bias_en runa runb track frc fhi flo test swap hia loa hib lob vdd 0
+ unazca_core
xctrl clk rst_n 0 0 0 hia loa hib lob bias_en runa runb track frc fhi flo test swap
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy tdec vdd 0 unazca_ctrl_gates

.control
set num_threads=1
save vdd i(vdd) refp_src i(vrefp) cm_src i(vcm) refn_src i(vrefn) clk_src i(vclk)
tran 10n 45u 0 50n
rusage time
let supply = -v(vdd) * i(vdd)
let reference = -v(refp_src) * i(vrefp) - v(cm_src) * i(vcm) - v(refn_src) * i(vrefn)
let clocking = -v(clk_src) * i(vclk)
meas tran supply_w avg supply from=25u to=45u
meas tran reference_w avg reference from=25u to=45u
meas tran clock_w avg clocking from=25u to=45u
let supply_uw = supply_w * 1e6
let reference_uw = reference_w * 1e6
let clock_uw = clock_w * 1e6
let total_uw = supply_uw + reference_uw + clock_uw
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
echo "clock_uw = $&clock_uw"
echo "total_uw = $&total_uw"
.endc
.end
