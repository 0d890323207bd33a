* rf_nmos_w5_nf50 as the extraction writes it, with one finger and one capacitor of each kind. The capacitors on
* G, D and S come to 1 + 2 + 4 + 8 + 16 = 31 fF. The 32 fF between two pieces of B and the other cell's 64 fF are
* not on those nets.
.subckt rf_nmos_w5_nf50 D G S B
X0 S__label1xt0 G__label2xt0 D__label0xt0 B__label3xt0 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
Rw0 D D__label0xt0 6.86156
Rw1 S S__label1xt0 6.85954
Rw2 G G__label2xt0 1.66747
Rw3 B B__label3xt0 34.3795
Cw0 G__label2xt0 D__label0xt0 1e-15
Cw1 D__label0xt0 S__label1xt0 2f
Cw2 B G__label2xt0 4.0e-15
Cw3 S B__label3xt0 8e-15
Cw4 D D__label0xt0
+ 16f
Cw5 B B__label3xt0 32f
.ends rf_nmos_w5_nf50
.subckt other D G S B
Cw0 G D 64f
.ends other
