LNA small-signal figures on the probed tile, with a bond-wire lead in VDD and in VSS
.include probed_tile.inc
* The rf analyses, then the fine sweeps with the leads and with the leads shorted.
.include rf_analyses.inc
.include lead_analyses.inc
.end
