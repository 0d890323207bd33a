LNA start-up from the zero-current state of the bias core, with the supply already at its value
* IN and OUT each see the fixture's 1 nF block and 50 ohm port to ground, as in the startup bench.
Vsup vdd 0 dc {vdd}
Cb1 in port1 1n
R1 port1 0 50
Cb2 out port2 1n
R2 port2 0 50
Xdut in out vdd 0 lna

* STUCK CORE
* The transient's operating point is solved with the core's PMOS gate PC at VDD and its NMOS gate NG at VSS, and
* both nets are let go at time zero. On the extracted netlist .ic reaches only the labelled piece of each net, and
* without uic the wiring brings the other pieces along while that point is solved.
.ic v(xdut.pc)={vdd} v(xdut.ng)=0

* WINDOW
* 250 steps of 20 ns. With its start-up device the core runs within 2 ns of the release, and the supply current is
* within 0.1 % of its final value after 1.6 us, as the 1 nF blocks charge (design notes, Stuck state).
.param tstep=20n steps=250
.csparam tstep={tstep} tstop={tstep*steps}

* KLU solves the extracted netlist, with its decoupling array, about twice as fast as the default solver, and
* the printed figures agree.
.options klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* OPERATING POINT
* .ic holds only the operating point of a transient, so op finds the running state.
op
let idd_ma = -i(vsup) * 1000
let nr_v = v(xdut.nr)
wrdata stuck_op.txt idd_ma nr_v

* RELEASE
* The post script reads the supply current and the voltage across RB, which carries one core branch.
tran $&tstep $&tstop
let idd_ma = -i(vsup) * 1000
let nr_v = v(xdut.nr)
wrdata stuck.txt idd_ma nr_v
.endc
.end
