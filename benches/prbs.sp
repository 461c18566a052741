ophfsk prbs
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fsk_input.inc
vtest test 0 {vdd}
vreset rst_n 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
xdut vdd 0 inp inn ibias clk t2 t1 t0 0 test rst_n data e7 e6 e5 e4 e3 e2 e1 e0 pass done c3 c2 c1 c0 ophfsk
.tran 0.5n {tstop} 0 300p

.control
set num_threads=1
run
let supply = i(vdd)
let data_out = v(data)
let pass_out = v(pass)
let bb = v(xdut.xrx.bbn) - v(xdut.xrx.bbp)
linearize data_out pass_out supply bb
wrdata prbs.txt data_out pass_out supply bb
.endc
