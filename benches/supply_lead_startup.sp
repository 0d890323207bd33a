LNA start-up on the probed tile from a supply ramp through a bond-wire lead in VDD and in VSS
* The ports return to the LNA's own VSS pin, which is the ground node here, and the supply ramps on the board behind
* 1 nH and 0.2 ohm in each lead.
.param tramp=1u
Vsup vdd_board board dc {vdd} pwl(0 0 {tramp} {vdd})
Ldd vdd_board vdd_wire 1n
Rdd vdd_wire vdd 0.2
Lss board vss_wire 1n
Rss vss_wire 0 0.2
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

.include startup_ramps.inc
.end
