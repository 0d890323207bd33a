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

rsil array
----------

The rsil array is the rppd array drawn in silicided n+ poly, the kit's rsil: the same units, gaps, heads, dummies,
connections and ptap strip, with each body marked for rsil in place of rppd. Its heads keep the rppd array's contacts
0.2 um from the body, over the 0.12 um of Rsil.b, so that both arrays have one head. Magic writes EXTBlock round an
rsil body itself (Rsil.e), inside the rectangle that the builder adds over all poly of the row. The body's width and
length must each be at least 0.5 um (Rsil.a and Rsil.f). The hand value of a unit is 7 ohm per square of body plus
4.5 ohm um per head divided by the width, the figures of the kit's rsil model at tt.

The sheet rises by 3100 ppm/K against the rppd's 170 ppm/K, so from 27 C to 85 C a unit gains 18 %, which the LNA
uses in its feedback resistor (LNA design notes, Silicided share of Rf). The schematic names the kit's ``rsil`` for
every unit and dummy. In the extracted netlist Magic writes each body with ``postsim=1``, which leaves the model's
head resistance out, and puts the heads in as wiring resistors of about 5 ohm each at a 1 um width (5.03 ohm in the
extracted ``rsil_w1_l10_s2`` of ``signoff run signoff/primitives.toml``), which carry no temperature coefficient and
no corner.

The three cells pass DRC, LVS and RC extraction in ``signoff run signoff/primitives.toml``, with areas of 13.4, 76.2
and 343.6 um2. ``tests/test_rsil_array.py`` holds the simulated resistance of each within 5 % of the hand value, and
the ratio of 85 C to 27 C for ``rsil_w1_l10_s2`` within 2 % of 1.18, the model card's 3100 ppm/K over 58 K.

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

Differential pair
-----------------

The pair holds two equal devices A and B in one or two rows, each row a run of units over one active area. A unit is
two fingers with their drain column between them and a source column at each side, and neighbouring units share
their sources. Every drain strip therefore serves two fingers of one device, and A and B get the same count of
strips. With single fingers on shared diffusion, a one-row ABBA gives A two drain strips against one for B (finding
15 of the design review). A dummy finger ends each row at both sides, with a source column beyond it. Its gate is
tied by Metal1 to the ring, so it stays off, and LVS drops it as a shorted device.

An A unit's fingers join on a poly bar below the row, contacted at the unit's middle, and its drain leaves the row
upward on Metal2 to the DA bus. A B unit is the same drawing turned over: the gate bar above, the drain down to the DB
bus. The gate contacts reach their buses (GA below DB, GB above DA) on Metal1 risers, so on each side of the row the
drain bus is the near one and the gate bus the far one. All four buses run the full length of the row, so each net
passes over every finger. They are 0.4 um wide, and 0.24 um lies between the two on each side and between the far
buses of two rows (M2.e). The sources rise in the middle of each column through Via1 and Via2 to a Metal3 bus over
the row. A ptap ring (VSS) or an ntap ring in an n-well (VDD) surrounds the pair, 0.6 um outside it, and is its
bulk.

The one-row pairs are mirror images of themselves about the middle of the row. In the two-row pair (ABBA over BAAB)
each net's two buses are joined by a Metal3 strap beside the rows: S on both sides, DA and GB on the left, DB and GA
on the right. Turned by half a turn with A and B exchanged, the rows, buses and straps land on themselves, so DA has
the wiring of DB and GA that of GB. The second row ties its dummies' gates above the row for the same reason. Tests
check both symmetries on every drawn shape.

The schematic gives A and B as one device each with all their fingers, and each dummy as a one-finger device with
gate and bulk on the supply and both diffusions on S. The one-row pairs tie their dummies below the row, beside the DB
bus, which gives DB a little more capacitance than DA.

.. list-table::
   :header-rows: 1

   * - cell
     - rows
     - fingers of A and of B
     - area (um2)
   * - ``pair_nmos_w2_l0p5_abba``
     - ABBA
     - 4 of 2 um at L = 0.5 um
     - 78.3
   * - ``pair_pmos_w2_l0p5_abbaabba``
     - ABBAABBA
     - 8 of 2 um at L = 0.5 um
     - 177.6
   * - ``pair_nmos_w2_l0p5_abba_baab``
     - ABBA over BAAB
     - 8 of 2 um at L = 0.5 um
     - 191.2

The areas come from ``signoff run signoff/primitives.toml`` on the pairs with their buses 0.24 um apart, where each
passed DRC and LVS. Section Figures gives
their wiring capacitance.

DRC and LVS cannot see where a finger lies. With the units of ``pair_nmos_w2_l0p5_abba`` drawn as BABA (the patch
``tests/faults/swapped_finger_order.patch``), the cell still passed both, with the same devices and ports, in
``signoff run --only drc,lvs`` on a build with the patch applied. That pair's centroids then lie one unit pitch (1.76 um) apart, which only a check of
the drawn geometry finds.

Figures
-------

Area and wiring capacitance come from ``signoff run signoff/primitives.toml`` with RC extraction, on the commit that
contacts the RF transistor's fingers from the source side alone.
The rows of the decoupling arrays come from ``signoff run signoff/primitives.toml --only drc,lvs,pex`` on the
commit that adds their resistor column. Their wiring capacitance lies mostly between the gate buses and the VSS
wiring around them, in parallel with the gates. The rows of the pairs come from ``signoff run
signoff/primitives.toml`` on the pairs with their buses 0.24 um apart.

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
   * - ``decap_w10_l1_nf16_r1_rppd_w8_l1p38_p2``
     - 618.3
     - 87.8
   * - ``decap_w10_l1_nf40_r2_rppd_w8_l1p145_p2``
     - 1989.4
     - 356.0
   * - ``decap_w10_l1_nf80_r5_rppd_w10_l0p5_p9``
     - 7940.9
     - 1774.5
   * - ``pair_nmos_w2_l0p5_abba``
     - 78.3
     - 11.1
   * - ``pair_pmos_w2_l0p5_abbaabba``
     - 177.6
     - 20.6
   * - ``pair_nmos_w2_l0p5_abba_baab``
     - 191.2
     - 28.9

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

Decoupling array
----------------

The decoupling array holds the LNA's supply against the 1 nH and 0.2 ohm of each probed supply lead. Its
capacitance is the gate of thin-oxide ``sg13_lv_nmos`` fingers, with source, drain and bulk on VSS, and its damping
is a set of rppd in parallel between VDD and the gates of every row. cap_cmim gives 1.5 fF/um2, and the 51 pF cell
below gives 6.5 fF/um2 of its own area.

.. list-table::
   :header-rows: 1

   * - port
     - drawn as
   * - VDD
     - bus along the top edge, the full width of the cell, on Metal2, Metal3 and Metal4
   * - VSS
     - bus along the bottom edge, the same

The cell is a clean rectangle with its lower left corner at the origin, so that the LNA can place it flat as a band
between its bias row and its top VDD rail. The parameters are the finger width W, the gate length L, the fingers per
row n (even), the rows, the width w and length l of each rppd, the rppd per row p and the bus height (3 um unless
given). The width is n (L + 0.38 um) + w + 3.56 um, and the height is rows (W + 1.42 um) + 2 bus + 0.96 um.

Each row is split into two halves of n/2 fingers with a column of rppd between them, in the middle of the cell. A
half is, from the bottom, a poly gate bar of 0.3 um with a row of contacts under a Metal1 bar, the fingers over one
active area W high, and a ptap strip 0.3 um high, 0.4 um above the active area. The Metal1 bar carries a row of Via1
along its length to the row's Metal2 gate bus, which covers the whole row from the bar to 0.16 um past the active
area and from 0.3 um inside the left edge of the cell to 0.3 um inside the right. The source and drain columns are
contacted along the finger and run up on Metal1 into the ptap strip's Metal1, so every N+ area lies within W + 0.4 um
of a substrate tie, and every row above the first has a second strip below it.

The column holds p rppd bodies of w along the row and l across it, stacked in the middle of the gate bus. Their pads
alternate between the gate and VDD, from a gate pad at the bottom. A pad between two bodies is 0.56 um high and holds
a single row of contacts, 0.2 um from the body on either side (Rppd.c), so two bodies share it. Every pad carries a
Metal1 strip and a row of Via1 along its length. The gate pads land on the gate bus. Each VDD pad lands on a Metal2
island 0.71 um high that the gate bus clears by 0.24 um (M2.e), and the island rises through two rows of Via2 to the
VDD spine. The spine is Metal3 and Metal4 over the column, w + 0.36 um wide, from the VDD bus down to the lowest row.
It lies under the middle of the VDD bus, where Magic puts the port. The column must fit in the gate bus: p l + (p - 1)
0.56 um + 0.86 um, plus 0.645 um for the island and the gate's Metal2 above it when p is odd and the top pad is VDD,
may not exceed W + 0.64 um. At W = 10 um and l = 0.5 um that allows nine rppd a row.

An EXTBlock rectangle covers the column and keeps 1 um from every active area. Each half row carries one Metal3 VSS
strap, 6 um wide, for every 8 um of its length, evenly spaced, and each strap lands on every ptap strip of its half
through a Via1 and Via2 pad and runs down into the VSS bus. The buses keep 0.6 um from the rows and the spine from
the VSS bus, because a gate bus is wider than 10 um at W = 10 um, and so is the spine of the 51 pF cell (M2.f,
M3.f).

The schematic gives each row as one ``sg13_lv_nmos`` of n fingers and its p rppd as instances with their bulk on VSS.
Magic writes one device per finger, and LVS matches them after it merges the fingers of a row and the rppd of a row,
and compares the sizes of both kinds of device.

Choices and hand figures
~~~~~~~~~~~~~~~~~~~~~~~~

We draw W = 10 um. A row loses 1.42 um of height to the gate bar, the tap strip and the Metal2 space, so the active
area fills 87.6 % of the row pitch at 10 um against 77.9 % at 5 um, and the farthest N+ point lies 10.4 um from its
strip, about half of LU.b. The finger pitch is L + 0.38 um, so L = 1 um puts 72 % of the row length under gate, and
the channel and the poly add little resistance.

The LNA needs about 50 pF behind 1 ohm, and a single rppd at each end of a row cannot reach that. At its shortest
(0.5 um, Rppd.e) and as wide as the row, an rppd is 19 ohm, so five rows give 1.9 ohm before any wiring. Shared pads
pack the bodies at a pitch of l + 0.56 um, whether they are stacked along the row or across it. We stack them across
the row in one column in the middle for three reasons:

- Each gate pad runs straight into the gate bus on both sides, and each VDD pad straight up into the spine, so
  neither net needs a Metal2 comb or a line back to a spine at the side of the cell.
- The spine lies under the port. In the earlier layout, with an rppd at each end of every row and a spine down each
  side, Magic's port in the middle of the VDD bus cost about 0.29 ohm of run along the bus to the two spines.
- One column and one spine take less width than two. The 51 pF cell is 123.96 um wide for 80 fingers a row, within
  the 115 to 125 um band in which the LNA places it.

The VSS straps are 6 um wide instead of 2 um. In the earlier layout that took the VSS share of the 50 pF cell from
0.34 to 0.13 ohm (an extraction with the wider straps, not kept), at no cost in area.

- Channel. The inverted channel has a sheet resistance of 1/(u C (Vg - Vt)). With u = 0.0456 m2/Vs (UO of the
  model card, the low-field mobility), C = 13.0 fF/um2 and Vg - Vt = 1.2 - 0.22 V (Vt of a 10 um by 1 um finger at
  tt in ngspice), it is 1721 ohm/sq. A finger fed from both edges along its length takes a twelfth of its 0.1 square,
  14.3 ohm, or 28.7 ohm at half that mobility. The 400 fingers of the 51 pF cell give 0.036 to 0.072 ohm. The kit's
  quasi-static PSP model leaves this resistance out. It gives a finger only RINT over its area, 1.30 ohm, and one
  finger in ngspice shows 1.34 ohm of Re(Z) at 1 GHz.
- Poly. GatPoly of 7.0 ohm/sq over a finger fed from its bar takes a third of 10 squares and its 0.18 um endcap,
  24.6 ohm a finger and 0.062 ohm for the 400. Magic's extraction gives poly no resistance.
- Together the channel and the poly add 0.10 to 0.13 ohm to the 51 pF cell that neither the schematic nor the
  extraction holds. That is 10 to 13 % of its 1 ohm, so its true series resistance at tt is likely 1.10 to 1.14 ohm.
  They add 8 to 11 % to the 2 pF cell and 4 to 5 % to the 10 pF cell.
- Time constant. 53 ohm of channel and poly over the 130 fF of a finger is 7 ps, so the array is a lumped capacitor
  at 1 GHz.
- Capacitance. Cox is 3.9 e0 / 2.2404 nm = 15.41 fF/um2 from TOXO and EPSROXO of ``sg13g2_lv_nmos_psp``, which gives
  2.466, 12.33 and 61.65 pF over the drawn gate areas of 160, 800 and 4000 um2. The model gives a 10 um by 1 um finger
  129.7 fF at 1.2 V, 12.97 fF/um2 or 0.84 Cox with its overlaps.
- Series resistance. Each rppd is 260 ohm per square of body and 35 ohm um at each end over its width, the kit's
  figures at tt, and all of them are in parallel: 53.60, 45.96 and 20.00 ohm a unit, 26.80, 11.49 and 0.4444 ohm
  for the three cells.

The series resistance of the 2 pF and 10 pF cells is about 1.3 sqrt(L / C) with the 1 nH of the lead: 30 ohm for
2 pF and 13 ohm for 10 pF. The 51 pF cell is held at 1 ohm instead, from the study of the LNA on its probed tile
(``make decoupling``). Each ohm costs about 0.018 dB of S21 at 1 GHz at ss_hot there, and with much less than its
0.44 ohm of rppd the lead resonance is not damped enough (LNA design notes, Supply lead).

Cells and bench figures
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - width x height (um)
     - gate area (um2)
     - hand rppd (ohm)
   * - ``decap_w10_l1_nf16_r1_rppd_w8_l1p38_p2``
     - 33.64 x 18.38
     - 160
     - 26.80
   * - ``decap_w10_l1_nf40_r2_rppd_w8_l1p145_p2``
     - 66.76 x 29.80
     - 800
     - 11.49
   * - ``decap_w10_l1_nf80_r5_rppd_w10_l0p5_p9``
     - 123.96 x 64.06
     - 4000
     - 0.4444

The benches ``benches/decap_2p.sp``, ``decap_10p.sp`` and ``decap_lna.sp`` hold each cell between a source at {vdd}
and ground. The analyses in ``benches/decap_analyses.inc`` write the DC current and the impedance Z between VDD and
VSS at 1 GHz, once at the supply and once after the source is set to 1.08 V. The post script ``python3 -m
locwell.decap_post`` gives C = -1 / (2 pi f Im Z) and the series resistance Re Z, the capacitance at 1.08 V over
that at the supply, and the leakage. A missing or garbled record, a value that is not finite, a record away from 1
GHz, a reactance that is not capacitive, a resistance or a leakage that is not positive fails the run.

The figures below come from ``signoff sim signoff/primitives.toml decap_2p decap_10p decap_lna`` on the extracted
cells. The leakage row runs at 1.32 V and 85 C with each corner's process.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - C (pF)
     - series R (ohm)
     - C(1.08 V) / C(1.2 V)
     - leakage at 1.32 V, 85 C (uA)
   * - ``decap_2p``
     - tt
     - 2.061
     - 30.00
     - 0.992
     - 0.198
   * - ``decap_2p``
     - ss_hot
     - 1.975
     - 32.26
     - 0.991
     - 0.053
   * - ``decap_2p``
     - ff_cold
     - 2.156
     - 27.85
     - 0.994
     - 0.718
   * - ``decap_10p``
     - tt
     - 10.25
     - 12.99
     - 0.992
     - 0.988
   * - ``decap_10p``
     - ss_hot
     - 9.82
     - 13.92
     - 0.991
     - 0.265
   * - ``decap_10p``
     - ff_cold
     - 10.72
     - 12.11
     - 0.994
     - 3.59
   * - ``decap_lna``
     - tt
     - 51.31
     - 1.003
     - 0.992
     - 4.94
   * - ``decap_lna``
     - ss_hot
     - 49.19
     - 1.027
     - 0.991
     - 1.33
   * - ``decap_lna``
     - ff_cold
     - 53.69
     - 0.982
     - 0.994
     - 17.9

Every row of ``signoff/primitives.toml`` on these benches is met at every corner. The capacitance ratio at 1.08 V
binds at 0.9 and the others are goals of our own: at least 90 % of the nominal capacitance, the series resistance
within 25 % of 30 and 13 ohm and within 10 % of 1 ohm, and a leakage of at most 0.5 uA per pF of 2, 10 and 50 pF.
The ss_hot corner leaks least because the model's ss oxide is 4 % thicker.

On the schematic (the same command with ``--schematic --corner tt``) the capacitance is 2.019, 10.07 and 50.37 pF
and the series resistance 26.79, 11.48 and 0.4467 ohm. The extraction reads about 2 % more capacitance, because
Magic writes a device per finger, which the model reads 3.0 % above one device of n fingers, less the overlap that
the kit's post-layout switch takes off. Its wiring adds 3.21, 1.51 and 0.557 ohm, most of it in Magic's contact and
via resistance at the pads and the tap strips. In the 51 pF cell, shorting the extracted resistors of one net at a
time in the bench's deck takes 0.19 ohm off for VDD, 0.16 ohm for the gate nets and 0.23 ohm for VSS (edited copies
of the extracted netlist, not kept), so the rppd carry 45 % of its series resistance. About 0.1 ohm of the VSS share
is the run along the VSS bus to the port in its middle (by hand, 62 um each way of 3 um Metal2 to Metal4 at Magic's
0.088 ohm/sq, fed evenly along its length). The LNA joins the buses to its rails along their length, so it will see
less of it. We set the rppd sizes for the tt figures on the extraction.

A bench on the extracted 51 pF cell at tt (``signoff sim signoff/primitives.toml decap_lna --corner tt -j 1``) takes
4.7 s, with the extraction and both runs of the deck, at 1.2 V and 27 C and at 1.32 V and 85 C. One run of ngspice
takes 0.5 s. The 2 pF and 10 pF benches take 1.9 s and 2.6 s.

Second methods
~~~~~~~~~~~~~~

``tests/test_decap.py`` runs the three benches on the schematics at tt, at 1.2 V and 27 C and at 1.32 V and 85 C.

- Capacitance against Cox times the drawn gate area, both read from the kit's files when the test runs, within 15
  %. This misses: the benches give 0.816 to 0.819 of it, 18 % under, and the test stands as an expected failure. The
  model's capacitance in inversion lies under Cox by the poly depletion and the depth of the inversion charge. The
  SG13G2 Process Specification gives the oxide as 2.65 nm (TGOXPW, section 2.16, measured from Cox), which gives
  13.03 fF/um2, near the model's 12.97.
- Capacitance against one 10 um by 1 um finger in ngspice times the finger count, within 5 %. This holds at 0.970 to
  0.973. The rest is the model's reading of n fingers as one device.
- Series resistance against the hand value of the rppd above, within 5 %. This holds within 0.1 % for the 2 pF and
  10 pF cells and at 0.5 % over it for the 51 pF cell, whose rppd are at the shortest length.
- Leakage at 1.32 V and 85 C against a 10 um by 10 um device in ngspice at the same point, 1.047 nA/um2, scaled to
  the drawn gate area, within a factor of 2 either way. The benches give 1.18 times the scaled figure for all three
  cells, because a 1 um finger has ten times the gate edge per area of the square device and the model's gate current
  includes the overlaps.
- The decks on a stand-in of 1 ohm in series with 50 pF beside 1 Mohm give exactly that impedance and 1.2 uA.

The tests of the post script cover a reactance and a resistance just on either side of zero in each record, a
leakage likewise, the ratio with the higher capacitance at either voltage, a record off 1 GHz by more than the
rounding, each record missing, with a short row, a word, a NaN or an infinity, two rows or none, and another header.

Inversion at 1.08 V
~~~~~~~~~~~~~~~~~~~

Vt of a finger is 0.22 V at tt, so at 1.08 V the gate stays 0.86 V above it. The capacitance at 1.08 V is 0.991 to
0.994 of that at 1.2 V at every corner on the extraction, well within the 10 % of the row.

Oxide rating at 1.32 V
~~~~~~~~~~~~~~~~~~~~~~

The SG13G2 Process Specification, Rev. 1.2 (``libs.doc/doc/SG13G2_os_process_spec.pdf`` in the kit), section 2.1
NMOS, heads the thin-oxide NMOS table with VGS of at most 1.65 V at 125 C, as do sections 2.2 PMOS and 2.3 iNMOS.
Section 1 gives the thin oxide for 1.2 V logic. The gate at 1.32 V and 85 C is within that rating, at 80 % of its
voltage. The document gives no lifetime for the oxide at a voltage.

Differential pair benches
-------------------------

Each pair is measured in a resistor-loaded stage with an ideal 100 uA tail, 50 uA a side. Two 8 kohm loads drop
0.4 V, so the NMOS drains sit at 0.8 V with the loads to VDD and the PMOS drains at 0.4 V with the loads to ground
and the tail from VDD. GA is held at 0.7 V for the NMOS pairs and at 0.4 V for the PMOS pair, which puts S at 0.26 V
in the ABBA pair, 0.30 V in the two-row pair and 0.99 V in the PMOS pair on the schematics. A loop of gain 1e4
drives GB until the drains are equal, so the input offset is V(GB) - V(GA) at this one operating point. The decks
are ``benches/pair_abba.sp``, ``benches/pair_abbaabba.sp`` and ``benches/pair_abba_baab.sp``, and they share their
analyses in ``benches/pair_analyses.inc``.

The loop is a behavioural source, clamped to 0.2 V about GA by a tanh, and a node set starts every operating point
at the balanced one. Without them, a plain VCVS of that gain let Newton settle on a false point with GB hundreds of
volts below ground. We run with reltol = 1e-6, because the default of 1e-3 leaves V(GB) uncertain by up to 0.7 mV.

Id/gm comes from the same loop. A current source from DA to DB is stepped to +1 uA and to -1 uA. With the drains
held equal, each step moves the offset by 2 step / gm, so

.. code-block:: text

   gm = 4 step / (offset(+step) - offset(-step))

and Id is the current in the A load at the balanced point. The drains stay at their common level through the steps,
so gds does not enter. On the schematics, Id/gm from the steps is within 0.1 % of Id over the gm that the model
reports for device A (tests/test_pair_post.py). A 2 mV source planted in series with gate A comes out as an offset
of +2 mV, or of -2 mV with the source reversed, for the NMOS and the PMOS decks alike.

Pelgrom estimate
~~~~~~~~~~~~~~~~

The post script ``python3 -m locwell.pair_post`` gives a second figure for the sigma of the offset. It reads the
kit's mismatch parameters at run time from
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib``.

.. list-table::
   :header-rows: 1

   * - device
     - delvto_mm (V um)
     - factuo_mm (um)
     - dw_mm (nm)
     - dl_mm (nm)
   * - sg13_lv_nmos
     - 0.0039
     - 0.005
     - 4
     - 2
   * - sg13_lv_pmos
     - 0.0022
     - 0.0033
     - 4
     - 2

The model card (``sg13g2_moslv_mod_mismatch.lib``) gives each instance a threshold shift and a current factor with
sigma delvto_mm and factuo_mm over the root of m l w in um2. It also draws w and l with the absolute sigmas dw_mm
and dl_mm. For n fingers of width W and length L a device, the difference of two devices referred to the input is

.. code-block:: text

   sigma(Vos)^2 = 2 (delvto^2 / (n W L)
                     + (Id/gm)^2 (factuo^2 / (n W L) + (dw / W)^2 / n + (dl / L)^2 / n))

The post script takes polarity, W, L and n from the name of the pair cell in the run's ``cells.spice``, and Id/gm
from the deck. It prints ``pelgrom_mv`` and ``offset_ratio``, the offset of the sample over the estimate, so the
sigma of offset_ratio over the samples is the simulated sigma over the estimate. The threshold term is 93 % of the
variance in the PMOS pair and 98 to 99 % in the NMOS pairs. The edge terms treat each finger as its own draw, as in
the extraction, where every finger is an instance. The schematic gives each device as one instance, so there dw and
dl are drawn once for the device. Against the schematic, the estimate is then 1 to 2 % low for the NMOS pairs and
11 % low for the PMOS pair, where the current-factor terms weigh more. The shift of the threshold with L is not in
the estimate. A missing or garbled table or kit parameter, a value that is not finite, a current or gm that is not
positive, or run cells with no pair or with two fails the run.

Capacitance on the inputs and outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The command bench ``python3 -m locwell.pair_caps CELL`` reads the extracted netlist and sums every capacitor with an
end on a piece of DA, DB, GA or GB, to ground or coupling. It prints ``da_db_ratio`` and ``ga_gb_ratio``, DA over DB
and GA over GB. The rules for a capacitor are those of the wiring bench. A coupling capacitor between DA and DB
counts on both. A net that is not a port, carries no capacitor or sums to zero fails the run. On an extraction of
``pair_nmos_w2_l0p5_abba`` kept in ``tests/fixtures``, the sums agree within 1e-4 with the capacitance that an
ngspice AC run at 1 MHz sees at each port with the others grounded and the devices left out.

Figures
~~~~~~~

The offset rows are stretch rows with 40 fixed-seed mismatch samples at tt. The goal on the sigma of the offset is
the Pelgrom estimate plus 30 %, rounded to two figures, and offset_ratio must lie within a factor of 1.3 of one
either way, 0.77 to 1.3. An estimate on twice the simulated gate area would give 1.41 and one on half of it 0.71, so
both would miss. Both capacitance ratios must lie within 0.95 to 1.05. The extracted figures below come from
``signoff run signoff/primitives.toml`` on the pairs with their buses 0.24 um apart, where every pair row is met, and
Id/gm, the estimate and the schematic figures from ``signoff sim signoff/primitives.toml BENCH --samples 40``, the
latter with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - cell
     - Id/gm (mV)
     - Pelgrom (mV)
     - sigma extracted (mV)
     - ratio extracted
     - sigma schematic (mV)
     - ratio schematic
     - goal (mV)
   * - ``pair_nmos_w2_l0p5_abba``
     - 85.3
     - 2.787
     - 3.008
     - 1.079
     - 2.137
     - 0.767
     - 3.6
   * - ``pair_pmos_w2_l0p5_abbaabba``
     - 107.5
     - 1.140
     - 1.041
     - 0.913
     - 0.880
     - 0.772
     - 1.5
   * - ``pair_nmos_w2_l0p5_abba_baab``
     - 67.0
     - 1.963
     - 2.202
     - 1.122
     - 1.498
     - 0.763
     - 2.6

With 40 samples, the sigma is known to about 11 %. The three schematics take the same seeds, and their devices draw
in the same order, so their ratios of 0.76 to 0.77 are one low draw and not three. The same commands with
``--samples 400`` give ratios of 1.010, 1.018 and 0.966 on the extraction, on the pairs with their buses 0.24 um
apart, and 1.017, 1.041 and 1.020 on the schematics. Without mismatch, the extracted pairs have offsets of +0.181,
-0.052 and -0.008 mV (the deck of the first sample of that ``signoff run``, rerun in ngspice with the kit's typical
corners in place of the mismatch ones).

.. list-table::
   :header-rows: 1

   * - cell
     - DA (fF)
     - DB (fF)
     - GA (fF)
     - GB (fF)
     - da_db_ratio
     - ga_gb_ratio
   * - ``pair_nmos_w2_l0p5_abba``
     - 3.191
     - 3.188
     - 4.087
     - 4.006
     - 1.0011
     - 1.0204
   * - ``pair_pmos_w2_l0p5_abbaabba``
     - 5.850
     - 5.846
     - 7.467
     - 7.386
     - 1.0006
     - 1.0110
   * - ``pair_nmos_w2_l0p5_abba_baab``
     - 8.710
     - 8.710
     - 11.503
     - 11.503
     - 1.0000
     - 1.0000

The capacitance figures come from the benches ``pair_abba_caps``, ``pair_abbaabba_caps`` and ``pair_abba_baab_caps``
in ``signoff run signoff/primitives.toml`` on the pairs with their buses 0.24 um apart. The cell is extracted once,
so they are the same at every corner. The two-row pair is its own image under the half turn, and its two drains and
two gates carry equal capacitance to the printed digits. The one-row pairs tie their dummies' gates below the row,
beside the A gate bars and the DB bus, which puts GA 1 to 2 % over GB. Before the second row's dummies were tied
above it, the two-row pair read 0.9913 for DA over DB.

Geometry check
--------------

RC extraction cannot see a ring that is missing or a finger out of its place, so ``python3 -m
locwell.checks.geometry`` reads the GDS files with KLayout, with the layer numbers taken from the kit's layer table
at run time. Its nets run from diffusion, taps and poly through the contacts and every metal and via, with the
labels on each metal's text layer. The substrate and the wells join nothing, and poly under PolyRes is cut, so no
net passes through a resistor.

A ring is a closed loop of ptap (Activ with pSD outside NWell) or ntap (Activ in NWell without pSD) with a hole.
Its contacts may leave no stretch longer than 400 nm uncovered (Magic's ring corners leave about 340 nm), its Metal1
must go all the way round, every transistor of the cell must lie in the hole of one of its rings, and its Metal1
must reach the supply port by metal: VSS for ptap, VDD for ntap. The module lists how many rings each cell holds
(one in each ring cell and pair, eight in the LNA: one for each of its seven groups with a ring and one round the
block), and a cell with fewer or more closed loops fails.

In a pair, each gate finger belongs to A or B by the port that its gate reaches, GA or GB, and one of its diffusions
must reach the matching drain port. A finger whose gate reaches the ring's supply is a dummy and is not counted, but
each row must end in one at both sides. The centroids of A and B must coincide within 5 nm, one grid step. Every
row must read the same reversed, and a second row must be the first with A and B exchanged. The check also holds
Magic's extraction of each ring cell and pair to the drawing: every bulk on the ring's supply, and the same
transistors by gate, diffusion and bulk net as the fingers found in the GDS.

In ``signoff run signoff/primitives.toml`` the three ring cells and the three pairs pass, each pair with a centroid
offset of 0 nm and mirror symmetric. On its first run the check failed five of the LNA's eight rings: those of rf,
load, output, rb3 and the filters were closed and held their devices, but their Metal1 joined only their own
devices' tap strips, so they reached VSS through the substrate alone. Only the input ring, the bias ring and the
outer ring were tied through the VSS port. The LNA's layout now joins each of the five to a tied neighbour by a
Metal1 bridge (LNA design notes, Layout), and all eight pass. The fault
``removed_guard_ring``, which draws ``ring_rf_nmos_w1_nf4`` without its tap and contacts, fails the ``rings`` row,
and ``swapped_finger_order`` fails ``pair_centroid`` with the two centroids 1,760 nm apart. Both are caught in the
same run.

The checker reads fingers that run along y with rows along x. A pair turned by 90 degrees fails, and that case stays
in ``tests/test_geometry.py`` as an expected failure.

Latch-up and wide-line spacing
------------------------------

We measure two groups of the kit's rules on every built GDS with our own KLayout script, ``locwell/checks/rules.py``,
which ``make rules`` runs on every catalog cell and the LNA. The layer numbers come from the kit's layer table at run
time. A missing GDS, a GDS that does not open, a missing top cell, a cell without shapes on the layers read, or a
layer the table lacks fails the run, as does any negative margin.

LU.b limits the distance from any portion of N+Activ in PWell to a pSD-PWell tie to 20 um. The N+ area is Activ
without pSD or nSD:block, outside NWell and PWell:block, with the gates taken out, and the tie is Activ with pSD
outside NWell and PWell:block. We find the largest distance from any grid point of the N+ area to the nearest tie by
branch and bound over boxes. No point of a box lies farther from the ties than the least, over the ties, of the
distance from the tie to the box's farthest corner. A box whose bound does not exceed the best point found so far is
dropped, and any other box is halved. The figure is exact to the database unit and the table gives the point. The
kit's deck grows the ties by 20 um in 0.5 um octagon steps and flags only N+ shapes that the grown ties do not touch
at all, so an N+ area 0.5 um long whose far end lies 20.01 um away passes there. Our check fails it. Taking the gates
out changes no figure below.

The wide-line spacing rules hold beside a line wider than a given width, where the two lines face each other over a
parallel run longer than a given length:

.. list-table::
   :header-rows: 1

   * - rule
     - metals
     - line wider than (um)
     - run over (um)
     - space (um)
   * - M1.e
     - Metal1
     - 0.3
     - 1
     - 0.22
   * - Mn.e
     - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - M1.f, Mn.f
     - Metal1 to Metal5
     - 10
     - 10
     - 0.6
   * - TM2.bR
     - TopMetal2, outside IND
     - 5
     - 50
     - 5

The wide part of a metal is what remains after it is shrunk by half the width and grown back, so a line exactly at
the width drops out. We measure every spacing of the metal, notches of one shape included, square to the edges where
the common run is at least one database unit over the length, and a spacing counts where one of its two edges runs
along a side of a wide part for more than that length. We look for neighbours up to three times the rule's space,
and a metal with no such pair has no case for that rule. It is neither counted nor failed. TopMetal1 has no such rule
in the kit. TM2.bR is a recommended rule. We check it all the same.

The tests in ``tests/test_rules.py`` draw each case a nanometre either side of its limit and expect the figure and
its place to the nanometre. Besides a wide line beside a narrow one, they hold two wide lines facing each other, a
notch between two wide arms of one shape, and a narrow line whose wide stretch runs 1 or 1.01 um beside its
neighbour. On the cases with a narrow neighbour the kit's deck (tables metal1, metaln, topmetal2 and latchup) flags
exactly the spacing cases that we fail, and none of the latch-up cases that lie partly within 20 um. On the cases of
two wide lines and of the notch, drawn into one layout and run once through the kit's ``run_drc.py`` with the tables
metal1 and metaln, it flags none, not even two 0.4 um lines 0.21 um apart on each of Metal2 to Metal5, while it
flags the 1.01 um wide stretch. The deck measures the metal against its own wide part, and the wide part's sides
then shield the metal's edges that lie on them. The sign-off's drc runs that deck and so does not hold these cases,
and ``make rules`` is the check of these rules that does (``signoff/pending``, ``locwell:tool:wide_spacing``).

The table gives the worst figure of each cell that has a case, in um, with its margin in brackets, from ``make all``
followed by ``make rules`` on the build with the pairs' buses 0.24 um apart. The other cells have no case of either
group: the PMOS cells and the rppd and cap_cmim arrays have no N+ area outside an n-well, and no cell has a case of
M1.f or TM2.bR, since nothing is drawn on TopMetal2 and no Metal1 line is wider than 10 um. The decoupling arrays,
the pairs and the LNA hold Metal2 at exactly the Mn.e space, and the arrays and the LNA at the Mn.f space too. They
pass, with no margin.

.. list-table::
   :header-rows: 1

   * - cell
     - LU.b
     - M1.e
     - Mn.e
     - Mn.f
   * - ``rf_nmos_w1_nf4``
     - 2.680 (17.320)
     - no case
     - no case
     - no case
   * - ``rf_nmos_w2_nf8``
     - 3.680 (16.320)
     - no case
     - no case
     - no case
   * - ``rf_nmos_w5_nf50``
     - 6.680 (13.320)
     - no case
     - no case
     - no case
   * - ``ring_rf_nmos_w1_nf4``
     - 2.220 (17.780)
     - no case
     - no case
     - no case
   * - ``ring_rf_nmos_w5_nf50``
     - 4.380 (15.620)
     - no case
     - no case
     - no case
   * - ``mirror_nmos_w1_l1_nf4_x1``
     - 2.680 (17.320)
     - no case
     - no case
     - no case
   * - ``pair_nmos_w2_l0p5_abba``
     - 3.240 (16.760)
     - no case
     - 0.240 (0.000)
     - no case
   * - ``pair_pmos_w2_l0p5_abbaabba``
     - no case
     - no case
     - 0.240 (0.000)
     - no case
   * - ``pair_nmos_w2_l0p5_abba_baab``
     - 4.240 (15.760)
     - no case
     - 0.240 (0.000)
     - no case
   * - ``decap_w10_l1_nf16_r1_rppd_w8_l1p38_p2``
     - 10.400 (9.600)
     - no case
     - 0.240 (0.000)
     - 0.600 (0.000)
   * - ``decap_w10_l1_nf40_r2_rppd_w8_l1p145_p2``
     - 10.400 (9.600)
     - no case
     - 0.240 (0.000)
     - 0.600 (0.000)
   * - ``decap_w10_l1_nf80_r5_rppd_w10_l0p5_p9``
     - 10.400 (9.600)
     - no case
     - 0.240 (0.000)
     - 0.600 (0.000)
   * - ``lna``
     - 7.840 (12.160)
     - 0.240 (0.020)
     - 0.240 (0.000)
     - 0.600 (0.000)

Antenna check
-------------

The sign-off flow runs no antenna rules, so ``python3 -m locwell.checks.antenna`` runs the kit's own KLayout
antenna deck on every cell of the catalog and on the LNA (``make antenna``, part of ``make check``). Each cell goes
through ``run_drc.py --antenna_only`` on ``build/gds/<cell>.gds`` with the top cell of the same name, in its own
folder ``build/antenna/<cell>``, which is emptied first. Several cells run side by side, with one thread each. The
check reads the deck's report database, ``<cell>_<cell>_antenna.lyrdb``, counts the markers of each rule and prints
a line per cell with the count under each rule that fired anywhere, and the total.

The deck sums, for each gate net, the area of every metal from Metal1 up to the layer in question and divides it by
the net's gate area. Without a protection diode the limit is 200 (Ant.b), and with one it is 20000 (Ant.e). The
limits are read from the kit's ``sg13g2_tech_default.json``. Note that the deck counts any contacted diffusion of
more than 0.16 um2 on the net as a diode, so a gate tied to a drain or source is already protected. Because the
sums are cumulative, a net over the limit at Metal1 is also flagged at every layer above it. Each layer's area is
taken over the net as the layers up to it join it, as the wafer is built, so metal that reaches a gate only through
a higher layer counts from that layer on.

``run_drc.py`` exits 1 on violations, but also on any failure of its own or of klayout, and a deck that stops early
can still leave a report with none of its rules in it (an unreadable rules file does that). A cell therefore passes
only when the deck exits 0 and its report lists all 31 rules of the deck with no marker. A cell counts as violating
only when the deck exits 1, logs that it found violations and its report lists every rule and at least one marker.
Anything else fails the cell and the command: a missing GDS or deck, no report, a report that does not parse, is
about another cell or lacks rules, a marker of an unknown rule, another exit code, or a run longer than 600 s. The
command exits 1 on violations and 2 when a cell could not be checked.

On the build of commit 21d2901, before the LNA had its jumper on G3, ``python -m locwell.checks.antenna`` found every
primitive clean and 37 markers in the LNA under each of Ant.b_TopMetal1 and Ant.b_TopMetal2: the 37 gate fingers of
M3 (2 um by 0.13 um), whose net G3 reaches the TopMetal1 top plate of Cc, at a cumulative ratio of 246. With the
plate joined to G3 through a TopMetal2 jumper (LNA design notes, Antenna) ``make antenna`` finds no marker in any of
the 25 cells of that build, nor in any of the 28 with the rsil arrays and the LNA's silicided share.

.. list-table::
   :header-rows: 1

   * - cells
     - markers on the build of 21d2901
     - markers with the jumper (``make all``, then ``make antenna``)
   * - each of the 24 catalog cells of that build
     - 0
     - 0
   * - ``lna``
     - 74: 37 under Ant.b_TopMetal1 and 37 under Ant.b_TopMetal2
     - 0

The tests in ``tests/test_antenna.py`` draw a gate of 1 um by 0.5 um whose poly runs to one contact under a Metal1
plate 10 um wide, with no diffusion on the net. A plate 10.02 um high gives a ratio of 200.4 and fails Ant.b at all
seven metals, and the deck's own Metal1 ratio in the report agrees with that figure. A plate 9.98 um high (199.6)
passes. The other cases use a stand-in for ``run_drc.py`` and written reports, covering each way that a run can fail.
