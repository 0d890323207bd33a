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
| `cmim_w6_l6_1x2`, `cmim_w10_l10_2x2`, `cmim_w18_l18_2x2` | cap_cmim units on one Metal5 plate under one TopMetal1 plate, about 0.11, 0.6 and 2 pF |
| `mirror_nmos_w1_l1_nf4_x1`, `mirror_pmos_w2_l1_nf2_x2`, `mirror_pmos_w4_l0p3_nf2_x16` | current mirrors on one finger grid, ratio 1, 2 and 16 by finger count |

Every RF transistor has its gate contacted at both ends of every finger, with Metal1 gate bars joined by a strap on each side. Source and drain columns rise to Metal2 through two Via1 cuts at the end that faces their bus, and narrow to the contact's width beyond them, so that they face each other on Metal1 alone along the finger; they join a source bus below and a drain bus above the device. The `w2` and larger sizes have a dummy poly line at each end, tied to the source bus. `rf_nmos_w5_nf50` (250 um) is at the scale of the LNA's input transistor.

The transistor ports are D, G, S and B. A ring cell replaces the bulk strip by its ring, so its ports are D, G, S and VSS or VDD. A resistor array has PLUS, MINUS and VSS (its ptap strip), a capacitor array PLUS (TopMetal1, the top plate) and MINUS (Metal5), and a mirror OUT, REF (the diode-connected reference drain and the common gate), S and B. The builder adds EXTBlock (111/0) to the GDS of each resistor array, because Magic does not write it. `doc/primitives.rst` describes each cell and gives its figures.

## LNA

`design/lna.toml` is the LNA's design point, written by `python -m locwell.lna.sizing` (`make sizing`), a bounded search of 480 candidates from a fixed seed that simulates each candidate at four corners in a process pool sized from the machine's cores. The search is fed from the extraction: `design/parasitics.toml`, written by `python -m locwell.lna.parasitics` (`make parasitics`) from an extracted netlist, holds the lumped capacitance, coupling and series resistance of IN, X, G3 and OUT and the sizes of the design point that was extracted, where the search starts, and the evaluation gives each transistor the form that the extraction writes. The search takes about four minutes on 8 cores. A test reruns it and checks that the file comes out unchanged. `make lna` writes `build/spice/lna.spice` from the design point, with each device one of the primitive cells, and `python -m locwell.lna.layout` draws `build/gds/lna.gds` from the same design point, placed from a table of rows and device groups and routed one net family a function: every device as its primitive cell, a ptap ring around each device group and one around the block, supply rails and lines sized for 12 mA from the current-density table of the SG13G2 process specification, and a cap_cmim decoupling array over the output devices. `python -m locwell.lna.node_caps` sums the extracted capacitance on IN, X, G3 and OUT from `signoff extract`, `python -m locwell.lna.extraction` writes the table of every row per corner from the values files of `signoff run` and `signoff sim --schematic`, and `python -m locwell.lna.picture` draws the layout's PNG with KLayout. `python -m locwell.lna.report` simulates the design point at every corner, runs the rf bench there, and writes `doc/lna_figures.rst`, which a test also regenerates and compares. `make mc-full` runs the yield bench on 500 mismatch samples through `signoff sim`, on the extracted layout and then on the schematic with the same seeds, and writes `doc/yield_mc_full.rst` with the yield of each, their worst samples and seeds, and the shift between the two. `make sweep` runs the path-gain ratio study, `python -m locwell.lna.study sweep` and then `report`: about 45 s on 8 cores for 45 re-sized points and the design point. The sweep writes `doc/path_ratio_study.csv`, and the report step writes `doc/path_ratio_study.rst` and its plot from that file and fails on a missing or garbled point. A test reruns the sweep and compares the file, and another regenerates the report. The thesis relations sit in `locwell/lna/relations.py`, the decks and raw-file reading that the sizing, the report and the study share sit in `locwell/lna/evaluation.py`, and the reading of an extracted netlist that the node script, the loss budget and the parasitics share sits in `locwell/lna/netlist.py`. `make loss-budget` (`locwell/lna/loss_budget.py`) runs the rf bench on the last extraction as it is, with its wiring capacitance and resistance taken out, in all and net by net, and with each net family's capacitance halved, names the family that moves each figure most, and fails unless its extracted row equals signoff's. `doc/lna_design.rst` gives the design, the bias decision, the sizing method and its results, the start-up, the sign-off benches with their second methods, the faults of the design point, the study's outcome, the layout with its figures after extraction, its node capacitance, its faults and the bench times, and the three rounds of the closure on the extraction.

## Sign-off

`signoff/primitives.toml` holds the eighteen cells with RC extraction and three benches on `rf_nmos_w5_nf50`. `benches/rfmos.sp` measures its fT at 4 mA with Vgs equal to Vds, as the LNA's input stage is biased, and `benches/rfmos_twoport.sp` gives its Y parameters at the same point, from which the post script `python3 -m locwell.rfmos_post` takes fmax and Re(1/y11) at 1 GHz. The command bench `python3 -m locwell.wiring` sums the capacitance that the extraction adds on G, D and S. fT is a row of the specification, and fmax, Re(1/y11), the wiring and the area are stretch goals. `signoff/lna.toml` includes the locked specification `signoff/lna.limits.toml`, copied unchanged from the project's lock. It holds the LNA's layout and schematic, with RC extraction, and three benches. `benches/rf.sp` computes every small-signal row at a corner (supply current, S-parameters, the -3 dB frequency, NF, the figure of merit and mu), `benches/yield.sp` gives S21, NF and the pass flag of one mismatch sample, and `benches/startup.sp` ramps the supply from 0 V and compares the settled current with the operating point. The rf bench's post script, `python3 -m locwell.lna.rf_post`, runs with the `python3` on the path and needs only its standard library. Seven `[[fault]]` entries plant the patches of `tests/faults/`: the Rf length and M2 width patches, each on its named row and a second row, the removed start-up device, the opened feedback via (on LVS) and the cut spacing (on DRC). Each rebuilds the LNA with `make lna`. The benches run on the extracted netlist at the four corners. Every binding row holds after extraction at the four corners. The fault entry that is not caught, the stretch rows and goals that miss, and everything else that the specification names and that is not built yet stand in `signoff/pending` with their figures.
