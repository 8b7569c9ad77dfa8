latch tran: trip point with the macro's input loading, then decision time at +-5 mv
.param delta=0
.param qinit=0

xdut inp inn clk q vdd 0 latch
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* strobe and pump reset from the controller's flops
* the reset falls, the window runs 40 ns, then the clock is high for one clk as the reset rises
vclk sclk 0 pulse(0 {vdd} 50n 100p 100p 20n 200n)
rclk sclk clk 1k
vrst srst 0 pulse({vdd} 0 10n 100p 100p 60n 200n)
rrst srst rst 1k

* plus input: the pump's integrating cap, set through a copy of its reset pass gate
* every strobe starts from the operating point with the level already on the cap
vlevel slevel 0 {0.9+delta}
rlevel slevel level 1k
clevel level 0 10p
xrsp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrsn rstb rst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn inp rst level 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassp inp rstb level vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint inp 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* output latch state before the strobe
.ic v(q)={qinit*vdd}

* minus input: the reference pin
vref sref 0 0.9
rref sref inn 1k
cref inn 0 10p

* next stage, a logic input
xlp qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln qn q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* meter for the integrating cap at the corner
vmeter meter 0 dc 0 ac 1
xcmeter meter 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13

.control
set num_threads=1
save v(q) v(clk) v(half) v(inp)

* trip point: bisection on the level, one strobe from the operating point each
* q is read near the end of the strobe, after the decision and before the reset returns
set low = -0.06
set high = 0.06
repeat 13
  let mid = ($low + $high) / 2
  alterparam delta = $&mid
  reset
  tran 5p 69n
  meas tran qend find v(q) at=69n
  meas tran hv find v(half) at=69n
  if qend > hv
    set high = "$&mid"
  else
    set low = "$&mid"
  end
  destroy all
end
let trip_v = ($low + $high) / 2
let above = trip_v + 5m
let below = trip_v - 5m
set above = "$&above"
set below = "$&below"
let offset_mv = trip_v * 1000
let bracket_mv = ($high - $low) * 1000
echo "offset_mv = $&offset_mv"
echo "bracket_mv = $&bracket_mv"

* decision time at 5 mv either side of the trip point, q set the other way before the strobe
alterparam delta = $above
alterparam qinit = 0
reset
tran 2p 69n
meas tran tc when v(clk)=v(half) rise=1
meas tran tq when v(q)=v(half) rise=1
meas tran qhi find v(q) at=69n
meas tran hv find v(half) at=69n
meas tran v_before find v(inp) at=49n
meas tran v_low min v(inp) from=50n to=69n
let t_rise = (tq - tc) * 1e9
let kickback_mv = (v_before - v_low) * 1000
let high_errors = qhi lt hv
set t_rise = "$&t_rise"
set kickback = "$&kickback_mv"
set high_errors = "$&high_errors"
destroy all

alterparam delta = $below
alterparam qinit = 1
reset
tran 2p 69n
meas tran tc when v(clk)=v(half) rise=1
meas tran tq when v(q)=v(half) fall=1
meas tran qlo find v(q) at=69n
meas tran hv find v(half) at=69n
let t_fall = (tq - tc) * 1e9
let t_decide_ns = max($t_rise, t_fall)
let sign_errors = $high_errors + (qlo gt hv)
let kickback_mv = $kickback
echo "t_rise_ns = $t_rise"
echo "t_fall_ns = $&t_fall"
echo "t_decide_ns = $&t_decide_ns"
echo "sign_errors = $&sign_errors"
echo "kickback_mv = $&kickback_mv"
destroy all

* integrating cap from its admittance at 1 mhz
ac lin 1 1meg 1meg
let cint_ff = -imag(i(vmeter)) / (2 * pi * 1e6) * 1e15
echo "cint_ff = $&cint_ff"
.endc
.end
