ophfsk lattice lag against frequency for every trim code
.include $ROOT/benches/supply.inc
vinp srcp 0 dc 0.9 ac 0.5
vinn srcn 0 dc 0.9 ac -0.5
rsp srcp inp 200
rsn srcn inn 200
vclk clk 0 0
xdut vdd 0 inp inn ibias clk t2 t1 t0 0 data ophfsk_rx

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  let level2 = 1.8 * floor($code / 4)
  let level1 = 1.8 * (floor($code / 2) - 2 * floor($code / 4))
  let level0 = 1.8 * ($code - 2 * floor($code / 2))
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  ac lin 33 40meg 120meg
  let lag = -180 / pi * cph((v(xdut.app) - v(xdut.apn)) / (v(xdut.prep) - v(xdut.pren)))
  wrdata lag_code$code lag
end
.endc
