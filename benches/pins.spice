* trim pins, driven through 1 kohm like a tester's pin driver
.param trim3=1 trim2=0 trim1=0 trim0=0
vtrim3 t3 0 {trim3*vdd}
vtrim2 t2 0 {trim2*vdd}
vtrim1 t1 0 {trim1*vdd}
vtrim0 t0 0 {trim0*vdd}
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k

* supply, ramped from supply_start in transients; a start at vdd keeps
* the operating point, which a transient takes at its time-zero value
.param ramp=10n supply_start=0
vsupply vdd 0 dc {vdd} pwl(0 {supply_start} {ramp} {vdd})
