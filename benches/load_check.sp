well current of ro_load against a disabled ring

xro enr outr wellr vdd 0 ro
xld outl welll vdd 0 ro_load rings=1
xbank outk wellk vdd 0 ro_load rings=124
cok outk 0 5f
cor outr 0 5f
col outl 0 5f
venr enr 0 0

vdd vdd 0 {vdd}
vwr wellr 0 {vdd - 0.3}
vwl welll 0 {vdd - 0.3}
vwk wellk 0 {vdd - 0.3}

.control
set num_threads=1
option gmin=1e-15
op
let v_row = v(vdd)
set v_row = "$&v_row"
destroy all
save i(vwr) i(vwl) i(vwk)
tran 10p 5n
meas tran ir avg i(vwr) from=3n to=5n
meas tran il avg i(vwl) from=3n to=5n
meas tran ik avg i(vwk) from=3n to=5n
let err3 = 100*max(abs(il - ir), abs(ik/124 - ir))/abs(ir)
let ring3_na = ir*1e9
let load3_na = il*1e9
set err3 = "$&err3"
set ring3 = "$&ring3_na"
set load3 = "$&load3_na"
destroy all

alter vwr dc = $v_row - 0.4
alter vwl dc = $v_row - 0.4
alter vwk dc = $v_row - 0.4
tran 10p 5n
meas tran ir avg i(vwr) from=3n to=5n
meas tran il avg i(vwl) from=3n to=5n
meas tran ik avg i(vwk) from=3n to=5n
let err4 = 100*max(abs(il - ir), abs(ik/124 - ir))/abs(ir)
let ring4_na = ir*1e9
let load4_na = il*1e9

let well_error_pct = max(err4, $err3)
echo "well_error_pct = $&well_error_pct"
echo "ring_na_fbb03 = $ring3"
echo "load_na_fbb03 = $load3"
echo "ring_na_fbb04 = $&ring4_na"
echo "load_na_fbb04 = $&load4_na"
.endc
.end
