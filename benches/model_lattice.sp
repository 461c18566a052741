ophfsk model lattice lag of every code
.include $ROOT/benches/supply.inc
vinp srcp 0 dc 0.9 ac 0.5
vinn srcn 0 dc 0.9 ac -0.5
rsp srcp inp 200
rsn srcn inn 200
vclk clk 0 0
vth th 0 0
xdut vdd 0 inp inn ibias clk t2 t1 t0 th data ophfsk_rx

.control
set num_threads=1

* the trim pins are driven from the corner's own supply, as the logic drives them
op
let supply = v(vdd)
set supply = $&supply

* code bits {TRIM2, TRIM1, TRIM0, TRIMH}
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level2 = $supply * floor($code / 8)
  let level1 = $supply * (floor($code / 4) - 2 * floor($code / 8))
  let level0 = $supply * (floor($code / 2) - 2 * floor($code / 4))
  let levelh = $supply * ($code - 2 * floor($code / 2))
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  alter vth dc = $&levelh
  ac lin 1 80meg 80meg
  let angle = 180 / pi * cph((v(xdut.app) - v(xdut.apn)) / (v(xdut.prep) - v(xdut.pren)))
  echo phase80_code$code = $&angle
end
.endc
