ophfsk self-calibrated trim
.include $ROOT/benches/supply.inc

* continuous-phase input from 200 ohms a leg, its level and phase from their nodes
bsp srcp 0 v = 0.9 + v(amplitude) / 2 * sin(v(phase))
bsn srcn 0 v = 0.9 - v(amplitude) / 2 * sin(v(phase))
rsp srcp inp 200
rsn srcn inn 200

* slicer clock rises 70 ns into each bit
vclk0 clk0 0 pulse(0 {vdd} 70n 1n 1n 49n 100n)
rclk clk0 clk 500

* tester pins: CAL, then TEST and the reset release with CAL still high
vcal cal 0 pwl(0 0 {cal_rise} 0 {cal_rise + 1n} {vdd})
vtest test 0 pwl(0 0 {test_rise} 0 {test_rise + 1n} {vdd})
vreset rst_n 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
xdut vdd 0 inp inn ibias clk t2 t1 t0 cal test rst_n data e7 e6 e5 e4 e3 e2 e1 e0 pass done c3 c2 c1 c0 ophfsk
.tran 0.5n {tstop} 0 300p

.control
set num_threads=1
run
let data_out = v(data)
let pass_out = v(pass)
let done_out = v(done)
let code3 = v(c3)
let code2 = v(c2)
let code1 = v(c1)
let code0 = v(c0)
let bb = v(xdut.xrx.bbn) - v(xdut.xrx.bbp)
linearize data_out pass_out done_out code3 code2 code1 code0 bb
wrdata cal.txt data_out pass_out done_out code3 code2 code1 code0 bb
.endc
