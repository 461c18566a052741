ophfsk lattice lag near the centre for every code of the search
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
op
let supply = v(vdd)
set supply = "$&supply"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level2 = floor($code / 8)
  let level1 = floor($code / 4) - 2 * floor($code / 8)
  let level0 = floor($code / 2) - 2 * floor($code / 4)
  let half = $code - 2 * floor($code / 2)
  let level2 = level2 * $supply
  let level1 = level1 * $supply
  let level0 = level0 * $supply
  let half = half * $supply
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  alter vth dc = $&half
  ac lin 13 70meg 82meg
  let lag = -180 / pi * cph((v(xdut.xcore.app) - v(xdut.xcore.apn)) / (v(xdut.prep) - v(xdut.pren)))
  wrdata codes_lag$code lag
end
.endc
