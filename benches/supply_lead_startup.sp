LNA start-up from a supply ramp through a bond-wire lead in VDD and in VSS, against the operating point at full supply
* Each lead is 1 nH and 0.2 ohm to the board, whose ground holds the supply and the 50 ohm ports. The branch ratio is
* taken against the LNA's own VSS, which the current in its lead lifts off the board's ground.
.param tramp=1u
Vsup vdd_board 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ldd vdd_board vdd_wire 1n
Rdd vdd_wire vdd 0.2
Lss vss vss_wire 1n
Rss vss_wire 0 0.2
Cb1 in port1 1n
R1 port1 0 50
Cb2 out port2 1n
R2 port2 0 50
Xdut in out vdd vss lna
.control
* OPERATING POINT
op
let idd_op = -i(vsup)
let idd_op_ma = idd_op * 1000
print idd_op_ma
let branch_ratio = (v(xdut.sr) - v(vss)) / (v(xdut.nr) - v(vss))
print branch_ratio
set opplot = $curplot

.include startup_ramps.inc
.end
