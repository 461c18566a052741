ophfsk wake
.include $ROOT/benches/rails.inc
.include $ROOT/benches/fsk_input.inc

* bias current returns from zero, so the operating point is the long standby
ib vdd ibias pwl(0 0 {wake} 0 {wake + ramp} 20u)
xdut vdd 0 inp inn ibias clk t2 t1 t0 0 data ophfsk_rx
* DATA drives the logic's input and the wire to it, which lie outside the drawn macro
cdata data 0 5f
.tran 0.5n {tstop} 0 {step}

.control
set num_threads=1
run
let data_out = v(data)
let supply = i(vdd)
let nbias = v(xdut.nbias)
let vcmi = v(xdut.vcmi)
let bb = v(xdut.bbn) - v(xdut.bbp)
linearize data_out supply nbias vcmi bb
wrdata wake.txt data_out supply nbias vcmi bb
.endc
