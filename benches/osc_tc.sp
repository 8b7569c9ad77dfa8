oscillator drift against 25 c with the production trim of vbulk

* ring pair under test
xa en outa wellr vdd 0 ro
xb en outb wellr vdd 0 ro
xma outa outl 0 muxa vdd 0 mux2
xmb outb outl 0 muxb vdd 0 mux2
cmuxa muxa 0 5f
cmuxb muxb 0 5f

* the other 126 rings as one bank of loads
xloads outl wellr vdd 0 ro_load rings=126

* well bias, ammeter on the wells, well and wire estimate
xgen t3 t2 t1 t0 pd vbulk vdd 0 vbulk_gen
vwell vbulk wellr 0
cwell wellr 0 8p

* supply, pins behind 1 kohm, ring enable with a 100 ps edge
vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
v3 t3in 0 0
v2 t2in 0 0
v1 t1in 0 0
v0 t0in 0 0
r3 t3in t3 1k
r2 t2in t2 1k
r1 t1in t1 1k
r0 t0in t0 1k
ven enin 0 pwl 0 0 20n 0 20.1n {vdd}
ren enin en 1k

.include benches/lib/pair_nodeset.sp

* temperature of the row
btemp tsense 0 v=temper

.control
set num_threads=1
option itl1=500
option klu
set target = 0.18
op
let t_row = v(tsense)
let v_row = v(vdd)
set t_row = "$&t_row"
set v_row = "$&v_row"
destroy all

* production trim at 25 c and 1.8 v, rings idle
option temp=25
alter vdd dc = 1.8
set best = 99
set best_code = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor(($code - 8*b3)/4)
  let b1 = floor(($code - 8*b3 - 4*b2)/2)
  let b0 = $code - 8*b3 - 4*b2 - 2*b1
  alter v3 dc = b3*1.8
  alter v2 dc = b2*1.8
  alter v1 dc = b1*1.8
  alter v0 dc = b0*1.8
  op
  let miss = abs(1.8 - v(vbulk) - $target)
  if miss < $best
    set best = "$&miss"
    set best_code = $code
  end
  destroy all
end

* reference at 25 c and the row supply
let b3 = floor($best_code/8)
let b2 = floor(($best_code - 8*b3)/4)
let b1 = floor(($best_code - 8*b3 - 4*b2)/2)
let b0 = $best_code - 8*b3 - 4*b2 - 2*b1
alter vdd dc = $v_row
alter v3 dc = b3*$v_row
alter v2 dc = b2*$v_row
alter v1 dc = b1*$v_row
alter v0 dc = b0*$v_row
* both runs measure rises 2 to 6 in the same 400 ns, which holds rise 6 at ss, -40 c and 1.62 v
* with a period to spare; at the 25 ps cap the row is within 0.03 points of 12.5 ps at -40 and
* 125 c, 1.62 and 1.98 v, at every corner (step convergence record; other points not run there)
save v(outa) v(vbulk) i(vwell)
tran 0.1n 400n 0 25p
meas tran ta when v(outa)=$v_row/2 rise=2
meas tran tb when v(outa)=$v_row/2 rise=6
let f_ref = 4/(tb - ta)
set f_ref = "$&f_ref"
destroy all

* row temperature
option temp=$t_row
tran 0.1n 400n 0 25p
meas tran tc when v(outa)=$v_row/2 rise=2
meas tran td when v(outa)=$v_row/2 rise=6
meas tran vb_avg avg v(vbulk) from=tc to=td
meas tran iw_avg avg i(vwell) from=tc to=td
let f_row = 4/(td - tc)

let freq_error_pct = 100*abs(f_row - $f_ref)/$f_ref
let fbb_v = $v_row - vb_avg
let well_ua = -iw_avg*1e6
let f_mhz = f_row/1e6
let f_ref_mhz = $f_ref/1e6
let trim_code = $best_code
echo "freq_error_pct = $&freq_error_pct"
echo "fbb_v = $&fbb_v"
echo "well_ua = $&well_ua"
echo "f_mhz = $&f_mhz"
echo "f_ref_mhz = $&f_ref_mhz"
echo "trim_code = $&trim_code"
.endc
.end
