ophfsk quad offset
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fsk_input.inc
xdut vdd 0 inp inn ibias clk t2 t1 t0 0 data ophfsk_rx
.tran 0.1n {tstop} 0 50p

.control
set num_threads=1
op
let tail_a = @m.xdut.xmultiplier.xm7.msky130_fd_pr__nfet_01v8[id]
let load_drop_v = v(vdd) - v(xdut.mixp)
print tail_a load_drop_v
run
let mix = v(xdut.mixp) - v(xdut.mixn)
let pre = v(xdut.prep) - v(xdut.pren)
linearize mix pre
wrdata nominal.txt mix pre

* one quad device moved by 1 mV
alter @m.xdut.xmultiplier.xm3.msky130_fd_pr__nfet_01v8_lvt[delvto] = 1m
run
let mix = v(xdut.mixp) - v(xdut.mixn)
let pre = v(xdut.prep) - v(xdut.pren)
linearize mix pre
wrdata shifted.txt mix pre
.endc
