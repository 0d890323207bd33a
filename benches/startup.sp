LNA start-up from a supply ramp, against the operating point at full supply
* IN and OUT each see the fixture's 1 nF block and 50 ohm port to ground, so the LNA's own bias sets them.
.param tramp=1u
Vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Cb1 in port1 1n
R1 port1 0 50
Cb2 out port2 1n
R2 port2 0 50
Xdut in out vdd 0 lna

* KLU solves the extracted netlist, with its decoupling array, about twice as fast as the default solver, and
* the printed figures agree.
.options klu
.control
* OPERATING POINT
op
let idd_op = -i(vsup)
let idd_op_ma = idd_op * 1000
print idd_op_ma
let branch_ratio = v(xdut.sr) / v(xdut.nr)
print branch_ratio
set opplot = $curplot

* The two ramps and the worse of their ratios are those of every startup bench.
.include startup_ramps.inc
.end
