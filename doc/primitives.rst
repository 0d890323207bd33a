Layout primitives
=================

RF transistor
-------------

The RF transistor is a row of gate fingers over one active area, with shared source and drain diffusion between
them. Every finger runs into a poly gate bar on the source side, which carries a continuous row of contacts under a
Metal1 bar, and ends 0.18 um past the active area on the drain side (Gat.c). A Metal1 strap at each end of the bar
carries the gate port. A gate bar on the drain side would couple each gate to its drain: in the LNA's M1 it carried
2.6 of the 5.1 fF between gate and drain wiring, and in P1 2.5 of 6.2 fF (extractions of the cells alone, not kept),
which the input stage and the load multiply. The finger fed from one end has four times the poly resistance of one
fed from both, which the kit's extraction does not see (section RF transistor fmax, input resistance and wiring). A
cell with a drain column tied to the gate, such as the mirror, keeps a bar at each end. Source and drain columns are contacted
over the full finger width. Each rises through two Via1 cuts to Metal2 at the end that faces its bus, and beyond
them its Metal1 narrows to the contact's width, so that a source and a drain column face each other on narrow Metal1
alone along the finger. That halves the drain-to-source capacitance that the extraction finds in the columns (49.0 fF
to 19.3 fF in ``rf_nmos_w2_nf79``, an extraction of the cell alone that is not kept). The source columns run down to
a source bus 0.3 um below the gate bar and the drain columns run up to a drain bus above the fingers. The drain bus
sits where it would stand 0.3 um above a second bar, so a cell has the same size whether a column is tied to its
gate or not.

The contacts sit at exactly the minimum distance to the gate (Cnt.f), so the finger pitch is the gate length plus
0.38 um. A finger must be at least 0.42 um wide, so that its Metal1 column meets the area rule (M1.d). With dummies, a poly line is drawn 0.07 um
beyond each end of the active area (Gat.d) and tied through its own contact and via to the source bus. The NMOS has a
ptap strip below the source bus. The PMOS sits in its own n-well with a 1 um ntap strip, because a narrower ntap fails
NBL.a in the kit's deck.

Guard ring
----------

The ring is a closed loop of ptap (0.3 um wide) on the substrate, or of ntap (1 um wide) in an n-well that covers
the whole group. It sits 0.6 um outside every drawn shape of the group and carries one row of contacts under Metal1 all
the way round. The Metal1 of the ring extends 50 nm past the contacts on every side, because the kit deck treats each
contact at a Metal1 corner as an endcap (M1.c1). The device inside a ring is drawn without its own bulk strip, and
the ring's label (VSS or VDD) is its bulk port.

rppd array
----------

The array is a row of equal rppd units, each a straight body of unsalicided p+ poly with a contacted poly head at
each end, and one more unit at each end of the row as a dummy. The units sit 0.6 um apart. Magic draws the SalBlock
flush with the body ends, so each head's row of contacts sits exactly 0.2 um beyond the body (Rppd.c, a minimum and
a maximum at once). Metal1 over the heads joins the units in series, alternating between top and bottom heads, or
in parallel, with a bar across all top heads and one across all bottom heads. Both heads of each dummy are tied by
Metal1 to a ptap strip below the row, whose label VSS is also the bulk port of every unit. Magic does not write
EXTBlock (111/0) for rppd, so the builder adds one rectangle over all poly of the row, 0.18 um outside it (Rppd.d),
to the GDS after Magic. The ptap strip is kept 1 um from the heads so that its pSD stays clear of that EXTBlock
(EXTB.c).

The schematic lists each unit as its own ``rppd`` instance and each dummy as an instance with all three terminals
on VSS. The hand value of a unit is 260 ohm per square of body plus 35 ohm um per head divided by the width, the
sheet and head figures of the kit's rppd model at tt.

cap_cmim array
--------------

The array is a grid of equal cap_cmim units on one Metal5 bottom plate, 1.2 um apart. The plate encloses every unit
by 0.6 um (MIM.c) and runs 1.5 um further below the grid, where the bottom-plate port MINUS is labelled. Each unit
is covered by its own MIM contact area, so Magic places the TopVia1 cuts 0.36 um inside the MIM edge (MIM.d), and
one TopMetal1 plate over the whole grid joins the top plates and carries the port PLUS. The units are drawn without
Magic's ``guard`` option, which would turn them into cap_rfcmim. A grid narrower than 1.64 um in either direction is
refused, because its TopMetal1 plate would break TM1.a. The schematic lists each unit as its own ``cap_cmim``
instance, top plate first.

Current mirror
--------------

The mirror is an RF transistor row in which pairs of fingers around a shared drain column belong either to the
reference or to the output device, so the ratio is set by finger count and both devices see the same finger width,
length and surroundings. The reference pairs are spread evenly over the row and placed mirror-symmetric about its
middle wherever the counts allow it. The output drains run up to the Metal2 drain bus (OUT). Each reference drain
column stops short of that bus and lands through Via1 on the upper Metal1 gate bar, which makes the reference
diode-connected. The gate straps carry the port REF. Dummy poly lines at both ends are tied to the source bus, as in
the RF transistor. A reference finger count must be even, and the ratio must give an even whole number of output
fingers.

Figures
-------

Area and wiring capacitance come from ``signoff run signoff/primitives.toml`` with RC extraction, on the commit that
contacts the RF transistor's fingers from the source side alone.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring capacitance (fF)
   * - ``rf_nmos_w1_nf4``
     - 14.2
     - 2.9
   * - ``rf_nmos_w2_nf8``
     - 28.2
     - 6.5
   * - ``rf_nmos_w5_nf50``
     - 221.8
     - 49.0
   * - ``rf_pmos_w1_nf4``
     - 20.3
     - 3.0
   * - ``rf_pmos_w2_nf8``
     - 37.0
     - 6.6
   * - ``rf_pmos_w4_nf24``
     - 116.3
     - 22.5
   * - ``ring_rf_nmos_w1_nf4``
     - 27.6
     - 3.0
   * - ``ring_rf_nmos_w5_nf50``
     - 269.0
     - 49.6
   * - ``ring_rf_pmos_w2_nf8``
     - 76.2
     - 7.0
   * - ``rppd_w2_l6_p2``
     - 85.4
     - 9.6
   * - ``rppd_w1_l19_s2``
     - 132.5
     - 16.6
   * - ``rppd_w1_l20_s4``
     - 210.3
     - 24.5
   * - ``cmim_w6_l6_1x2``
     - 125.3
     - 4.9
   * - ``cmim_w10_l10_2x2``
     - 535.4
     - 13.6
   * - ``cmim_w18_l18_2x2``
     - 1532.2
     - 28.0
   * - ``mirror_nmos_w1_l1_nf4_x1``
     - 57.8
     - 9.6
   * - ``mirror_pmos_w2_l1_nf2_x2``
     - 71.1
     - 9.7
   * - ``mirror_pmos_w4_l0p3_nf2_x16``
     - 206.3
     - 36.4

The values of the passive arrays are compared with the hand values in the tests. The simulated figures below come
from the schematic of each cell in ngspice with the kit's typical models, using the decks of the tests (a DC current
at 1 V for the resistors, the admittance at 1 MHz for the capacitors), on the commit that adds this note.

.. list-table::
   :header-rows: 1

   * - cell
     - use in the LNA
     - hand value
     - simulated
   * - ``rppd_w2_l6_p2``
     - Rf
     - 407.5 ohm
     - 405.2 ohm
   * - ``rppd_w1_l19_s2``
     - Rb3
     - 10.02 kohm
     - 9.90 kohm
   * - ``rppd_w1_l20_s4``
     - bias resistor
     - 21.08 kohm
     - 20.83 kohm
   * - ``cmim_w6_l6_1x2``
     -
     - 109.9 fF
     - 109.9 fF
   * - ``cmim_w10_l10_2x2``
     - gate filter
     - 606.4 fF
     - 606.4 fF
   * - ``cmim_w18_l18_2x2``
     - Cc
     - 1956 fF
     - 1956 fF

The resistors simulate 0.6 to 1.2 % under the hand value. Part of that is the 6 nm by which the model widens the body.

The fT bench forces 4 mA into the drain of ``rf_nmos_w5_nf50`` with the gate tied to the drain for DC, as M1 is
biased under its feedback resistor, and finds the frequency where the short-circuit current gain falls to one. The
figures come from ``signoff sim signoff/primitives.toml rfmos --corner C``, on the extracted netlist and with
``--schematic``. The specification row of our own asks for at least 20 GHz, ten times the upper band edge.

.. list-table::
   :header-rows: 1

   * - corner
     - Vgs (V)
     - fT extracted (GHz)
     - fT schematic (GHz)
   * - tt
     - 0.560
     - 24.8
     - 26.9
   * - ss_hot
     - 0.584
     - 24.0
     - 26.6
   * - ff_cold
     - 0.541
     - 25.4
     - 27.0

Layout parasitics take 8 to 10 % off fT at every corner. The extracted figures are those of ``signoff run
signoff/primitives.toml`` with the fingers contacted from the source side alone, which raised them by 0.4 to 0.5 GHz
against the cell with two gate bars.

RF transistor fmax, input resistance and wiring
-----------------------------------------------

Three goals of our own hold ``rf_nmos_w5_nf50`` beyond its fT, as stretch rows of ``signoff/primitives.toml``. They
ask for an fmax of at least 55 GHz at the fT bench's bias, at most 1.5 ohm of input series resistance, Re(1/y11) at
1 GHz with the drain AC-shorted, and at most 90 fF of wiring capacitance on G, D and S.

The two-port bench ``benches/rfmos_twoport.sp`` biases one copy of the cell as the fT bench does, with 4 mA forced
into the drain and the gate tied to it, and holds two more copies at that Vgs = Vds through VCVS. A 1 V AC source
drives the gate of one copy and the drain of the other, so their port currents are the Y parameters with the source
grounded. We use ideal sources in place of the fT bench's 1 F shorts, because the admittance of such a capacitor at
hundreds of GHz leaves the small port currents to rounding. The sweep runs from 100 MHz to 1 THz at 40 points a
decade. The post script ``python3 -m locwell.rfmos_post`` computes Mason's unilateral gain at every point,

.. code-block:: text

   U = |y21 - y12|^2 / (4 (Re y11 Re y22 - Re y12 Re y21))

and gives fmax as the first frequency where U falls to 1, interpolated in log U against log frequency.
The run fails if U never falls to 1 in the sweep, if it starts at or below 1, or if its denominator is not positive
before the crossing. Re(1/y11) is read at the 1 GHz point of the same sweep.

The wiring bench is a command, ``python3 -m locwell.wiring rf_nmos_w5_nf50``, that reads the extracted netlist. It
sums every capacitor of the cell's subcircuit that has at least one end on G, D or S or on one of their pieces
(``NET__*``). A capacitor between two of those nets, or between two pieces of one, is counted once. Capacitors to B
are counted, because the ptap strip ties the substrate to B in this cell, so the capacitance of the nets to the
substrate lands on B. The device's own capacitance is in the model (the overlap capacitance and the junctions of the
extracted AD, AS, PD and PS) and not among the capacitors, so it is not counted. A missing netlist, a capacitor that
does not read, a net that is not a port or a net without a capacitor fails the run, and so the bench fails on the
schematic. The cell is extracted once, so the sum is the same at every corner.

The extracted figures come from ``signoff run signoff/primitives.toml`` on the commit that contacts the fingers from
the source side alone, and the schematic ones from ``signoff sim signoff/primitives.toml rfmos_twoport --schematic
--corner C``.

.. list-table::
   :header-rows: 1

   * - corner
     - fmax extracted (GHz)
     - fmax schematic (GHz)
     - Re(1/y11) extracted (ohm)
     - Re(1/y11) schematic (ohm)
     - wiring (fF)
   * - tt
     - 38.3
     - 170.3
     - 3.921
     - 0.401
     - 49.0
   * - ss_hot
     - 38.0
     - 173.9
     - 3.919
     - 0.401
     - 49.0
   * - ff_cold
     - 38.6
     - 171.4
     - 3.924
     - 0.401
     - 49.0

The wiring goal is met, and fmax and Re(1/y11) miss theirs at every corner. With two gate bars, the drawing before
this one, the cell gave 48.0 to 49.0 GHz, 2.30 ohm and 54.5 fF. The bar on the drain side was taken out for the LNA,
where it coupled each gate to its drain (LNA design notes, Closure on the extraction), and the cell's own figures
were not held against that.

Of the 49.0 fF of wiring, 27.5 fF lies between D and S along the fingers, 8.5 fF between the gate bar and B, 5.5 fF
between G and S, 2.7 fF between G and D and 5.0 fF between D or S and B. The sum equals the wiring capacitance that
signoff reports for the cell, since every capacitor of this cell touches G, D or S. ``tests/test_wiring.py`` holds
the sum to a netlist of our own with one known capacitor of each kind.

The extraction joins the G label to the gate node of all 50 fingers by one resistor, 3.27 ohm. With it shorted, the
bench gives Re(1/y11) = 0.65 ohm and fmax = 84 GHz (a run of the bench on an edited copy of the extracted netlist,
not kept). The rest is the model's own gate resistance, 0.40 ohm (RINT of the kit's ``sg13g2_lv_nmos_psp`` over the
area of a finger, 20.0 ohm a finger, with 50 in parallel), which the schematic reads exactly, and about 0.25 ohm from
the source and drain wiring.

The extracted figure is optimistic. The kit's Magic extraction style gives poly no sheet resistance, so neither the
fingers nor the poly bar carry any resistance in it. The hand value of the gate network from the labelled strap,
from the kit's typical figures of ``sg13g2_typ.itf`` (Metal1 0.110 ohm/sq, GatPoly 7.0 ohm/sq, 15 ohm a poly
contact) and the drawn geometry, is 7.13 ohm.

- The 0.2 um Metal1 gate bar on the source side is fed from the labelled strap alone. It counts 0.40 ohm of lead to
  the first finger, 4.54 ohm for its 25 um span loaded evenly by the fingers and 0.20 ohm for its row of 74
  contacts, 5.14 ohm in all.
- Each finger is fed from that end alone, through one 0.18 um endcap (9.69 ohm) and a third of the finger along the
  channel (89.7 ohm). The 50 fingers in parallel give 1.99 ohm.

``tests/test_rfmos_bench.py`` computes the hand value from the drawn cell and the kit's files and holds the bench,
run on the schematic behind a resistor of that value, to it within 1 %. Note that the LNA feeds both gate straps of
M1 and M2 from its IN bus, which quarters the bar's share there.

The hand formula fmax = fT / (2 sqrt(Rg (gds + 2 pi fT Cgd))) with fT = 24.8 GHz from the fT bench, Rg = 3.92 ohm,
Cgd = 123.2 fF (120.5 fF in the device and 2.7 fF of wiring) and gds = 2.53 mS gives 42.5 GHz. The bench reads 10 %
under it, because the resistance of the drain wiring raises Re(y22) with frequency. The gate resistance costs most
of fmax. The test holds the bench to this formula within 10 % on the schematic stand-in above, and the fT that the Y
parameters give to that of the fT bench within 1 %.

We drew wider gate wiring on the cell with two bars, at the same area, and did not keep it. The upper Metal1 bar grew
to the drain bus's edge (0.55 um), the lower one under the source bus (1.05 um), and each strap took Metal2 and Via1
along its length. That gave 52.6 GHz and 1.80 ohm at the worst corner, with 59.3 fF of wiring, still short of both
goals, and all eighteen cells passed DRC and LVS (``signoff run signoff/primitives.toml --only drc,lvs,pex,spec`` on
the changed cells). In the LNA the same cells cost 0.033 dB of S21 and 0.022 GHz of bandwidth at ss_hot, because the
wider upper bar coupled each gate to its drain more, and the lower bar alone cost 0.008 dB and 0.007 GHz (``signoff
sim signoff/lna.toml rf`` on those layouts, not kept). The two goals stand in ``signoff/pending`` with their figures.
