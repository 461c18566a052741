ophfsk slicer offset
vdd vdd 0 {vdd}

* staircase of differential input, one level a bit, at the multiplier's common mode
bhalf half 0 v = {start / 2} + {step / 2} * floor(max(time - {settle}, 0) / 100n)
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
cdata data 0 20f
.tran 0.5n {tstop} 0 100p

.control
set num_threads=1
run
let data_out = v(data)
linearize data_out
wrdata slicer_offset.txt data_out
.endc
