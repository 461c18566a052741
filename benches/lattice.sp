ophfsk lattice lag inside the core

.param trim=3

vdd vdd 0 {vdd}
ib vdd nbias 20u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second-stage loads and currents of the preamplifier, ac on the current
xloadp vdd inp 0 sky130_fd_pr__res_high_po w=2.85 l=18.5
xloadn vdd inn 0 sky130_fd_pr__res_high_po w=2.85 l=18.5
itailp inp 0 dc 150u ac 0.5m
itailn inn 0 dc 150u ac -0.5m

vt2 t2 0 {vdd * floor(trim / 4)}
vt1 t1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt0 t0 0 {vdd * (trim - 2 * floor(trim / 2))}

xdut vdd 0 inp inn t2 t1 t0 0 nbias outp outn disc_core

* the baseband filter loads the multiplier as in the macro
.include $ROOT/build/xschem/bbfilter.spice
xfilter 0 outp outn bbp bbn bbfilter

btemp tsense 0 v=temper

.control
set num_threads=1
op
let corner_vdd = v(vdd)
let corner_temp = v(tsense)
set corner_vdd = "$&corner_vdd"
set corner_temp = "$&corner_temp"

* trim search at 1.8 V and 27 C
alterparam vdd = 1.8
set best_error = 1000
set best_code = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam trim = $code
  reset
  set temp = 27
  ac lin 1 80meg 80meg
  let lag = -180 / pi * ph((v(xdut.app) - v(xdut.apn)) / (v(inp) - v(inn)))
  if lag < 0
    let lag = lag + 360
  end
  echo trim_lag_code$code = $&lag
  * shell variables, because every analysis starts a new plot
  let miss = abs(lag - 90)
  let best = $best_error
  if miss < best
    set best_error = "$&miss"
    set best_code = $code
  end
end

* the chosen code at the corner
alterparam vdd = $corner_vdd
alterparam trim = $best_code
reset
set temp = $corner_temp
ac lin 1 80meg 80meg
let lag = -180 / pi * ph((v(xdut.app) - v(xdut.apn)) / (v(inp) - v(inn)))
if lag < 0
  let lag = lag + 360
end
let magnitude = mag((v(xdut.app) - v(xdut.apn)) / (v(inp) - v(inn)))
echo trim_code = $best_code
echo lag_deg = $&lag
echo mag80 = $&magnitude
.endc
.end
