Decoupling array of about 50 pF: capacitance, series resistance and gate leakage between VDD and VSS
* The gate is held at the supply, and the post script reads the impedance at 1 GHz and the DC current.
Vsup vdd 0 dc {vdd} ac 1
Xdut vdd 0 decap_w10_l1_nf80_r5_rppd_w10_l0p5_p9
* The analyses and the files that the post script reads are those of every decap bench.
.include decap_analyses.inc
.end
