.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* OPERATING POINT
op
let idd_ma = -i(vsup) * 1000
let vdd_v = v(vdd)
wrdata op.txt idd_ma vdd_v

* SWEEPS
* ngspice spreads a dec sweep so that it ends on its stop frequency, so one sweep cannot hold both 0.1 and 0.2 GHz.
* Sweep a holds 0.1 and 1 GHz, sweep b holds 0.2 and 2 GHz, and together they run from 10 MHz to 20 GHz.
* Each is run forward (the source behind port 1) and reverse (behind port 2); the post script reads the files.
ac dec 40 10meg 10g
wrdata forward_a.txt v(port1) v(port2)
ac dec 40 0.2g 20g
wrdata forward_b.txt v(port1) v(port2)
alter @vs1[acmag] = 0
alter @vs2[acmag] = 2
ac dec 40 10meg 10g
wrdata reverse_a.txt v(port1) v(port2)
ac dec 40 0.2g 20g
wrdata reverse_b.txt v(port1) v(port2)
alter @vs1[acmag] = 2
alter @vs2[acmag] = 0

* NOISE
noise v(port2) vs1 dec 40 0.2g 2g
setplot previous
wrdata noise.txt inoise_spectrum
.endc
