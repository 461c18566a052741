ophfsk standby
.include $ROOT/benches/rails.inc

* bias current stops after the last falling clock edge
ib vdd ibias pwl(0 20u {stop} 20u {stop + ramp} 0)

* continuous-phase input from 200 ohms a leg, phase from the node phase; it comes to rest some
* time after the stop, so that the long standby can take long steps
vlevel level 0 pwl(0 {amplitude} {rest} {amplitude} {rest + 10n} 0)
bsp srcp 0 v = 0.9 + v(level) / 2 * sin(v(phase))
bsn srcn 0 v = 0.9 - v(level) / 2 * sin(v(phase))
rsp srcp inp 200
rsn srcn inn 200

* slicer clock rises 70 ns into each bit and stays low after its last pulse
vclk0 clk0 0 pulse(0 {vdd} 70n 1n 1n 49n 100n {pulses})
rclk clk0 clk 500
xdut vdd 0 inp inn ibias clk t2 t1 t0 0 data ophfsk_rx
* DATA drives the logic's input and the wire to it, which lie outside the drawn macro
cdata data 0 5f
.tran {step} {tstop} 0 {step}

.control
set num_threads=1
run
let data_out = v(data)
let supply = i(vdd)
let nbias = v(xdut.nbias)
let vcmi = v(xdut.vcmi)
let bb = v(xdut.bbn) - v(xdut.bbp)
wrdata standby.txt data_out supply nbias vcmi bb
.endc
