ophfsk model noise
.include $ROOT/benches/supply.inc

* one differential source, 200 ohms a leg; .noise refers to a single source
vcm srcn 0 dc 0.9
vin srcp srcn dc 0 ac 1
rsp srcp inp 200
rsn srcn inn 200
vclk clk 0 0
xdut vdd 0 inp inn ibias clk t2 t1 t0 0 data ophfsk_rx

* two kit resistors as a divider, to show that res_high_po makes noise
vres rtop 0 dc 1 ac 1
xrtop rtop rmid 0 sky130_fd_pr__res_high_po w=0.69 l=42
xrbottom rmid 0 0 sky130_fd_pr__res_high_po w=0.69 l=42

btemp tsense 0 v = temper

.control
set num_threads=1
op
let resistor_ohm = 0.5 / i(vres) * -1
let corner_temp = v(tsense)
print resistor_ohm corner_temp
noise v(xdut.prep, xdut.pren) vin lin 81 20meg 180meg
setplot noise1
let density = inoise_spectrum
wrdata model_noise.txt density
setplot noise2
print inoise_total
noise v(rmid) vres lin 1 80meg 80meg
setplot noise3
let resistor_noise = onoise_spectrum
print resistor_noise
.endc
