ophfsk slicer alone, 1 mV decisions behind the filter's output
vdd vdd 0 {vdd}

* 16 decisions of +1 or -1 mV at the multiplier's output common mode, each level set
* 20 ns after the previous clock edge
vbit bit 0 pwl(0n 1 120n 1 121n -1 320n -1 321n 1 420n 1 421n -1 520n -1 521n 1 820n 1 821n -1
+ 1120n -1 1121n 1 1220n 1 1221n -1 1320n -1 1321n 1 1520n 1 1521n -1)
bsp srcp 0 v = 1.17 + 1.29 * ({vdd} - 1.6) + 0.5m * v(bit)
bsn srcn 0 v = 1.17 + 1.29 * ({vdd} - 1.6) - 0.5m * v(bit)

* filter output: its 20 kohm series arm and 0.75 pF shunt MIM on each side
rinp srcp inp 20k
rinn srcn inn 20k
cinp inp 0 0.75p
cinn inn 0 0.75p

* clock rises at 100 ns and every 100 ns after
vclk clk0 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clk0 clk 500

xdut vdd 0 inp inn clk data slicer

* checker input and its wire
cdata data 0 5f

.tran 0.05n 1.7u 0 0.05n

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n
let threshold = supply / 2

* DATA at each falling clock edge against the level the decision was made on; the
* delay is taken where DATA must change, and counts as a whole period where it did not
let errors = 0
let delay_max = 0
let previous = 0
let previous_out = 0
let decision = 0
while decision lt 16
  let edge = 100n + decision * 100n
  let sample = edge + 50n
  meas tran level find v(bit) at=$&edge
  meas tran out find v(data) at=$&sample
  let wrong = abs((out gt threshold) - (level gt 0))
  let errors = errors + wrong
  if decision gt 0
    if (level gt 0) ne (previous gt 0)
      let delay = 100n
      if (out gt threshold) ne (previous_out gt threshold)
        let before = edge - 5n
        meas tran delay trig v(clk) val=$&threshold td=$&before rise=1 targ v(data) val=$&threshold td=$&before cross=1
      end
      if delay gt delay_max
        let delay_max = delay
      end
    end
  end
  let previous = level
  let previous_out = out
  let decision = decision + 1
end
let delay_ns = delay_max * 1e9
echo errors = $&errors
echo delay_ns = $&delay_ns
.endc
.end
