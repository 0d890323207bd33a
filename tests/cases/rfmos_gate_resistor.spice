* rf_nmos_w5_nf50 in its schematic form behind one gate resistor of rgate ohm, which the test sets
.subckt rf_nmos_w5_nf50 D G S B
Rg G gate {rgate}
XM1 D gate S B sg13_lv_nmos w=250u l=0.13u ng=50
.ends rf_nmos_w5_nf50
