Differential pair pair_nmos_w2_l0p5_abba: input offset and Id/gm in a resistor-loaded stage at 100 uA
* GA is held at 0.7 V, and the loop drives GB until the drains are equal, so the input offset is V(GB) - V(GA).
* The 8 kohm loads drop 0.4 V at the 50 uA of each side, which leaves the drains at 0.8 V.
.param itail=100u rload=8k vcm=0.7
Vsup vdd 0 {vdd}
Vin ga 0 {vcm}

* LOADS
Vsense_a vdd la 0
Rla la da {rload}
Vsense_b vdd lb 0
Rlb lb db {rload}

* TAIL
Itail s 0 {itail}

* LOOP
* A gain of 1e4 about GA, clamped to 0.2 V: unclamped, Newton can settle on a false point with GB hundreds of volts
* below ground. The node set starts it at the balanced point.
Bloop gb ga v = 0.2 * tanh(5e4 * (v(db) - v(da)))
Istep da db dc 0
.nodeset v(gb)={vcm} v(da)={vdd - rload * itail / 2} v(db)={vdd - rload * itail / 2} v(s)=0.25

Xdut da db ga gb s 0 pair_nmos_w2_l0p5_abba
.include pair_analyses.inc
.end
