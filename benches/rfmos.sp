RF transistor fT at the self-biased point of the LNA input stage
* The drain current is forced and the gate is tied to the drain for DC through LB,
* so Vgs equals Vds as it does for M1 under its feedback resistor.
.param ibias=4m
Vsup vdd 0 {vdd}
Ibias vdd d {ibias}
LB d g 1
CD d dac 1
Vmeas dac 0 0
Iin 0 g dc 0 ac 1
Xdut d g 0 0 rf_nmos_w5_nf50
.control
op
let vgs_v = v(g)
print vgs_v
ac dec 40 100meg 200g
let h21 = mag(i(vmeas))
meas ac ft_hz when h21=1 fall=1
let ft_ghz = ft_hz / 1e9
print ft_ghz
.endc
.end
