ophfsk quad offset
vdd vdd 0 {vdd}
ib vdd ibias 20u
bsp srcp 0 v = 0.9 + {amplitude / 2} * sin(v(phase))
bsn srcn 0 v = 0.9 - {amplitude / 2} * sin(v(phase))
rsp srcp inp 200
rsn srcn inn 200
vclk0 clk0 0 pulse(0 {vdd} 70n 1n 1n 49n 100n)
rclk clk0 clk 500
vt2 t2 0 {vdd * floor(trim / 4)}
vt1 t1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt0 t0 0 {vdd * (trim - 2 * floor(trim / 2))}
xdut vdd 0 inp inn ibias clk t2 t1 t0 data ophfsk_rx
.tran 0.1n {tstop} 0 50p

.control
set num_threads=1
op
let tail_a = @m.xdut.xcore.xgilbert.xm7.msky130_fd_pr__nfet_01v8[id]
let load_drop_v = v(vdd) - v(xdut.mixp)
print tail_a load_drop_v
run
let mix = v(xdut.mixp) - v(xdut.mixn)
let pre = v(xdut.prep) - v(xdut.pren)
linearize mix pre
wrdata nominal.txt mix pre

* one quad device moved by 1 mV
alter @m.xdut.xcore.xgilbert.xm3.msky130_fd_pr__nfet_01v8_lvt[delvto] = 1m
run
let mix = v(xdut.mixp) - v(xdut.mixn)
let pre = v(xdut.prep) - v(xdut.pren)
linearize mix pre
wrdata shifted.txt mix pre
.endc
