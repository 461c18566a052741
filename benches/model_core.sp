ophfsk model core
.include $ROOT/benches/supply.inc
xbias vdd 0 ibias nbias vcmi bias

* the preamplifier's second-stage loads and half its tail current on each side, with a swept
* difference for the dc run and a tone of the current level and phase nodes for the transient
xloadp vdd inp 0 sky130_fd_pr__res_high_po w=2.85 l=18.5
xloadn vdd inn 0 sky130_fd_pr__res_high_po w=2.85 l=18.5
vsweep sweep 0 0
bsinkp inp 0 i = 150u + v(sweep) / 2 + v(level) / 2 * sin(v(phase))
bsinkn inn 0 i = 150u - v(sweep) / 2 - v(level) / 2 * sin(v(phase))

* slicer clock held low, so its gate is not left floating
vclk clk 0 0
xcore vdd 0 inp inn t2 t1 t0 0 nbias mixp mixn disc_core
xfilter 0 mixp mixn bbp bbn bbfilter
xslicer vdd 0 bbn bbp clk data slicer

* differential probe current into the multiplier outputs, for the baseband poles
iprobep 0 mixp dc 0 ac 0.5
iproben 0 mixn dc 0 ac -0.5
.tran 0.1n {tstop} 0 100p

.control
set num_threads=1
dc vsweep -300u 300u 10u
let drive = v(inp) - v(inn)
let mix = v(mixp) - v(mixn)
wrdata model_core_dc.txt drive mix
ac dec 20 1meg 200meg
let load = mag(v(mixp) - v(mixn))
let filter = mag((v(bbp) - v(bbn)) / (v(mixp) - v(mixn)))
wrdata model_core_ac.txt load filter
run
let drive = v(inp) - v(inn)
let mix = v(mixp) - v(mixn)
linearize drive mix
wrdata model_core_tran.txt drive mix
.endc
