LNA small-signal figures between 50 ohm ports: supply current, S-parameters, noise figure and stability
* Ideal 1 nF blocks and 50 ohm ports stand for the bias tees of the test fixture. Both terminations are noiseless,
* so .noise sees only the LNA's own noise, and NF is referred to 290 K whatever the corner temperature.
Vsup vdd 0 {vdd}
Vs1 source1 0 dc 0 ac 2
Rs1 source1 port1 50 noisy=0
Cb1 port1 in 1n
Cb2 out port2 1n
Rs2 port2 source2 50 noisy=0
Vs2 source2 0 dc 0 ac 0
Xdut in out vdd 0 lna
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
.end
