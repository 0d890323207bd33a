LNA two-tone intermodulation at 1.5 and 1.51 GHz, for IIP3
* Two equal tones from a 50 ohm source into the 50 ohm load, behind the ideal 1 nF blocks of the rf bench. The
* terminations are noiseless, as in every bench, and a transient has no noise sources anyway.
Vsup vdd 0 {vdd}
Vtone1 tone 0 dc 0 sin(0 {amplitude} 1.5g 0 0 0)
Vtone2 source tone dc 0 sin(0 {amplitude} 1.51g 0 0 0)
Rs source port1 50 noisy=0
Cb1 port1 in 1n
Cb2 out port2 1n
RL port2 0 50 noisy=0
Xdut in out vdd 0 lna

* Open-circuit amplitude of each tone for an available power of level dBm into 50 ohm
.param level=-30
.param amplitude={sqrt(0.4 * pow(10, level / 10))}

* KLU solves the extracted netlist, with its decoupling array, about twice as fast as the default solver, and
* the waveforms agree to 1e-10 V.
.options klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(source) v(port2)

* RECORDS
* Each level starts from the operating point, so the blocks hold their bias charge, and the tones settle for 20 ns.
* The record of 100 ns then holds whole periods of both tones, of their 10 MHz difference and of the third-order
* products at 1.49 and 1.52 GHz. The step is held at 10 ps, and linearize puts the samples on that grid.
tran 10p 120n 20n 10p
linearize
wrdata twotone_a.txt v(source) v(port2)
alterparam level=-25
reset
tran 10p 120n 20n 10p
linearize
wrdata twotone_b.txt v(source) v(port2)
.endc
.end
