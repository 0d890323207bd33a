# Locwell

Locwell is a Python library of layout primitives for the IHP SG13G2 1.2 V devices, and the analog blocks built from it. The first block is an inductorless noise-cancelling LNA for a wideband receive input, which exists as a sized transistor-level schematic and a layout drawn from the primitives, held on its extracted netlist to its specification by the sign-off benches. The generators write Magic Tcl, Magic writes the `.mag` and GDS, and the schematics come from Jinja2 SPICE templates. Each primitive names its own template and gives the values for it, so the builder renders every cell of the catalog the same way.

## Set-up

```
make          # builds every primitive (GDS, .mag and SPICE schematic) and the LNA's schematic and layout into build/
make check    # builds, runs pytest, runs signoff on both configurations and make node-caps, prints signoff/pending
make sizing   # reruns the LNA sizing search and rewrites design/lna.toml
make mc-full  # runs the yield bench on 500 mismatch samples, extracted and schematic, and rewrites doc/yield_mc_full.rst
make sweep    # runs the path-gain ratio study and rewrites doc/path_ratio_study.csv, .rst and .png
make node-caps   # extracts the LNA and prints the capacitance on IN, X, G3 and OUT against the sizing's model
make extraction  # after signoff run: every row per corner, extracted beside schematic, into doc/lna_extracted.rst
make loss-budget # after signoff run: the rf bench with the wiring taken out or halved, in all and net by net, into doc/lna_loss_budget.rst (FIRST=folder: the first layout's)
make parasitics  # after signoff run: the lumped parasitics of the extraction that feed the sizing, into design/parasitics.toml
make picture     # draws doc/lna_layout.png from the built layout
```

The first two commands are the whole set-up on a machine that has the tools below and a Python 3.11 with `venv`. The first `make` creates `.venv` in the clone and installs the package with its Python requirements (numpy, scipy, jinja2, spicelib, pytest, klayout) into it. matplotlib is not among them, so `locwell/plot.py` draws the study's plot as shapes in a KLayout layout and saves it as PNG through KLayout's layout view, the nearest library that the project has. `make` does this again only when `.venv/installed` is missing or older than `pyproject.toml`. `.ci/run` installs the apt packages that are missing (make, patch, rsync, and python3-venv where `python3 -m venv` fails in a scratch folder) and calls `make check`, which is also the project's test command.

## Tools

The project needs Magic 8.3, ngspice 45, KLayout, netgen and the IHP SG13G2 kit under `PDK_ROOT` (the Makefile sets `PDK=ihp-sg13g2`). It also needs the `signoff` command, which judges DRC, LVS, extraction and the specification table. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `make check` prints.

## Cells

| cell | content |
|---|---|
| `rf_nmos_w1_nf4`, `rf_nmos_w2_nf8`, `rf_nmos_w5_nf50` | sg13_lv_nmos, fingers of 1, 2 and 5 um at L = 0.13 um, ptap bulk strip |
| `rf_pmos_w1_nf4`, `rf_pmos_w2_nf8`, `rf_pmos_w4_nf24` | sg13_lv_pmos in its own n-well with a 1 um ntap strip |
| `ring_rf_nmos_w1_nf4`, `ring_rf_nmos_w5_nf50` | ptap ring on VSS around an NMOS |
| `ring_rf_pmos_w2_nf8` | ntap ring on VDD in an n-well around a PMOS |
| `rppd_w2_l6_p2`, `rppd_w1_l19_s2`, `rppd_w1_l20_s4` | rppd units in parallel or series with a shorted dummy at each end, about 0.4, 10 and 21 kohm |
| `rsil_w0p5_l2_s1`, `rsil_w1_l10_s2`, `rsil_w2_l20_p4` | rsil (silicided n+ poly) units drawn as the rppd arrays, about 46, 158 and 18 ohm, with 3100 ppm/K against rppd's 170 ppm/K |
| `cmim_w6_l6_1x2`, `cmim_w10_l10_2x2`, `cmim_w18_l18_2x2` | cap_cmim units on one Metal5 plate under one TopMetal1 plate, about 0.11, 0.6 and 2 pF |
| `mirror_nmos_w1_l1_nf4_x1`, `mirror_pmos_w2_l1_nf2_x2`, `mirror_pmos_w4_l0p3_nf2_x16` | current mirrors on one finger grid, ratio 1, 2 and 16 by finger count |
| `pair_nmos_w2_l0p5_abba`, `pair_pmos_w2_l0p5_abbaabba`, `pair_nmos_w2_l0p5_abba_baab` | common-centroid differential pairs in units of two 2 um fingers at L = 0.5 um, in one row ABBA, one row ABBAABBA (PMOS) and two rows ABBA over BAAB, in a ring |
| `decap_w10_l1_nf16_r1_rppd_w8_l1p38_p2`, `decap_w10_l1_nf40_r2_rppd_w8_l1p145_p2`, `decap_w10_l1_nf80_r5_rppd_w10_l0p5_p9` | sg13_lv_nmos gate capacitance between VDD and VSS, fingers of 10 um at L = 1 um in rows fed through 2, 2 and 9 parallel rppd a row from a column in the middle, about 2, 10 and 51 pF behind 30, 13 and 1 ohm |

Every RF transistor has its fingers contacted from the source side alone, on a Metal1 gate bar joined to a strap. A cell with a column tied to the gate, such as the mirror, keeps a gate bar at both ends. Source and drain columns rise to Metal2 through two Via1 cuts at the end that faces their bus, and narrow to the contact's width beyond them, so that they face each other on Metal1 alone along the finger; they join a source bus below and a drain bus above the device. The `w2` and larger sizes have a dummy poly line at each end, tied to the source bus. `rf_nmos_w5_nf50` (250 um) is at the scale of the LNA's input transistor.

The transistor ports are D, G, S and B. A ring cell replaces the bulk strip by its ring, so its ports are D, G, S and VSS or VDD. A resistor array has PLUS, MINUS and VSS (its ptap strip), a capacitor array PLUS (TopMetal1, the top plate) and MINUS (Metal5), a mirror OUT, REF (the diode-connected reference drain and the common gate), S and B, a pair DA, DB, GA, GB, S and its ring's VSS or VDD. The builder adds EXTBlock (111/0) to the GDS of each resistor array, because Magic does not write it. The notes Layout primitives describe each cell, and their section Figures gives the cells' figures.

## LNA

The LNA is an inductorless noise-cancelling amplifier for a wideband receive input, with the ports IN, OUT, VDD and VSS. M1 with the feedback resistor Rf, rppd units with a share of silicided poly (rsil) in series, and the PMOS load P1 forms the input stage at X. The auxiliary M2 runs from IN to OUT, and the follower M3 is fed from X through Cc, with Rb3 from VDD and P2 at OUT. A constant-gm core biases P1 and P2, and a start-up branch brings the core up from a supply ramp. Every device is one of the primitive cells.

The design point is `design/lna.toml`, which `make sizing` (`python -m locwell.lna.sizing`) writes. The sizing is a bounded search of 128 candidates from a fixed seed, and each candidate is simulated at the four locked corners, five crossings of the operating range at 1.2 V, ss with typical passives at 85 C and, for its floors alone, ss with wcs passives at -40 C and 1.08 V (1,408 evaluations) in a process pool sized from the machine's cores. A crossing that no configuration names, or a corner named twice, fails its start. A test reruns the search and checks that the file comes out unchanged.

The search is fed from the extraction. `design/parasitics.toml`, which `make parasitics` writes from an extracted netlist, holds the lumped capacitance, coupling and series resistance of IN, X, G3 and OUT and the sizes of the design point that was extracted, where the search starts. The evaluation gives each transistor the form that the extraction writes.

`make lna` writes the schematic and the layout from the design point. The layout generator places the block from a table of rows and device groups and routes it one net family a function. Each device group has a ptap ring, and another ring runs around the block. The supply rails and lines are sized for 12 mA from the current-density table of the SG13G2 process specification. The LNA-scale decoupling array lies as a band along the top edge, with its VDD bus on the top rail, and its VSS returns to the VSS port on TopMetal1. The LNA design notes give the floorplan and the lines in section Layout.

The thesis relations are held in `locwell/lna/relations.py`. The decks and raw-file reading that the sizing, the report and the study share are in `locwell/lna/evaluation.py`, and the reading of an extracted netlist that the node script, the loss budget and the parasitics share is in `locwell/lna/netlist.py`. `python -m locwell.lna.report` simulates the design point at every corner, runs the rf bench there and writes the figures of the design point, which a test regenerates and compares.

The figures are in the LNA design notes, which include the tables that the studies write. Section Figures of the design point holds the report, and section Layout holds the rows after extraction beside the schematic's (Figures after extraction), the crossings of the operating range (Crossings) and the benches with a supply lead (Supply lead). The 500-sample yield on the extraction and on the schematic is the report Yield at 1.08 V, 500 samples, which section Figures on the schematic sums up. The loss budget is in section Closure on the extraction, Loss budget. The notes also give the bias decision, the sizing method, the start-up, the second methods of the benches, the faults, the path-gain ratio study and the three rounds of the closure.

## Sign-off

`make check` runs `signoff run` on two configurations side by side, `signoff/primitives.toml` and `signoff/lna.toml`. Each run prints its verdict on its last line, and section Tools says which verdict is signed off. `signoff help` describes the configuration keys, the checks and the verdicts.

`signoff/primitives.toml` holds the twenty-seven cells with RC extraction at tt, ss_hot and ff_cold, three benches on `rf_nmos_w5_nf50`, one on each decoupling array, two on each differential pair and the geometry check. `benches/rfmos.sp` measures its fT at 4 mA with Vgs equal to Vds, as the LNA's input stage is biased. `benches/rfmos_twoport.sp` gives its Y parameters at the same point, from which the post script `python3 -m locwell.rfmos_post` takes fmax and Re(1/y11) at 1 GHz. The command bench `python3 -m locwell.wiring` sums the capacitance that the extraction adds on G, D and S. The decoupling benches `benches/decap_2p.sp`, `decap_10p.sp` and `decap_lna.sp` share `benches/decap_analyses.inc`, and their post script `python3 -m locwell.decap_post` gives the capacitance and series resistance at 1 GHz from the impedance between VDD and VSS, the capacitance at 1.08 V over that at the supply, and the gate leakage, which a row reads at 1.32 V and 85 C. fT and the decoupling arrays' capacitance ratio at 1.08 V are rows of the specification, and fmax, Re(1/y11), the wiring, the area and the arrays' capacitance, series resistance and leakage are stretch goals.

Each pair bench (`benches/pair_abba.sp`, `pair_abbaabba.sp` and `pair_abba_baab.sp`, sharing `benches/pair_analyses.inc`) holds its pair in a resistor-loaded stage at 100 uA and finds the input offset with a loop that drives GB until the drains are equal, on 40 fixed-seed mismatch samples at tt. Its post script `python3 -m locwell.pair_post` gives the Pelgrom estimate of the offset's sigma from the kit's mismatch parameters and the drawn gate area, and the command `python3 -m locwell.pair_caps` the extracted capacitance on DA over DB and on GA over GB. These are the pairs' own stretch rows.

The geometry check `python3 -m locwell.checks.geometry` reads the GDS files with KLayout. Every ring must be one closed loop of tap with contacts and Metal1 all the way round, hold every device of its cell and be joined by metal to its supply port. In each pair it tells A from B by the ports that each finger's gate and drain reach, and it requires coincident centroids within one grid step, rows that read the same reversed (a second row is the first with A and B exchanged) and a dummy at each row end. It runs on the ring cells, the pairs and the LNA's rings, under the `python3` on the path, which needs the klayout module besides the standard library, and its rows are binding. The faults `removed_guard_ring` and `swapped_finger_order` plant a ring cell without its ring and a pair drawn BABA, which passes DRC and LVS, and each must fail a geometry row.

This configuration carries its own corners and rows, since the lock holds no limits file for the primitives.

`signoff/lna.toml` includes `signoff/lna.limits.toml`, the locked specification of the LNA with its corners, binding rows, start-up rows and stretch rows. It adds four corners of its own, so that the binding rows gate on them too: the crossings of the operating range at 1.2 V that hold every binding row since the sizing took them as corners (ss with bcs at -40 C, and ff with wcs at -40 C and 85 C), and ss with typical rppd and cap_cmim at 85 C (`ss_typ_hot`). That file is an unchanged copy of the project's lock and is not edited here. When the lock changes, the copy is renewed from the project's root with `rsync -rl --exclude pending ../shared/lock/ .`. `.ci/run` does not name the lock's folder. The lock check of `signoff run` compares the copy with the lock, and `signoff lock` makes the same comparison alone. The configuration adds the LNA's layout and schematic with RC extraction, the benches below and the fault entries.

| bench | deck or command | gives |
|---|---|---|
| `rf` | `benches/rf.sp`, post script `python3 -m locwell.lna.rf_post` | every small-signal row at a corner (supply current, S-parameters, the -3 dB frequency, NF, the figure of merit and mu) |
| `yield` | `benches/yield.sp` | S21, NF and the pass flag of one mismatch sample |
| `startup` | `benches/startup.sp` | the settled current after a supply ramp from 0 V, against the operating point |
| `twotone` | `benches/twotone.sp`, post script `python3 -m locwell.lna.twotone_post` | IIP3 from two tones at 1.5 and 1.51 GHz at -30 and -25 dBm each, with a coherent transform, and the slope of the third-order products between the two levels |
| `compression` | `benches/compression.sp`, post script `python3 -m locwell.lna.compression_post` | the input 1 dB compression point at 1.5 GHz from one tone stepped in level during one transient |
| `startup_stuck` | `benches/startup_stuck.sp`, post script `python3 -m locwell.lna.startup_post` | the settled current after the bias core's gates are released from the zero-current point with the supply already up, against the operating point |
| `supply_lead` | `benches/supply_lead.sp` (with `benches/probed_tile.inc` and `benches/lead_analyses.inc`), post script `python3 -m locwell.lna.lead_post` | the rf figures on the probed tile, with 1 nH and 0.2 ohm in each supply lead and the ports on the LNA's own VSS, over the rf sweeps and fine sweeps with 1 MHz steps from 0.3 to 1 GHz, and the largest departure of S21 from S21 with the leads shorted, from 0.1 to 4 GHz |
| `supply_lead_board`, `supply_lead_startup` | `benches/supply_lead_board.sp`, `benches/supply_lead_startup.sp` | the rf bench with the leads and the ports on the board's ground, and the startup bench on the probed tile, read by `make supply-lead` alone |
| `decoupling_study` | `benches/decoupling_study.sp` | the probed tile with an ideal capacitor and series resistor across the supply, read by `make decoupling` alone |
| `headroom` | `python3 -m locwell.lna.headroom` | Vds less Vdsat of each transistor of the signal path and the bias cell at the rf bench's operating point, read by `make crossings` alone |

The rows read the rf, yield, startup, startup_stuck, supply_lead, twotone and compression benches. The rows of the probed tile (`lead_s21_1g`, `lead_bw`, `lead_s11`, `lead_nf`, `lead_stability` and `lead_flatness`) and the stuck-state start-up (`startup_stuck`) are the project's own, written in `signoff/lna.toml` against the specification's limits. The rf and startup rows and `startup_stuck` run on the extracted netlist at the eight corners, the rows of the probed tile at the four locked corners (tt, ss_hot, ff_cold and ff_hot) and at ss_typ_hot, and the yield row and the stretch rows `iip3` and `p1db` at tt alone. The transient benches solve with KLU, about twice as fast on the extraction with its decoupling array, and the compression bench may take 45 minutes (LNA design notes, Bench timing). The post scripts run with the `python3` on the path and need only Python's standard library: the wrdata reading and the command line are in `locwell/lna/post.py`, and the transform of the two large-signal benches is in `locwell/lna/spectrum.py`. After extraction every binding row holds at the eight corners and every row of the probed tile at its five (`signoff run signoff/lna.toml` on the layout with the decoupling array's VDD feed, in the LNA design notes, sections Figures after extraction and Supply lead).

Eight `[[fault]]` entries plant the patches of `tests/faults/`, and each rebuilds the LNA with `make lna`. The Rf length and M2 width patches each have an entry on their named row and one on a second row. The removed start-up device is entered on `startup_settle` and on `startup_stuck`, the opened feedback via on LVS and the cut spacing on DRC.

`signoff/lna_crossings.toml` includes `signoff/lna.toml` and adds the two crossings at 1.2 V that still miss a binding row, which `make crossings` runs with the others, and ss with wcs passives at -40 C and 1.08 V, which the sizing search holds to its floors. Only that target and the sizing search read it, and nothing gates on its three corners.

`signoff/pending` is the one list of what is not met or not built, each item with its figures. It holds the fault entry that is not caught, the stretch rows and goals that miss, the design's margins, the floorplan and the node capacitance that the layout misses, the crossings that miss their rows, the board-ground form of the supply lead, and everything that the specification names and that is not built yet. `make check` prints it at the end, whatever the runs say.

### Make targets

| target | runs | writes | in CI |
|---|---|---|---|
| `all` | `primitives` and `lna` | as those two | yes |
| `primitives` | `python -m locwell.build` on the catalog | `build/gds/`, `build/mag/` and `build/spice/` for every cell | yes |
| `lna` | `python -m locwell.lna.design` and `python -m locwell.lna.layout` on `design/lna.toml` | `build/spice/lna.spice`, `build/gds/lna.gds`, `build/mag/lna.mag` | yes |
| `sizing` | `python -m locwell.lna.sizing`, the search fed from `design/parasitics.toml` | `design/lna.toml`, runs in `build/runs/sizing/` | no (a test reruns the search) |
| `mc-full` | the yield bench on 500 mismatch samples at tt and 1.08 V through `signoff sim`, on the extraction and then on the schematic with the same seeds | `build/mc-full/`, `doc/yield_mc_full.rst` with the yield of each, their worst samples and seeds | no |
| `sweep` | the path-gain ratio study on 45 re-sized points and the design point (`python -m locwell.lna.study sweep`), then its report, which fails on a missing or garbled point | `doc/path_ratio_study.csv`, `.rst` and `.png`, runs in `build/runs/study/` | no (tests rerun the sweep and the report) |
| `crossings` | the rf and headroom benches at each crossing of `signoff/lna_crossings.toml` and the startup bench at the first two, on the extraction | `build/crossings/`, `doc/lna_crossings.rst` | no |
| `bias-study` | after `crossings`, the bias schemes (the core as drawn, a current that goes as 1/RB, and the current each corner needs) at the four locked corners and the five crossings at 1.2 V, the Rf and capacitance budget of the two crossings that pull apart, and the exchange rates of the search's sizes, on the schematic with `design/parasitics.toml` (`python -m locwell.lna.bias_study`) | `doc/lna_bias_study.rst`, runs in `build/runs/bias_study/` | no |
| `supply-lead` | the rf bench with 1 nH and 0.2 ohm in each supply lead, on the probed tile and with the ports on the board's ground, beside the rf bench without leads at the four corners, and the startup bench with and without the leads at tt and ss_hot, on the extraction | `build/supply-lead/`, `doc/lna_supply_lead.rst` | no |
| `decoupling` | the probed tile with an ideal capacitor and series resistor across the supply, swept, and with the netlists of the candidate arrays, at tt and ss_hot on the extraction (`python -m locwell.lna.decoupling`) | `build/decoupling/`, `doc/lna_decoupling.rst` | no |
| `picture` | `python -m locwell.lna.picture` through KLayout's layout view | `doc/lna_layout.png` | no |
| `node-caps` | `signoff extract signoff/lna.toml lna`, then the capacitance on IN, X, G3 and OUT against the sizing's model, printed (only a netlist that cannot be read fails) | `build/extracted/lna.spice`, logs in `build/node-caps/` | yes |
| `extraction` | after a sign-off run, the rf, yield, startup, twotone and compression benches on the schematic through `signoff sim --schematic`, then `python -m locwell.lna.extraction` on the values files for every row per corner, extracted beside schematic | `build/schematic/`, `doc/lna_extracted.rst` | no |
| `loss-budget` | after a sign-off run, the rf bench on the extraction as it is, with its wiring capacitance and resistance taken out in all and net by net, and with each net family's capacitance halved. It names the family that moves each figure most and fails unless its extracted row equals signoff's. `FIRST=folder` budgets the first layout instead, and `JOBS` caps the simulations | `build/runs/loss_budget/`, `doc/lna_loss_budget.rst` (`doc/lna_loss_budget_first.rst` with `FIRST`) | no |
| `parasitics` | after a sign-off run, `python -m locwell.lna.parasitics` on the extraction for the lumped parasitics that feed the sizing | `design/parasitics.toml` | no |
| `rules` | `python -m locwell.checks.rules` on every cell in `build/gds`: our own measurement of LU.b and the wide-line spacing rules, a table of cell, rule, worst figure and margin, failing on a negative margin or on a layout or layer that cannot be read | nothing | yes (`check` runs it) |
| `antenna` | `python -m locwell.checks.antenna`: the kit's KLayout antenna deck on every cell in `build/gds`, which `signoff` does not run, with the count of violations of each rule per cell, failing on any or on a run that does not finish | `build/antenna/` | yes (`check` runs it) |
| `test` | pytest | nothing | no (`check` runs the same pytest) |
| `check` | `all`, pytest, `signoff run` on both configurations, `make node-caps`, `make rules` and `make antenna`, then prints `signoff/pending` | `build/signoff-primitives.out`, `build/signoff-lna.out`, `build/signoff/primitives/`, `build/signoff/lna/` | yes |
| `clean` | removes `build/` | nothing | no |

`make check` is the project's test command, and `.ci/run` calls it. It fails when pytest, a sign-off run, `make node-caps`, `make rules` or `make antenna` fails. We run the longer studies (`mc-full`, `sweep`, `crossings`, `bias-study`, `supply-lead` and `decoupling`) outside CI, and `sizing` and `picture` as well. The closure targets `extraction`, `loss-budget` and `parasitics` read the last sign-off run of the LNA in `build/signoff/lna/`, so they follow a `signoff run signoff/lna.toml` or a `make check`.
