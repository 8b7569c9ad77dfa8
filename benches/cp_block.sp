cp block: up and down currents over the linear output range at mid-scale trim
.param upon=1
.param dnon=0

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

* mid-scale code 8
vt3 st3 0 {vdd}
vtl stl 0 0
rt3 st3 t3 1k
rt2 stl t2 1k
rt1 stl t1 1k
rt0 stl t0 1k

vrst srst 0 0
rrst srst rst 1k
vpd spd 0 0
rpd spd pd 1k

vref sref 0 0.9
rref sref vref 1k

* output held by the meter
vforce vcp 0 0.9

.control
set num_threads=1

dc vforce 0.6 1.2 0.01
let iup = i(vforce)

alterparam upon=0
alterparam dnon=1
reset
dc vforce 0.6 1.2 0.01
let idn = -i(vforce)
let iup = dc1.iup

let i_up_min_ua = vecmin(iup)*1e6
let i_dn_min_ua = vecmin(idn)*1e6
let icp_min_ua = min(i_up_min_ua, i_dn_min_ua)
let i_up_mid_ua = iup[30]*1e6
let i_dn_mid_ua = idn[30]*1e6
echo "i_up_min_ua = $&i_up_min_ua"
echo "i_dn_min_ua = $&i_dn_min_ua"
echo "i_up_mid_ua = $&i_up_mid_ua"
echo "i_dn_mid_ua = $&i_dn_mid_ua"
echo "icp_min_ua = $&icp_min_ua"
.endc
.end
