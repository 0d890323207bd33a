LNA on the probed tile with an ideal decoupling capacitor and series resistor across its supply, for the decoupling study
* Not a sign-off bench: cdec and rdec come from the study's --at values, and the two parts are ideal.
.include probed_tile.inc
Cdec vdd dec_mid {cdec}
Rdec dec_mid 0 {rdec}
.include rf_analyses.inc
.include lead_analyses.inc
.end
