ophfsk model preamplifier
.include $ROOT/benches/supply.inc

* 80 MHz tone from 200 ohms a leg, its amplitude from the node level
bsp srcp 0 v = 0.9 + v(level) / 2 * sin(2 * pi * 80meg * time)
bsn srcn 0 v = 0.9 - v(level) / 2 * sin(2 * pi * 80meg * time)
rsp srcp inp 200
rsn srcn inn 200

* slicer clock held low, so its gate is not left floating
vclk clk 0 0
xdut vdd 0 inp inn ibias clk t2 t1 t0 0 data ophfsk_rx
.tran 0.1n {tstop} 0 100p

.control
set num_threads=1
run
let pre = v(xdut.prep) - v(xdut.pren)
linearize pre
wrdata model_preamp.txt pre
.endc
