ophfsk model slicer
vdd vdd 0 {vdd}

* one differential level a bit at the multiplier's common mode
bsp srcp 0 v = 1.17 + 1.29 * ({vdd} - 1.6) + v(half)
bsn srcn 0 v = 1.17 + 1.29 * ({vdd} - 1.6) - v(half)

* multiplier output: 3 kohm loads and the 11 MHz shunt
rmp srcp mixp 3k
rmn srcn mixn 3k
cmp mixp mixn 2.41p

vclk0 clk0 0 pulse(0 {vdd} 70n 1n 1n 49n 100n)
rclk clk0 clk 500
xfilter 0 mixp mixn bbp bbn bbfilter
xslicer vdd 0 bbp bbn clk data slicer
cdata data 0 5f
.tran 0.1n {tstop} 0 100p

.control
set num_threads=1
run
let data_out = v(data)
let clock = v(clk)
linearize data_out clock
wrdata model_slicer.txt data_out clock
.endc
