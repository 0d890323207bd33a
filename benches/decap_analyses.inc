.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* GATE LEAKAGE
op
let leakage = -i(vsup)
wrdata leakage.txt leakage

* IMPEDANCE AT 1 GHZ
* Once at the supply and once at 1.08 V, which is the low end of the supply range.
ac lin 1 1g 1g
let z = 1 / (-i(vsup))
wrdata supply.txt z
alter vsup dc = 1.08
ac lin 1 1g 1g
let z = 1 / (-i(vsup))
wrdata low.txt z
.endc
