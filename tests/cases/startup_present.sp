LNA start-up from a supply ramp, against the operating point at full supply
* IN and OUT each see the fixture's 1 nF block and 50 ohm port to ground, so the LNA's own bias sets them.
.param tramp=1u
Vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Cb1 in port1 1n
R1 port1 0 50
Cb2 out port2 1n
R2 port2 0 50
Xdut in out vdd 0 lna
.control
* OPERATING POINT
op
let idd_op = -i(vsup)
let idd_op_ma = idd_op * 1000
print idd_op_ma
let branch_ratio = v(xdut.sr) / v(xdut.nr)
print branch_ratio
set opplot = $curplot

* RAMP IN 1 US
* Without uic each transient starts from the operating point at 0 V, as a real power-up does.
* Each run lasts 20 us past its ramp, and drift_fast and drift_slow print how much the current moves over the last 10 us.
tran 20n 21u 0 20n
meas tran idd_mid_fast find i(vsup) at=11u
meas tran idd_end_fast find i(vsup) at=21u
let ratio_fast = idd_end_fast / -{$opplot}.idd_op
print ratio_fast
let drift_fast = abs(idd_end_fast - idd_mid_fast) / abs(idd_end_fast)
print drift_fast
set fastplot = $curplot

* RAMP IN 100 US
alterparam tramp=100u
reset
tran 100n 120u 0 100n
meas tran idd_mid_slow find i(vsup) at=110u
meas tran idd_end_slow find i(vsup) at=120u
let ratio_slow = idd_end_slow / -{$opplot}.idd_op
print ratio_slow
let drift_slow = abs(idd_end_slow - idd_mid_slow) / abs(idd_end_slow)
print drift_slow

* WORSE OF THE TWO
* Each ramp is weighted by its own positive test, so a NaN in either ratio reaches the figure.
let ratio_fast = {$fastplot}.ratio_fast
let far_fast = abs(ratio_fast - 1)
let far_slow = abs(ratio_slow - 1)
let settle_ratio = ratio_fast * (far_fast ge far_slow) + ratio_slow * (far_slow gt far_fast)
print settle_ratio
.endc
.end
