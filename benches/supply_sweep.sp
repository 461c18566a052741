ophfsk supply current
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fsk_input.inc
xdut vdd 0 inp inn ibias clk t2 t1 t0 0 data ophfsk_rx
* DATA drives the logic's input and the wire to it, which lie outside the drawn macro
cdata data 0 5f
.tran 0.5n {tstop} 0 100p

.control
set num_threads=1
run
let supply = i(vdd)
linearize supply
wrdata supply.txt supply
.endc
