LNA small-signal figures with a bond-wire lead in VDD and in VSS: supply current, S-parameters, noise figure and stability
* Each lead is 1 nH and 0.2 ohm, a pad and its bond wire to the board. The supply and both 50 ohm ports are on the
* board's ground, so the LNA's VSS moves with the current in its lead. The leads' resistance is noisy, as the wire's is.
Vsup vdd_board 0 {vdd}
Ldd vdd_board vdd_wire 1n
Rdd vdd_wire vdd 0.2
Lss vss vss_wire 1n
Rss vss_wire 0 0.2
Vs1 source1 0 dc 0 ac 2
Rs1 source1 port1 50 noisy=0
Cb1 port1 in 1n
Cb2 out port2 1n
Rs2 port2 source2 50 noisy=0
Vs2 source2 0 dc 0 ac 0
Xdut in out vdd vss lna
.include rf_analyses.inc
.end
