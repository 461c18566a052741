ophfsk bias cell driving a copy of the preamplifier's second stage
vdd vdd 0 {vdd}
ib vdd ibias 20u
xdut vdd 0 ibias nbias vcmi bias

* second stage at rest: pair gates at vcmi (their bias resistors carry no dc), loads to vdd
xloadn vdd outn 0 sky130_fd_pr__res_high_po w=2.85 l=18.5
xloadp vdd outp 0 sky130_fd_pr__res_high_po w=2.85 l=18.5
xpairp outn vcmi tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=45 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.0064 nrs=0.0064
xpairn outp vcmi tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=45 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.0064 nrs=0.0064
vsink tail sink 0
xtail sink nbias 0 0 sky130_fd_pr__nfet_01v8 l=1 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.0048 nrs=0.0048

.control
set num_threads=1
op
let tail_ua = i(vsink) * 1e6
let vcmi = v(vcmi)
let vtail = v(tail)
let nbias = v(nbias)
echo tail_ua = $&tail_ua
echo vcmi = $&vcmi
echo vtail = $&vtail
echo nbias = $&nbias
.endc
.end
