ophfsk calibration after a wake
.include $ROOT/benches/rails.inc
.include $ROOT/benches/fsk_input.inc

* bias current returns from zero, so the operating point is the long standby
ib vdd ibias pwl(0 0 {wake} 0 {wake + ramp} 20u)

* CAL for the search after the wake, low for a few bits, then high for the search on the settled chain.
* its fall clears the controller with no clock edge, and d_cosim cannot take back a step that ngspice
* rejects after Icarus has answered (time reversal), so the fall is drawn in 100 ps segments, each a
* breakpoint, to keep every step through it within the 100 ps delay of d_cosim
vcal cal 0 pwl(0 0 {cal_rise} 0 {cal_rise + 1n} {vdd} {cal_fall} {vdd}
+ {cal_fall + 0.1n} {0.9 * vdd} {cal_fall + 0.2n} {0.8 * vdd} {cal_fall + 0.3n} {0.7 * vdd}
+ {cal_fall + 0.4n} {0.6 * vdd} {cal_fall + 0.5n} {0.5 * vdd} {cal_fall + 0.6n} {0.4 * vdd}
+ {cal_fall + 0.7n} {0.3 * vdd} {cal_fall + 0.8n} {0.2 * vdd} {cal_fall + 0.9n} {0.1 * vdd}
+ {cal_fall + 1n} 0 {cal_again} 0 {cal_again + 1n} {vdd})
xdut vdd 0 inp inn ibias clk t2 t1 t0 cal 0 0 data e7 e6 e5 e4 e3 e2 e1 e0 pass done c3 c2 c1 c0 ophfsk
.tran 0.5n {tstop} 0 {step}

.control
set num_threads=1
run
let done_out = v(done)
let code3 = v(c3)
let code2 = v(c2)
let code1 = v(c1)
let code0 = v(c0)
let nbias = v(xdut.xrx.nbias)
let vcmi = v(xdut.xrx.vcmi)
linearize done_out code3 code2 code1 code0 nbias vcmi
wrdata cal_wake.txt done_out code3 code2 code1 code0 nbias vcmi
.endc
