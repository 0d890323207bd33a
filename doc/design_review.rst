Design review
=============

This is our own table of the design review held on the plan of the Locwell LNA. It was one round, in which three
reviewers each hunted one kind of fault (ordinary operation, limits and mode changes, budgets). Their numbers come from
short ngspice 45 runs with the kit's models on schematics of the planning point, and nothing was extracted. The
architecture now carries each fix, and no requirement was eased.

At this stage the layout primitives, the sized LNA schematic with its bias core and start-up branch, the sizing
search, the rf, yield and startup benches, the path-gain ratio study, the LNA layout and the faults of the design
point and of the layout are built, and the benches hold the extracted layout. The views do not exist yet. A finding
whose test or run is not in place stays open on a pending row. The extracted figures below are those of ``signoff
run signoff/lna.toml`` at commit cfd3b8b, on the first layout, and on the layout of the second closure round, where
both are given.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 7 26 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sizing search settles below S21
     - The search maximised the figure of merit, which rewards lower power, and held only current, S11 and NF. On a stand-in the figure of merit rose from 1.48 at 5.97 mA (S21 11.9 dB)
       to 1.60 at 3.71 mA (S21 9.85 dB).
     - high
     - Each binding row is a constraint with its design margin at tt and ss_hot, with the current held at ff_hot, and the figure of merit ranks only passing candidates. The fast check
       adds 1 GHz to the two band edges (the architecture, section Sizing method).
     - ``test_candidate_at_11_99_db_is_rejected``, ``test_candidate_at_12_01_ma_is_rejected`` and the ranking tests in ``tests/test_lna_sizing.py``; the full sweep of the
       design point at the four corners in ``doc/lna_figures.rst`` (``python -m locwell.lna.report``). The rf bench holds the S21 row on the schematic at the four corners,
       12.67 dB at ss_hot (``signoff sim signoff/lna.toml rf --schematic``). After extraction it missed at ss_hot with 11.60 dB on the first layout and 11.96 dB after
       the three closure rounds, and holds at the four corners after the gate and P1 feed mends, 12.04 dB at ss_hot (``signoff run signoff/lna.toml``, LNA design
       notes, Closure on the extraction).
   * - 2
     - Planted patches miss their rows
     - With little cancellation (r about 0.2), halving M2 moved NF only from 2.35 to 2.50 dB against a 4 dB limit, while S21 fell from 13.1 to 11.2 dB. Doubling Rf left S11 at -8.3 dB
       (-7.8 dB at ff_cold) but pulled the -3 dB frequency to 1.5 GHz, and opening one via of a multi-via cut leaves the net closed.
     - high
     - Each patch keeps its named entry, gains a second one on the row it does break (s21_1g, bw) and is shown at nominal first. A named entry that does not cross stays pending with its
       measured figure instead of the design being weakened, and the via patch removes all vias of one cut level in the Rf path (the architecture, section Faults).
     - The nominal runs of the Rf and M2 patches at tt on every row (``signoff sim signoff/lna.toml BENCH --schematic --corner tt`` for rf, yield and startup on a patched
       copy), recorded in the LNA design notes (section Faults of the design point), and the faults check of ``signoff run signoff/lna.toml``. ``rf_length_doubled_s11``
       is caught (S11 -6.15 dB at ss_hot) and ``m2_width_halved_s21_1g`` is caught (S21 9.65 dB at ss_hot). ``rf_length_doubled_bw`` (2.02 GHz at ss_hot) and
       ``m2_width_halved_nf`` (3.79 dB at ss_hot) did not cross on the schematic. On the extracted layout (the faults check of ``signoff run signoff/lna.toml`` at commit
       cfd3b8b) ``rf_length_doubled_s11`` (S11 -5.91 dB) and ``m2_width_halved_nf`` (NF 4.14 dB at ss_hot) are caught, and after the closure rounds (S11 -5.95 dB, NF
       4.19 dB) too, while ``rf_length_doubled_bw`` and
       ``m2_width_halved_s21_1g`` could not catch while their rows failed without the fault. On the final layout, where those rows hold, both are caught (1.46 GHz and
       9.28 dB at ss_hot). The via patch leaves out all 11 Via2 cuts at Rf's X end. It failed
       LVS at nominal in a patched copy and is caught by the faults check (LNA design notes, Layout faults).
   * - 3
     - Supply current held at the wrong corner
     - A constant-gm bias on rppd needs the most current where rppd is low and the die is hot. Relative to tt it is 0.93 at ss_hot, 1.06 at ff_cold and 1.27 to 1.29 at 85 C with rppd
       bcs, which turns the planned 10.5 mA at ss_hot into 14.4 mA against the 12 mA limit.
     - high
     - A fourth locked corner, ff_hot (ff, 85 C, rppd and cap_cmim bcs, 1.2 V), holds every row, and the sizing search holds the current there and S21 at ss_hot. If an rppd-referenced
       bias cannot hold both, the bias scheme changes before layout with the reason recorded (the architecture, section Bias).
     - The sizing search holds the current at ff_hot and ff_cold and S21 at ss_hot (``test_candidate_at_12_01_ma_is_rejected``), and the bias decision in the LNA design notes
       records the run: 12.29 dB at ss_hot and 11.32 mA at ff_hot with the rppd-referenced core, short of the 12.8 dB margin (``locwell:lna:margins``). The ff_hot corner of
       ``signoff run signoff/lna.toml`` holds the idd row on the extracted layout with the rf bench, 10.97 mA (11.32 mA on the schematic).
   * - 4
     - Dead start-up branch passes every bench
     - A constant-gm core without a start-up branch, with the planned cap_cmim gate filter, stayed at 72 pA after a 0 to 1.08 V ramp at ss and -40 C. The operating point found the
       running state at 688 uA, and each planned bench started from ``op``.
     - high
     - A startup bench ramps VDD from 0 V without ``uic`` (1 us and 100 us) on the extracted netlist at each corner, at -40 C and 85 C and at 1.08 V and 1.32 V. Two locked rows hold the
       settled current within 2 % of ``op`` and the branch below 1 % of the core current, and a fault patch removes the start-up device.
     - The startup bench (``benches/startup.sp``), whose rows pass on the schematic at every corner and point, and the fault ``startup_removed``. Run at ss, -40 C and 1.08 V
       the fault reads ``settle_ratio`` 1.0000 as the clean design does, because this core's zero-current state is unstable and it starts without its start-up branch (LNA design
       notes, Start-up). The fault is kept and open as ``lna:faults:startup_removed``. On the extracted layout both rows hold at every corner and point (``signoff run
       signoff/lna.toml``, branch ratio 0.0042 at most), and the fault, which now leaves ``su`` out of the layout too, is still not caught.
   * - 5
     - NF source resistor not at 290 K
     - ngspice 45 takes an instance ``temp=16.85`` as an offset and simulates the source resistor at 317 K, which reads NF 0.18 to 0.23 dB high. The 3.01 dB series-resistor reference
       was wrong too, because that resistor sits at the circuit temperature.
     - medium
     - Source and load are ``noisy=0`` and NF = 10 log10(1 + inoise^2/(4 k T0 Rs)) with T0 = 290 K. The reference is a 50 ohm series resistor that must read 10 log10(1 + T/290 K), which
       is 3.09 dB at 27 C and 3.49 dB at 85 C.
     - In ``tests/test_rf_bench.py``, ``test_series_resistor_reads_its_own_noise_at_the_circuit_temperature`` runs the rf bench on a 50 ohm series resistor and reads
       3.086 dB at 27 C and 3.493 dB at 85 C. ``test_source_resistor_at_instance_temperature_fails_the_series_resistor_check`` writes the same check with a noisy source
       resistor at ``temp=16.85``, which reads 3.280 and 3.670 dB and fails it. ``test_noise_figure_of_the_lna_agrees_with_output_noise_over_gain`` compares the bench's NF
       on the LNA with the output noise over the gain from the source.
   * - 6
     - View checks read figures before sign-off writes them
     - ``make check`` ran pytest before ``signoff run``, which alone writes the extracted figures, so the datasheet and model checks compared committed copies with each other. A change
       that moved extracted S21 by 1.5 dB stayed green, and a failing ``signoff run`` stopped make before the pending list was printed.
     - medium
     - The order becomes build, ``signoff run``, then the checks that read the sign-off report, which fail when it is missing or older than the build. The model comparison is a
       ``command`` bench on ``$SIGNOFF_NETLIST`` at each corner, and the pending list is printed whatever the outcome.
     - A test that runs the datasheet check without a report and expects a failure, and the model bench of the Verilog-A view. Neither view exists yet. Held open by
       ``locwell:view:datasheet`` and ``locwell:view:verilog_a``.
   * - 7
     - Bandwidth has no budget
     - Real PMOS loads took the -3 dB frequency from 2.36 GHz to 2.1 to 2.2 GHz, and allowances of 120, 60 and 60 fF on IN, X and OUT took it to 2.00 GHz at ss_hot. Each 100 fF on X or
       G3 costs about 0.15 GHz, and a weak Cc of 0.2 pF passed the corner rule while S21 fell to 10.6 dB.
     - medium
     - The budget gains a bandwidth line, and each sizing candidate carries the node allowances and the real bias and loads. The floorplan asks for M3 and Cc beside M1, the Cc and
       Rb3 corner is at most 10 MHz, and Cc is at least ten times the G3 capacitance. The layout places M3 beside P1, one row above M1, and Cc in a band of its own two rows above M1,
       which X reaches on an 18 um riser, because Cc is wider than M1 and P1 together and over other metal its plate would carry nine times its capacitance.
     - The sizing search's targets (bandwidth 2.3 GHz at tt and ss_hot with the node allowances, the Cc and Rb3 corner, Cc over the G3 capacitance), the tests of its
       bandwidth estimate (``test_one_pole_bandwidth_is_recovered``) and the full sweep in ``doc/lna_figures.rst``. The design point misses the 2.3 GHz margin at ss_hot
       (2.25 GHz by the sweep), listed as ``locwell:lna:margins``. The rf bench holds the bw row on the schematic without the allowances, 2.84 GHz at ss_hot. On the first
       layout the bw row missed at tt and ss_hot (1.94 GHz and 1.81 GHz), with X at 152 fF and OUT at 128 fF against the 60 fF allowances. The loss budget (``make
       loss-budget`` on the extraction of commit 6b4471d and on that of the last ``signoff run signoff/lna.toml``), the layout mends and the search fed from the extraction
       took it to 2.11 GHz at tt and 1.98 GHz at ss_hot, and the gate and P1 feed mends to 2.18 GHz and 2.05 GHz, so the row holds at the four corners (``signoff run
       signoff/lna.toml``, LNA design notes, Closure on the extraction). The floorplan's mends,
       Cc's plates swapped, the IN bus away from the rail and the decoupling array left out, each drawn and run through DRC, LVS and ``signoff sim signoff/lna.toml rf``,
       lost S21 or bandwidth or gained under 0.01 GHz (LNA design notes, Closure on the extraction, Floorplan), and stay listed as ``locwell:lna:floorplan``.
   * - 8
     - CI time budget counts the wrong items
     - On a stand-in with one device per finger and about 2,500 parasitics the rf bench took 1.4 s, but a two-tone transient took about 95 s per tone level at a 10 ps step. The plan had
       allowed under a minute per run and blamed the yield samples for most of it.
     - medium
     - Each bench is timed on the first extracted netlist and the times go in the budget table. The transient stretch rows run at tt in CI and at each corner in the datasheet run, each
       fault has a narrow rebuild, and no binding corner or row is dropped.
     - The timing table in the LNA design notes (section Layout, Bench timing): rf 5.1 s, yield 2.1 to 2.9 s a sample and startup 50 to 62 s a point on the extracted
       netlist at tt, against the planning estimate of 1.4 s for rf. ``signoff run signoff/lna.toml`` took 17 minutes at commit cfd3b8b, of which the faults check ran the
       start-up fault's 16 points one after another for about 13 minutes. ``.ci/run`` on a clean clone of commit 7a81ab6, the final layout, took 1,305 s on 8 cores.
       The startup bench's coarser step bound (39.0 s to 8.2 s a point, the settle ratio within 5e-6) and one ngspice thread in the project's own runs
       then brought ``.ci/run`` to 444 s on 8 cores (commit 0d7aec0) and 898 s pinned to two cores (commit 98c26a7), against the budget of 60 minutes
       (LNA design notes, Layout, Bench timing). No corner, row, sample or fault is dropped.
   * - 9
     - Follower bias cannot hold OUT at 1.08 V
     - With body effect the gate-source voltage of M3 is 0.67 to 0.72 V, so an output window of 0.35 to 0.6 V would need a gate bias of 1.02 to 1.3 V, above the 1.08 V rail.
     - medium
     - Rb3 ties G3 to VDD, which places OUT one gate-source voltage below VDD, about 0.4 V at 1.08 V and 0.5 V at 1.2 V. The gain budget carries the 0.4 dB of S21 that this costs.
     - The operating-point table of ``doc/lna_figures.rst`` (``python -m locwell.lna.report``): OUT at 0.379 to 0.415 V at 1.08 V and 0.455 to 0.493 V at 1.2 V, every
       headroom target met at the four corners at 1.2 V and 1.08 V and at ss, -40 C, 1.08 V. The yield bench at 1.08 V passes 40 of 40 samples on the schematic in
       ``signoff sim signoff/lna.toml yield --schematic`` and 500 of 500 in ``make mc-full`` (``doc/yield_mc_full.rst``). On the extracted layout it passes 40 of 40 in
       ``signoff run signoff/lna.toml``.
   * - 10
     - Yield flag counts a garbled sample as a pass
     - In the ngspice control language a NaN NF makes ``nf gt 4.5`` false, so a flag built from the failing comparison printed pass = 1 for a garbled sample.
     - medium
     - The flag is built only from positive comparisons, pass = (s21 ge 10) times (nf le 4.5), and each sample prints its S21 and NF as figures too.
     - In ``tests/test_yield_bench.py``, ``test_sample_just_inside_both_limits_passes`` (10.01 dB, 4.49 dB) and ``test_sample_just_past_either_limit_fails`` (9.99 dB
       or 4.51 dB, each alone and together) run the yield bench on an amplifier whose S21 and NF are set in closed form. ``test_nan_noise_figure_gives_zero_wherever_it_lies``,
       ``test_nan_s21_gives_zero``, ``test_nan_in_the_noise_spectrum_voids_the_run``, ``test_missing_noise_figure_voids_the_run`` and ``test_missing_s21_voids_the_run``
       put garbled figures in place of the analyses. A copy of the bench with the flag built from failing comparisons, run once against them, passed the NaN cases and
       failed those tests (LNA design notes, Second methods).

Second review of the plan
-------------------------

A later reading of the plan found two more cases. Nothing was simulated for them. Both held for the plan, which now
carries a fix for each.

.. list-table::
   :header-rows: 1
   :widths: 3 40 32 25

   * - No.
     - Case
     - What the plan now carries
     - Covered by
   * - 1
     - Each bench feeds VDD from an ideal source, which hides signal feedback through the supply lead, and no decoupling was planned. At the planning point (Rf 400 ohm, r about 0.2, S21
       12.3 dB) gm3 is about 17 mS and X moves 7 V and OUT 4.1 V per volt at IN, so M3 draws about 50 mA of signal current from VDD. A 5 nH probe lead is 63 ohm at 2 GHz and would move
       VDD by about 3 V, which returns to X through the output conductance and drain capacitance of P1, and through the full gm of P1 when the gate filters return to VSS. The loop can
       then oscillate.
     - On-chip VDD-to-VSS decoupling in cap_cmim and the P1 and P2 gate filters returned to VDD, written into the LNA design notes. The datasheet states the largest supply-lead
       inductance, and the rf bench and a transient run include that inductance.
     - The supply-lead benches on the probed tile: ``supply_lead`` (the rf analyses with 1 nH and 0.2 ohm in each lead) is run by ``signoff run signoff/lna.toml``
       at the four corners, and ``supply_lead_startup`` by ``make supply-lead`` on both ramps. The decoupling is now a damped array of gate capacitance (third review
       below, finding 11). The datasheet's lead inductance waits for the datasheet (``locwell:view:datasheet``).
   * - 2
     - Slow, cold silicon at 1.08 V is checked for neither gain nor headroom. The headroom targets apply at the worst corner at 1.08 V, but no bench prints them. The crossings run ss at
       -40 C without 1.08 V and 1.08 V only with ff at 85 C, and the yield row runs at tt. The startup rows only compare the ramped current with the ``op`` current, so a bias starved in
       both reads 1.00 and passes.
     - The crossings gain ss with wcs at 1.08 V, at -40 C and at 85 C. The Vds minus Vdsat of each device is printed there and held to the headroom table (the architecture, section
       Bias).
     - The crossings run with these cases and the printed margins. The report prints the margins at ss, -40 C, wcs and 1.08 V (``doc/lna_figures.rst``), but the crossings
       are not run with the rf bench yet. Held open by ``locwell:study:crossings``.

Review of the changes for the crossings, the supply lead, the pair and the views
--------------------------------------------------------------------------------

One reviewer read the requirements and the changed plan and worked five cases through it. The LNA design notes and
the tests and runs named below cover findings 11 to 13. The others belong to parts that are not built yet, and each
stays open on a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 7 26 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Undamped decoupling resonates inside the band
     - The two 1 nH leads and an ideal 50 pF across the supply resonate at 0.49 GHz. A sweep of 10 MHz steps held the rows, but one of 1 MHz steps showed S21 0.75 dB
       below the case without leads. Any decoupling from about 3 pF to 1 nF puts the resonance in the band.
     - high
     - The decoupling is damped. The supply-impedance limit is found first with an ideal capacitor and resistor, the array is drawn from thin-oxide gate units behind rppd,
       and the probed bench resolves the resonance with 1 MHz steps from 0.3 to 1 GHz, holding S21 within 0.5 dB of S21 with the leads shorted.
     - The row ``lead_flatness`` of ``signoff run signoff/lna.toml`` at the four corners (largest departure 0.35 dB at ss_hot on the layout of the second crossing round), the study
       ``make decoupling`` (``doc/lna_decoupling.rst``, where an undamped 50 pF departs 0.75 dB), and ``tests/test_lead_post.py``: a departure of 0.51 dB fails and
       0.49 dB passes, as a peak and as a dip, the larger of two corners is reported in both orders, and a closed-form stand-in gives the departure of a series
       resonance within 2e-3 dB.
   * - 12
     - The bias schemes pull the two missing crossings in opposite directions
     - S21 misses at ss, bcs, 85 C and the bandwidth at ss, wcs, -40 C. More Rf buys the first and costs the second, and a reference whose current goes as 1/RB narrows
       the current spread but lowers gm1 Rf with bcs passives.
     - high
     - The bias study judges each scheme on both crossings at equal supply current at ff_hot, and a crossing still short after three recorded rounds is listed with its
       best figure.
     - ``make bias-study`` (``doc/lna_bias_study.rst``, on the design point of commit 4c90c70 with its own extraction's parasitics): at 11.41 mA at
       ff_hot the 1/RB reference gives 11.61 dB at ss, bcs, 85 C and 2.180 GHz at ss, wcs, -40 C against 11.43 dB and 1.895 GHz for the core, and
       no current of the scan reaches 12 dB there. The three recorded rounds of the search over the nine corners (LNA design notes, Rounds over the
       crossings) left both short, 11.46 dB and 1.969 GHz after extraction, and each is listed with its figure and the analysis
       (``locwell:crossing:ss_bcs_hot``, ``locwell:crossing:ss_cold_1v2``). ``tests/test_bias_study.py`` holds the study's spread, its deck variants and
       its second methods (the reference current against the voltage over the resistor's nominal value within 3 %).
   * - 13
     - CI never runs the crossing rows
     - Rows kept in ``signoff/lna_crossings.toml`` run only under ``make crossings``, so a met crossing could fall below its limit while CI stays green.
     - medium
     - A crossing that holds becomes a corner of ``signoff/lna.toml``.
     - The three crossings that hold after the rounds, ``ss_bcs_cold``, ``ff_wcs_cold`` and ``ff_wcs_hot``, are corners of ``signoff/lna.toml``, and
       every rf and startup row runs there in ``signoff run signoff/lna.toml`` and so in CI. The search reads every crossing from the configurations
       and fails its start on one that is missing or named twice (``tests/test_lna_sizing.py``).
   * - 14
     - The datasheet check compares figures that CI does not produce
     - CI runs the transient stretch rows at tt only, so a datasheet with IIP3 and P1dB at every corner would fail or skip six figures.
     - medium
     - CI compares only the figures that it produces, and longer runs are compared with their own committed reports.
     - Not built. Open as ``locwell:view:datasheet``.
   * - 15
     - One-row ABBA pairs get unequal drains, and dummies can be counted as devices
     - With single shared-diffusion fingers one device gets two drain strips and both end dummies, and a checker that assigns fingers by drain net counts the dummies.
     - medium
     - Each letter is a unit of two fingers with its drain in the middle, and the checker assigns fingers by gate net and confirms by drain net.
     - Each letter of the three pairs is a unit of two fingers around its drain, and the units and dummies abut at sources (``tests/test_diff_pair.py``).
       The drain capacitance rows ``pair_*_drain_caps`` hold DA over DB within 5 % on the extraction (``signoff run signoff/primitives.toml``). The geometry
       check assigns each finger by its gate's port, confirms it by its drain's, never counts a dummy and fails on a disagreement or a device with no
       fingers (``tests/test_geometry.py``), and the fault ``swapped_finger_order`` exchanges two units.

Review of the silicided share in Rf
-----------------------------------

Finding 16 is the fault that led to the change. One reviewer who had no part in the change read the requirements
and the plan to put a share of rsil in series with Rf, built and extracted three copies of the layout
(the design point before the change, the share drawn at the point before the change with the rppd units shortened,
and a re-sized point of the plan), ran the schematic with lumped parasitics and worked the cases below. The share
passed DRC and LVS in each copy. Runs that the reviewer did not make: the twotone, compression, yield, 100 us start-up
and stuck-state benches, the probed tile, the antenna deck and a whole ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 7 26 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - S21 missed at ss with typical passives at 85 C
     - Extracted, 11.81 dB against 12 dB. No corner paired ss with typical rppd and cap_cmim, so no bench saw it.
     - high
     - A gating corner ``ss_typ_hot``; Rf gains a silicided share.
     - ``signoff run signoff/lna.toml``: 12.05 dB there.
   * - 17
     - The plan's re-sized point misses the bandwidth after extraction
     - At a point that the search chose with bounds calibrated on the layout before the share, the extraction gave 1.989 GHz at ss_hot, under the 2 GHz row, and 1.935 GHz
       at ss_cold, 0.031 GHz under its listed figure. The evaluation had stood 0.087 and 0.105 GHz above it. About 0.021 GHz of the loss came from a larger Cc.
     - high
     - Draw the share first, extract it, and calibrate the search's bounds on that extraction: the -3 dB frequency from three points must reach 2.095 GHz, S21 a bound
       by temperature, and each listed crossing a floor.
     - The bounds and floors in ``locwell/lna/sizing.py`` with the cases just past each in ``tests/test_lna_sizing.py``. ``signoff run signoff/lna.toml`` on the present
       point gives 2.044 GHz at ss_hot, and ``make crossings`` 1.993 GHz at ss_cold.
   * - 18
     - The extracted share loses the temperature coefficient of its heads
     - Magic writes the rsil with ``postsim=1``, which zeroes the model's head resistance, and adds fixed wiring resistors instead. Rf cut out of the extractions lies over the
       schematic's by 19.0 ohm at -40 C, 15.4 at 27 C and 12.3 at 85 C, where before the change it lay 8 ohm over at every temperature.
     - high
     - Keep the extraction as the judge, since both errors lie on the safe side of the rows that bind, and give the search an S21 bound by temperature. Prefer long units.
     - The S21 bounds of the search (11.87 dB at -40 C against 11.96 dB at 85 C). The design notes, section Silicided share of Rf. No bench of the primitive compares its
       extraction with its schematic over temperature.
   * - 19
     - The corners tie the rsil sheet to the rppd sheet, and the kit's statistics do not
     - The kit's statistical library draws the two sheets apart (sigma 4.67 % and 3.3 %). At ss, 85 C with rppd typical and rsil at its bcs sheet, S21 read 11.888 dB on the
       reviewer's extraction of the share at the point before the change, against 12.024 dB with both typical.
     - high
     - Run the rows with the two sheets set apart, and size for it, or say that the corners cover the sheets together only.
     - Not covered. Listed as ``locwell:lna:rsil_spread`` with the figure of the present point.
   * - 20
     - The fault patches no longer apply, and doubling the rppd units alone is no doubling of Rf
     - Both patches of the feedback path failed to apply. With the rppd units alone doubled, Rf grows 1.75 times and S11 at tt reads -7.85 dB. No fault opens NF.
     - medium
     - Rewrite both; ``rf_length_doubled`` doubles the rppd units and the share, and ``opened_feedback_via`` removes the Via2 area on the share's X end.
     - ``tests/test_lna_layout.py`` applies every patch. The faults check of ``signoff run signoff/lna.toml`` catches ``opened_feedback_via`` by LVS and both entries of
       ``rf_length_doubled``. No fault opens NF.
   * - 21
     - LVS adds series units up by their length
     - One unit of 19 um in the schematic against two drawn units of 9.5 um passes LVS, though the two differ by two heads, about 9 ohm.
     - low
     - A test of the drawn units against the design point.
     - ``tests/test_lna_layout.py``, ``test_silicided_share_is_drawn_with_the_units_and_length_of_the_design_point``.
   * - 22
     - The crossings at 1.08 V and 1.32 V move with the share
     - The plan's point took S21 at ss_cold, 1.08 V from 11.246 to 11.230 dB on the extraction, and the bandwidth at ss_hot, 1.32 V from 2.140 to 2.013 GHz. The
       evaluation also gives S21 under 12 dB at 1.08 V at tt and at every ss corner, which no crossing runs.
     - low
     - Hold ss_cold at 1.08 V to its listed figure in the search, and run the crossings on the drawn point.
     - The floors of ``ss_cold_1v08`` in the search, and ``make crossings`` on the present point (11.18 dB and 1.950 GHz at ss_cold, 1.08 V). The cases that no crossing
       runs are named in the design notes, section Crossings.
   * - 23
     - The plan quoted the evaluation's supply current
     - The plan gave 11.45 mA at ff_hot; the extraction of its point drew 11.85 mA.
     - low
     - Quote the extracted current of the point chosen.
     - The design notes quote ``signoff run signoff/lna.toml``: 11.82 mA at ff_hot.
   * - 24
     - Probed tile not judged at ss_typ_hot
     - 11.985 dB there (``signoff sim``); the decoupling array's current crossed the rails.
     - medium
     - Landings both sides of the VSS port; a VDD feed to the array's spine.
     - ``lead_*`` rows at ss_typ_hot.

The reviewer found no fault in the share's temperature figures (the share moves by 38.7 % from -40 C to 85 C), its
voltage coefficient, its noise (NF moves by 0.05 dB or less), its mismatch (about 0.01 dB of S21), the start-up and
headroom (Rf carries no DC current), S22, S12 and mu, or the capacitance that the placement adds (IN gains 1.3 fF and X
0.1 fF).
