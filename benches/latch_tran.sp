latch tran: offset from a slow ramp, then decision time at +-5 mv
.param ramp=1
.param trip=0
.param span=0.04
.param tramp=805n

xdut inp inn clk q vdd 0 latch
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* clock, rising edges at 2 ns + k 5 ns
vclk sclk 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rclk sclk clk 1k

* reference side
vref sref 0 0.9
rinn sref inn 1k

* input side: ramp of +-span, or steps of -5, +5, -5 mv about the trip point
vcm scm 0 pwl(0 {0.9-span*ramp} {tramp} {0.9+span*ramp})
vstep sinp scm pwl(0 {(trip-5m)*(1-ramp)} 5n {(trip-5m)*(1-ramp)} 5.1n {(trip+5m)*(1-ramp)} 10n {(trip+5m)*(1-ramp)} 10.1n {(trip-5m)*(1-ramp)})
rinp sinp inp 1k

* next stage, a logic input
xlp qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln qn q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1

* offset: the ramp value half a clock before the first edge that sets q
* the search starts after the first edge because the operating point leaves q anywhere
tran 5p 805n
meas tran tq when v(q)=v(half) rise=1 from=4n
let edge = 2n + floor((tq - 2n) / 5n) * 5n
let offset_mv = (-0.04 + 0.08 * (edge - 2.5n) / 805n) * 1000
let trip_v = offset_mv / 1000
echo "offset_mv = $&offset_mv"

* decision time about the trip point
alterparam ramp=0
alterparam trip=$&trip_v
reset
tran 2p 16n
meas tran tc1 when v(clk)=v(half) rise=2
meas tran tq1 when v(q)=v(half) rise=1 from=7n
meas tran tc2 when v(clk)=v(half) rise=3
meas tran tq2 when v(q)=v(half) fall=1 from=12n
meas tran qhi find v(q) at=11n
meas tran qlo find v(q) at=16n
let t_rise = (tq1 - tc1) * 1e9
let t_fall = (tq2 - tc2) * 1e9
let t_decide_ns = max(t_rise, t_fall)
meas tran hv find v(half) at=16n
let sign_errors = (qhi lt hv) + (qlo gt hv)
echo "t_decide_ns = $&t_decide_ns"
echo "sign_errors = $&sign_errors"
.endc
.end
