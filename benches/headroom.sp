ophfsk headroom
.include $ROOT/benches/supply.inc
vinp srcp 0 0.9
vinn srcn 0 0.9
rsp srcp inp 200
rsn srcn inn 200
vclk clk 0 0
xdut vdd 0 inp inn ibias clk t2 t1 t0 0 data ophfsk_rx

.control
set num_threads=1
op
let pre_v = v(xdut.prep)
let rf_port_v = v(xdut.app)
let quad_source_v = v(xdut.xmultiplier.sp)
let tail_v = v(xdut.xmultiplier.tail)
let mix_v = v(xdut.mixp)
let vcmi_v = v(xdut.vcmi)
let rf_vdsat_v = @m.xdut.xmultiplier.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_vdsat_v = @m.xdut.xmultiplier.xm7.msky130_fd_pr__nfet_01v8[vdsat]
print pre_v rf_port_v quad_source_v tail_v mix_v vcmi_v rf_vdsat_v tail_vdsat_v
.endc
