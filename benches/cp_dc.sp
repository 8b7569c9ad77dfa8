cp dc: up and down currents over the output range
.param code=8
.param upon=1
.param dnon=0
.param pdon=0

xdut up upb dn dnb t3 t2 t1 t0 rst pd vref vcp vdd 0 cp
vdd vdd 0 {vdd}

* steering levels behind 1 kohm
vup sup 0 {vdd*upon}
vupb supb 0 {vdd*(1-upon)}
vdn sdn 0 {vdd*dnon}
vdnb sdnb 0 {vdd*(1-dnon)}
rup sup up 1k
rupb supb upb 1k
rdn sdn dn 1k
rdnb sdnb dnb 1k

* trim code bits
vt3 st3 0 {vdd*floor(code/8)}
vt2 st2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 st1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 st0 0 {vdd*(code-2*floor(code/2))}
rt3 st3 t3 1k
rt2 st2 t2 1k
rt1 st1 t1 1k
rt0 st0 t0 1k

vrst srst 0 0
rrst srst rst 1k
vpd spd 0 {vdd*pdon}
rpd spd pd 1k

* reference through its source impedance
vref sref 0 0.9
rref sref vref 1k

* output forced
vforce vcp 0 0.9

.control
set num_threads=1
set wr_singlescale

* up alone
dc vforce 0.6 1.2 0.01
let iup = i(vforce)

* down alone
alterparam upon=0
alterparam dnon=1
reset
dc vforce 0.6 1.2 0.01
let idn = -i(vforce)
let iup = dc1.iup
wrdata cp_dc.txt iup idn

let mis = abs(iup-idn)/((iup+idn)/2)*100
let match_pct = vecmax(mis)
let i_up_ua = iup[30]*1e6
let i_dn_ua = idn[30]*1e6
let i_up_min_ua = vecmin(iup)*1e6
let i_dn_min_ua = vecmin(idn)*1e6
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "i_up_min_ua = $&i_up_min_ua"
echo "i_dn_min_ua = $&i_dn_min_ua"
echo "match_pct = $&match_pct"

* supply current from transients, running and in power-down
alterparam dnon=0
reset
tran 1n 2u
meas tran idd avg i(vdd) from=1u to=2u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
alterparam pdon=1
reset
tran 1n 2u
meas tran idd_off avg i(vdd) from=1u to=2u
let idd_pd_na = -idd_off * 1e9
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
