ring pair mismatch: spread at 25 c and 1.8 v, and the drift of each pair to the corners of use

xa ena outa vbulk vdd 0 ro
xb enb outb vbulk vdd 0 ro
xma outa 0 0 muxa vdd 0 mux2
xmb outb 0 0 muxb vdd 0 mux2
cmuxa muxa 0 5f
cmuxb muxb 0 5f
xgen vdd 0 0 0 0 vbulk vdd 0 vbulk_gen
cwells vbulk 0 8p

vdd vdd 0 {vdd}
vena enain 0 pwl(0 0 100n 0 100.1n {vdd})
rena enain ena 500
venb enbin 0 pwl(0 0 100n 0 100.1n {vdd})
renb enbin enb 500

.include benches/lib/pair_nodeset.sp

.control
set num_threads=1
option itl1=500
save v(outa) v(outb) v(vdd)

* enrolment point, at the supply that make pair_mc holds at 1.8 v
option temp=25
tran 0.1n 500n 0 10p
meas tran vsup find v(vdd) at=400n
let half = vsup/2
set half = "$&half"
meas tran ta1 when v(outa)=$half rise=4
meas tran ta2 when v(outa)=$half rise=14
meas tran tb1 when v(outb)=$half rise=4
meas tran tb2 when v(outb)=$half rise=14
let enrol_vdd = vsup
echo "enrol_vdd = $&enrol_vdd"
let d25 = 100*((tb2 - tb1)/(ta2 - ta1) - 1)
set d25 = "$&d25"
destroy all

* hot and high supply
option temp=125
alter vdd dc = 1.98
alter vena pwl = [ 0 0 100n 0 100.1n 1.98 ]
alter venb pwl = [ 0 0 100n 0 100.1n 1.98 ]
tran 0.1n 500n 0 10p
meas tran ta1 when v(outa)=0.99 rise=4
meas tran ta2 when v(outa)=0.99 rise=14
meas tran tb1 when v(outb)=0.99 rise=4
meas tran tb2 when v(outb)=0.99 rise=14
let dhot = 100*((tb2 - tb1)/(ta2 - ta1) - 1)
set dhot = "$&dhot"
destroy all

* cold and low supply
option temp=-40
alter vdd dc = 1.62
alter vena pwl = [ 0 0 100n 0 100.1n 1.62 ]
alter venb pwl = [ 0 0 100n 0 100.1n 1.62 ]
tran 0.1n 600n 0 10p
meas tran ta1 when v(outa)=0.81 rise=4
meas tran ta2 when v(outa)=0.81 rise=14
meas tran tb1 when v(outb)=0.81 rise=4
meas tran tb2 when v(outb)=0.81 rise=14
let dcold = 100*((tb2 - tb1)/(ta2 - ta1) - 1)

let pair_pct = $d25
let hot_pct = $dhot
let cold_pct = dcold
let drift_hot_pct = hot_pct - pair_pct
let drift_cold_pct = cold_pct - pair_pct
echo "pair_pct = $&pair_pct"
echo "hot_pct = $&hot_pct"
echo "cold_pct = $&cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
echo "drift_cold_pct = $&drift_cold_pct"
.endc
.end
