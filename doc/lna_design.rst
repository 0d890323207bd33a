LNA design notes
================

The LNA is not drawn yet. Its circuit, bias, sizing method and verification plan are those of the architecture,
and these notes will hold the design point, the operating point and the figures of each run once they exist. Until
then they hold the rules that the LNA must be built to beyond the architecture, with the pending row that keeps each
one open.

Supply lead and decoupling
--------------------------

The follower M3 draws its signal current from VDD. The second review of the plan estimated from the sizing
relations, without a simulation, that at the planning point this current is about 50 mA per volt at IN, so a 5 nH
supply lead (63 ohm at 2 GHz) would move VDD nearly as much as OUT, and VDD returns to X through P1. We therefore build
the LNA with these rules.

- The tile carries its own VDD-to-VSS decoupling in cap_cmim, placed between the supply pins and M3.
- The gate filter capacitors of P1 and P2 return to VDD, never to VSS, so a moving supply does not reach X through
  the full gm of P1.
- The datasheet states the largest supply-lead inductance at which every binding row still holds.
- The rf bench and a supply-ramp transient are also run with that inductance in series with VDD.

Pending row: ``locwell:bench:supply_lead``.

Slow silicon at the low supply
------------------------------

The headroom table of the architecture applies at the worst corner at 1.08 V, and the startup rows cannot show a
starved bias, because they compare the ramped current with an operating point that is starved as well. We add these
cases.

- The crossings include ss with rppd and cap_cmim wcs at 1.08 V, at -40 C and at 85 C.
- At each of them a bench prints Vds minus Vdsat of every transistor, and the margins are held to the headroom table
  (80 mV for M1, M2, M3, P1 and P2, and 50 mV for the bias core and its mirrors).

Pending rows: ``locwell:study:crossings`` and ``locwell:lna:headroom``.
