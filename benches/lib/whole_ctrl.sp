controller gates alone, driven as in the whole bench, supply current over the first evaluation window

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lib/ctrl_gates.sp

* routed gates on a supply of their own, sensed by vctrl
xctrl vdd_ctrl 0 clk rst_n pd start dec
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ s5 s4 s3 s2 s1 s0 trim_mode pfd_en cp3 cp2 cp1 cp0 cp_rst latch_clk ready resp resp_valid done
+ ctrl_gates
vctrl vdd vdd_ctrl 0

* next-stage loads, estimates
* an en line drives the enable nand of two rings, a select line two mux64 trees and 400 um of wire
cen0 en0 0 5f
cen1 en1 0 5f
cen2 en2 0 5f
cen3 en3 0 5f
cen4 en4 0 5f
cen5 en5 0 5f
cen6 en6 0 5f
cen7 en7 0 5f
cen8 en8 0 5f
cen9 en9 0 5f
cen10 en10 0 5f
cen11 en11 0 5f
cen12 en12 0 5f
cen13 en13 0 5f
cen14 en14 0 5f
cen15 en15 0 5f
cen16 en16 0 5f
cen17 en17 0 5f
cen18 en18 0 5f
cen19 en19 0 5f
cen20 en20 0 5f
cen21 en21 0 5f
cen22 en22 0 5f
cen23 en23 0 5f
cen24 en24 0 5f
cen25 en25 0 5f
cen26 en26 0 5f
cen27 en27 0 5f
cen28 en28 0 5f
cen29 en29 0 5f
cen30 en30 0 5f
cen31 en31 0 5f
cen32 en32 0 5f
cen33 en33 0 5f
cen34 en34 0 5f
cen35 en35 0 5f
cen36 en36 0 5f
cen37 en37 0 5f
cen38 en38 0 5f
cen39 en39 0 5f
cen40 en40 0 5f
cen41 en41 0 5f
cen42 en42 0 5f
cen43 en43 0 5f
cen44 en44 0 5f
cen45 en45 0 5f
cen46 en46 0 5f
cen47 en47 0 5f
cen48 en48 0 5f
cen49 en49 0 5f
cen50 en50 0 5f
cen51 en51 0 5f
cen52 en52 0 5f
cen53 en53 0 5f
cen54 en54 0 5f
cen55 en55 0 5f
cen56 en56 0 5f
cen57 en57 0 5f
cen58 en58 0 5f
cen59 en59 0 5f
cen60 en60 0 5f
cen61 en61 0 5f
cen62 en62 0 5f
cen63 en63 0 5f
cs5 s5 0 200f
cs4 s4 0 200f
cs3 s3 0 200f
cs2 s2 0 200f
cs1 s1 0 200f
cs0 s0 0 200f
ctrim_mode trim_mode 0 10f
cpfd_en pfd_en 0 10f
ccp3 cp3 0 10f
ccp2 cp2 0 10f
ccp1 cp1 0 10f
ccp0 cp0 0 10f
ccp_rst cp_rst 0 10f
clatch_clk latch_clk 0 10f
cready ready 0 5f
cresp resp 0 5f
cresp_valid resp_valid 0 5f
cdone done 0 5f

* supply and host pins as in the whole bench
* dec comes from the latch there, so here it is a pin held at dec_level; it is read only at the
* latch strobes, so it sets the trim code and the response bit but not the window's switching
vdd vdd 0 pwl(0 0 20n {vdd})
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vpdin pdin 0 pwl(0 0 20n {vdd} 200n {vdd} 200.1n 0)
rpd pdin pd 500
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
vstart start 0 pwl(0 0 0.92u 0 0.9201u {vdd} 0.96u {vdd} 0.9601u 0)
vdecin decin 0 {dec_level*vdd}
rdec decin dec 1k
.param dec_level = 0

.control
set num_threads=1
set step_cap = 1n
option itl1=500
option klu
save i(vctrl) v(vdd) v(en0) v(ready) v(cp_rst)
tran 1n 4.64u 0 $step_cap uic

meas tran vdd_avg avg v(vdd) from=50n to=100n
let half = vdd_avg/2
set half = "$&half"
meas tran t_ready when v(ready)=$half rise=1
meas tran t_on when v(en0)=$half rise=5
meas tran t_off when v(en0)=$half fall=5
meas tran i_ctrl avg i(vctrl) from=t_on to=t_off
meas tran i_idle avg i(vctrl) from=t_ready to=0.91u
let idd_ctrl_ua = i_ctrl*1e6
let idle_ctrl_ua = i_idle*1e6
let ctrl_ready_us = t_ready*1e6
let ctrl_eval_start_us = t_on*1e6
let ctrl_eval_stop_us = t_off*1e6
echo "idd_ctrl_ua = $&idd_ctrl_ua"
echo "idle_ctrl_ua = $&idle_ctrl_ua"
echo "ctrl_ready_us = $&ctrl_ready_us"
echo "ctrl_eval_start_us = $&ctrl_eval_start_us"
echo "ctrl_eval_stop_us = $&ctrl_eval_stop_us"
.endc
.end
