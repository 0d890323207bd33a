* A two-port of conductances in place of rf_nmos_w5_nf50: y11 = 1 mS, y12 = 0, y21 = 40 mS and y22 = 2.5 mS at
* every frequency, so Mason's U stays at 160 and never falls to 1
.subckt rf_nmos_w5_nf50 D G S B
R1 G S 1k
G1 D S G S 40m
R2 D S 400
.ends rf_nmos_w5_nf50
