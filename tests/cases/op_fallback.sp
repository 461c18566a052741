steep inverter loop for the operating-point log cases
vdd vdd 0 1

* the loop's one solution lies at mid-rail; at a gain of 1e8 newton, gmin and source stepping all
* miss it and ngspice falls back to a transient op, at 1e7 source stepping finds it
b1 x 0 v = 0.5 + 0.5 * tanh({gain} * (0.5 - v(y)))
r1 x y 1k
c1 y 0 1p
.param gain=1e8
.tran 0.1n 20n

.control
set num_threads=1
run
print v(y)[0]
.endc
.end
