Layout primitives
=================

RF transistor
-------------

The RF transistor is a row of gate fingers over one active area, with shared source and drain diffusion between
them. Every finger runs into a poly gate bar at each end, and each bar carries a continuous row of contacts under a
Metal1 bar. A Metal1 strap on each side joins the two bars, so each finger is fed from both ends and the gate
resistance of a finger is a quarter of that of a finger contacted at one end. Source and drain columns are contacted
over the full finger width and rise through Via1 to Metal2. The source columns run down to a source bus below the
lower gate bar and the drain columns run up to a drain bus above the upper one. Each bus is kept 0.3 um clear of the
gate bar beside it to hold the gate-to-drain coupling low.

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

Figures
-------

Area and wiring capacitance come from ``signoff run signoff/primitives.toml`` with RC extraction, on the commit that
adds this note.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring capacitance (fF)
   * - ``rf_nmos_w1_nf4``
     - 14.2
     - 3.8
   * - ``rf_nmos_w2_nf8``
     - 28.2
     - 10.6
   * - ``rf_nmos_w5_nf50``
     - 221.8
     - 106.1
   * - ``rf_pmos_w1_nf4``
     - 20.3
     - 3.8
   * - ``rf_pmos_w2_nf8``
     - 37.0
     - 10.7
   * - ``rf_pmos_w4_nf24``
     - 116.3
     - 44.6
   * - ``ring_rf_nmos_w1_nf4``
     - 27.6
     - 3.9
   * - ``ring_rf_nmos_w5_nf50``
     - 269.0
     - 106.7
   * - ``ring_rf_pmos_w2_nf8``
     - 76.2
     - 11.1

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
     - 0.559
     - 24.3
     - 26.9
   * - ss_hot
     - 0.584
     - 23.6
     - 26.6
   * - ff_cold
     - 0.541
     - 25.0
     - 27.0

Layout parasitics take about 10 % off fT at every corner.
