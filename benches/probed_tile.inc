* THE PROBED TILE
* The RF probes land ground-signal-ground on the tile's own VSS pads, so both 50 ohm ports return to the LNA's VSS
* pin, which is the ground node here. The supply sits on the board and reaches VDD and VSS through a pad and a bond
* wire or needle each, 1 nH and 0.2 ohm. The leads' resistance is noisy, as the wire's is.
Vsup vdd_board board {vdd}
Ldd vdd_board vdd_wire 1n
Rdd vdd_wire vdd 0.2
Lss board vss_wire 1n
Rss vss_wire 0 0.2
Vs1 source1 0 dc 0 ac 2
Rs1 source1 port1 50 noisy=0
Cb1 port1 in 1n
Cb2 out port2 1n
Rs2 port2 source2 50 noisy=0
Vs2 source2 0 dc 0 ac 0
Xdut in out vdd 0 lna
