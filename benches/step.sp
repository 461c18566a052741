ophfsk step
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fsk_input.inc
xdut vdd 0 inp inn ibias clk t2 t1 t0 0 data ophfsk_rx
* DATA drives the logic's input and the wire to it, which lie outside the drawn macro
cdata data 0 5f
.tran 0.2n {tstop} 0 200p

.control
set num_threads=1
run
let mix = v(xdut.mixp) - v(xdut.mixn)
let bb = v(xdut.bbp) - v(xdut.bbn)
let pre = v(xdut.prep) - v(xdut.pren)
linearize mix bb pre
wrdata step.txt mix bb pre
.endc
