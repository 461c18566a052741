ophfsk baseband filter between the multiplier's loads and the slicer
vdd vdd 0 {vdd}

* multiplier outputs at their common mode, driven through its 2.85/25 load resistors
vsp srcp 0 dc {1.17 + 1.29 * (vdd - 1.6)} ac 0.5
vsn srcn 0 dc {1.17 + 1.29 * (vdd - 1.6)} ac 0.5 180
xloadp srcp inp 0 sky130_fd_pr__res_high_po w=2.85 l=25
xloadn srcn inn 0 sky130_fd_pr__res_high_po w=2.85 l=25

xdut 0 inp inn outp outn bbfilter

* slicer input in reset, clock held low
.include $ROOT/build/xschem/slicer.spice
xslicer vdd 0 outp outn 0 data slicer
cdata data 0 20f

.control
set num_threads=1
ac dec 100 100k 100meg
let gain = mag(v(outp) - v(outn))
meas ac gain_dc find gain at=100k
let corner_gain = gain_dc / sqrt(2)
meas ac f3db when gain = $&corner_gain fall=1
let f3db_mhz = f3db / 1e6
echo f3db_mhz = $&f3db_mhz
.endc
.end
