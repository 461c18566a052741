* supply and static trim pins
vdd vdd 0 {vdd}
vt2 t2 0 {vdd * floor(trim / 4)}
vt1 t1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt0 t0 0 {vdd * (trim - 2 * floor(trim / 2))}
