ophfsk preamplifier loaded by the discriminator core
vdd vdd 0 {vdd}

* bias cell from its schematic
.include $ROOT/build/xschem/bias.spice
ib vdd ibias 20u
xbias vdd 0 ibias nbias vcmi bias

* 200 ohm a leg at 0.9 V common mode, 1 V differential ac
vinp srcp 0 dc 0.9 ac 0.5
vinn srcn 0 dc 0.9 ac 0.5 180
rsp srcp inp 200
rsn srcn inn 200

xdut vdd 0 inp inn vcmi nbias outp outn preamp

* core at trim code 3, about 1 pF on each output
.include $ROOT/build/core/disc_core.spice
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
xcore vdd 0 outp outn t2 t1 t0 0 nbias mixp mixn disc_core
cmixp mixp 0 1p
cmixn mixn 0 1p

.control
set num_threads=1
ac lin 3 60meg 100meg
let gain = mag(v(outp) - v(outn))
let gain60 = gain[0]
let gain80 = gain[1]
let gain100 = gain[2]
print gain60 gain80 gain100
.endc
.end
