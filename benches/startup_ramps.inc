* RAMP IN 1 US
* Without uic each transient starts from the operating point at 0 V, as a real power-up does.
* Each run lasts 20 us past its ramp, and drift_fast and drift_slow print how much the current moves over the last 10 us.
* The step only bounds the time step, which the truncation error sets through the ramp and the start-up. A bound of a
* fifth and a hundredth of the ramp gives the final current of ten times finer bounds within 1e-5 (design notes,
* Bench timing), in a fifth of the time.
tran 200n 21u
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
tran 1u 120u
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
