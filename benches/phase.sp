ophfsk phase
.include $ROOT/benches/supply.inc
vinp srcp 0 dc 0.9 ac 0.5
vinn srcn 0 dc 0.9 ac -0.5
rsp srcp inp 200
rsn srcn inn 200
vclk clk 0 0
xdut vdd 0 inp inn ibias clk t2 t1 t0 0 data ophfsk_rx

.control
set num_threads=1
ac lin 3 60meg 100meg
let gain = (v(xdut.app) - v(xdut.apn)) / (v(xdut.prep) - v(xdut.pren))
let angle = 180 / pi * cph(gain)
let size = mag(gain)
let preamp = mag(v(xdut.prep) - v(xdut.pren))
let phase60 = angle[0]
let phase80 = angle[1]
let phase100 = angle[2]
let mag60 = size[0]
let mag80 = size[1]
let mag100 = size[2]
let preamp_gain60 = preamp[0]
let preamp_gain80 = preamp[1]
let preamp_gain100 = preamp[2]
print phase60 phase80 phase100 mag60 mag80 mag100 preamp_gain60 preamp_gain80 preamp_gain100
.endc
