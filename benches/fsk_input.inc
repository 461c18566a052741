* continuous-phase fsk from 200 ohms a leg, phase from the node phase
bsp srcp 0 v = 0.9 + {amplitude / 2} * sin(v(phase))
bsn srcn 0 v = 0.9 - {amplitude / 2} * sin(v(phase))
rsp srcp inp 200
rsn srcn inn 200

* slicer clock rises 70 ns into each bit
vclk0 clk0 0 pulse(0 {vdd} 70n 1n 1n 49n 100n)
rclk clk0 clk 500
