Differential pair pair_pmos_w2_l0p5_abbaabba: input offset and Id/gm in a resistor-loaded stage at 100 uA
* The tail comes from VDD and the loads go to ground. GA is held at 0.4 V, and the loop drives GB until the drains
* are equal, so the input offset is V(GB) - V(GA). The 8 kohm loads drop 0.4 V at the 50 uA of each side.
.param itail=100u rload=8k vcm=0.4
Vsup vdd 0 {vdd}
Vin ga 0 {vcm}

* LOADS
Rla da la {rload}
Vsense_a la 0 0
Rlb db lb {rload}
Vsense_b lb 0 0

* TAIL
Itail vdd s {itail}

* LOOP
* Raising GB takes current from B and so lowers V(DB), as in the NMOS benches, so the loop keeps their sign.
Bloop gb ga v = 0.2 * tanh(5e4 * (v(db) - v(da)))
Istep da db dc 0
.nodeset v(gb)={vcm} v(da)={rload * itail / 2} v(db)={rload * itail / 2} v(s)=0.95

Xdut da db ga gb s vdd pair_pmos_w2_l0p5_abbaabba
.include pair_analyses.inc
.end
