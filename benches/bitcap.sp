ophfsk trim bit capacitance

.param trim=0

vdd vdd 0 {vdd}
ibias vdd nbias 20u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamplifier loads, ac on inp only
xloadp vdd inp 0 sky130_fd_pr__res_high_po w=2.85 l=16
xloadn vdd inn 0 sky130_fd_pr__res_high_po w=2.85 l=16
itailp inp 0 dc 150u ac 0.5m
itailn inn 0 dc 150u

vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* the lattice cell alone, from its own netlist, because the drawn core lists only disc_core
.include $ROOT/build/xschem/allpass.spice
xlattice vdd 0 inp inn trim2 trim1 trim0 0 nbias outp outn allpass

* outputs held at ac ground, cross-arm current read in vsense
vsense outn outn_ac 0
cshortn outn_ac 0 10u
cshortp outp 0 10u

btemp tsense 0 v=temper

.control
set num_threads=1
op
let corner_vdd = v(vdd)
let corner_temp = v(tsense)
set corner_vdd = "$&corner_vdd"
set corner_temp = "$&corner_temp"

* trim point, then the corner's own supply and temperature
* each bit is read as the change from code 0, omega ron c as its conductance over susceptance
foreach point 1 2
  if $point = 1
    alterparam vdd = 1.8
    set point_temp = 27
    set point_name = trim
  else
    alterparam vdd = $corner_vdd
    set point_temp = $corner_temp
    set point_name = corner
  end
  foreach code 0 1 2 4
    alterparam trim = $code
    reset
    set temp = $point_temp
    ac lin 1 80e6 80e6
    let y = i(vsense) / v(inp)
    let b = imag(y)
    let g = real(y)
    if $code = 0
      set b_zero = "$&b"
      set g_zero = "$&g"
      let c_ff = b / (2 * pi * 80e6) * 1e15
      echo arm_ff_$point_name = $&c_ff
    else
      let c_bit_ff = (b - $b_zero) / (2 * pi * 80e6) * 1e15
      let omega_ron_c = (g - $g_zero) / (b - $b_zero)
      echo bit_ff_$point_name$code = $&c_bit_ff
      echo omega_ron_c_$point_name$code = $&omega_ron_c
    end
  end
end
.endc
.end
