RF transistor Y parameters with the source grounded, at the self-biased point of the LNA input stage
* Copy 0 takes 4 mA into its drain with its gate tied to it, so Vgs equals Vds as for M1 under its feedback
* resistor. Copies 1 and 2 have both ports held at that voltage by VCVS, with a 1 V AC source in series at the gate
* of copy 1 and at the drain of copy 2. The port currents of copy 1 are y11 and y21 and those of copy 2 are y12 and
* y22. The post script takes fmax and Re(1/y11) from them.
* Ideal sources hold the ports in place of the fT bench's 1 F shorts, whose admittance of up to 6e12 S would leave
* the port currents to rounding at high frequency.
.param ibias=4m
Vsup vdd 0 {vdd}

* BIAS
Ibias vdd bias {ibias}
Xdut0 bias bias 0 0 rf_nmos_w5_nf50

* GATE DRIVEN
Eg1 gdc1 0 bias 0 1
Vg1 g1 gdc1 dc 0 ac 1
Ed1 ddc1 0 bias 0 1
Vd1 d1 ddc1 dc 0 ac 0
Xdut1 d1 g1 0 0 rf_nmos_w5_nf50

* DRAIN DRIVEN
Eg2 gdc2 0 bias 0 1
Vg2 g2 gdc2 dc 0 ac 0
Ed2 ddc2 0 bias 0 1
Vd2 d2 ddc2 dc 0 ac 1
Xdut2 d2 g2 0 0 rf_nmos_w5_nf50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* 1 GHz falls on a point of the sweep, and the sweep runs well past fmax.
ac dec 40 100meg 1t
let y11 = -i(vg1)
let y21 = -i(vd1)
let y12 = -i(vg2)
let y22 = -i(vd2)
wrdata twoport.txt y11 y21 y12 y22
.endc
.end
