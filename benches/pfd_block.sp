pfd alone: reset pulse, phase sense, held set in trim, enable hold, the pump's switch gates as load
.param per=17.5n
.param lead=2n
.param trim=0
.param en_off=200n

xdut a b en tm up upb dn dnb vddp 0 pfd
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vhalf half 0 {vdd/2}

* the pump's four switches as load, their sources and drains held near the pump's levels
xsu vcp upb px vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsud vcp up px vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd vcp dn nx 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdd vcp dnb nx 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
vcp vcp 0 0.9
vpx px 0 {vdd-0.3}
vnx nx 0 0.3

* bench clocks at the ff_hot ring rate, 150 ps ramps behind 1 kohm
* a leads b by lead; in trim both inputs follow a
va sa 0 pulse(0 {vdd} 5n 150p 150p {per/2-150p} {per})
vb sb 0 pulse(0 {vdd} {5n+lead*(1-trim)} 150p 150p {per/2-150p} {per})
ra sa a 1k
rb sb b 1k

* enable from 20 ns to en_off, trim_mode static
ven sen 0 pwl(0 0 20n 0 20.1n {vdd} {en_off} {vdd} {en_off+0.1n} 0)
ren sen en 1k
vtm stm 0 {vdd*trim}
rtm stm tm 1k

.control
set num_threads=1

* a leads: up wide, dn at the reset width
tran 5p 100n
meas tran hv find v(half) at=1n
meas tran held_up max v(up) from=0 to=20n
meas tran held_dn max v(dn) from=0 to=20n
let held_errors = (held_up gt hv) + (held_dn gt hv)
meas tran reset_s trig v(xdut.rst) val=hv rise=2 targ v(xdut.rst) val=hv fall=3
meas tran up_s trig v(up) val=hv rise=3 targ v(up) val=hv fall=3
meas tran dn_s trig v(dn) val=hv rise=3 targ v(dn) val=hv fall=3
let reset_ns = reset_s * 1e9
let lead_up_ns = up_s * 1e9
let lead_dn_ns = dn_s * 1e9
echo "held_errors = $&held_errors"
echo "reset_ns = $&reset_ns"
echo "lead_up_ns = $&lead_up_ns"
echo "lead_dn_ns = $&lead_dn_ns"
meas tran idd avg i(vddp) from=40n to=92.5n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* b leads: dn wide
alterparam lead=-2n
reset
tran 5p 100n
meas tran hv find v(half) at=1n
meas tran up2_s trig v(up) val=hv rise=3 targ v(up) val=hv fall=3
meas tran dn2_s trig v(dn) val=hv rise=3 targ v(dn) val=hv fall=3
let lag_up_ns = up2_s * 1e9
let lag_dn_ns = dn2_s * 1e9
echo "lag_up_ns = $&lag_up_ns"
echo "lag_dn_ns = $&lag_dn_ns"

* trim: a on both inputs, both flip-flops held set until en falls
alterparam lead=0
alterparam trim=1
alterparam en_off=80n
reset
tran 5p 100n
meas tran hv find v(half) at=1n
meas tran set_up min v(up) from=30n to=80n
meas tran set_dn min v(dn) from=30n to=80n
meas tran trim_rst max v(xdut.rst) from=30n to=80n
meas tran clear_up max v(up) from=85n to=100n
meas tran clear_dn max v(dn) from=85n to=100n
let trim_set_errors = (set_up lt 1.8*hv) + (set_dn lt 1.8*hv) + (trim_rst gt 0.2*hv)
let trim_clear_errors = (clear_up gt hv) + (clear_dn gt hv)
echo "trim_set_errors = $&trim_set_errors"
echo "trim_clear_errors = $&trim_clear_errors"
.endc
.end
