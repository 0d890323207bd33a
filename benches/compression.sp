LNA gain compression at 1.5 GHz, for the input 1 dB compression point
* One tone from a 50 ohm source into the 50 ohm load, stepped in level during one transient from the operating
* point. The ideal DC blocks are 100 pF, not the 1 nF of the rf bench: with the ports they hold a time constant of
* about 10 ns in place of 100 ns, in which OUT's DC level follows the signal, and at 1.5 GHz they lie 1.1 ohm in
* series.
Vsup vdd 0 {vdd}
Blevel level 0 V = time < {first} ? {low} : {start} + {rise} * floor((time - {first}) / {slot})
Bsource source 0 V = sqrt(0.4 * pow(10, v(level) / 10)) * sin(2 * pi * 1.5e9 * time)
Rs source port1 50 noisy=0
Cb1 port1 in 100p
Cb2 out port2 100p
RL port2 0 50 noisy=0
Xdut in out vdd 0 lna

* STAIRCASE
* The level in dBm, as the voltage of node level: low for the first slot, the small-signal reference, then count
* slots rising from start by rise. Every slot starts on a zero crossing of the tone and ends in a record of three
* periods, which the post script reads. A slot of 40 ns lets the blocks and the bias follow a step of 1 dB. The
* levels from -16 to -8 dBm hold the LNA's point, near -14.5 dBm, and the cubic stand-in's of the tests, -9.6 dBm.
.param first=20n slot=40n record=2n count=9
.param low=-40 start=-16 rise=1
.csparam first={first} slot={slot} record={record} count={count}

* KLU solves the extracted netlist, with its decoupling array, about twice as fast as the default solver, and
* the waveforms agree to 1e-10 V.
.options klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(source) v(port2)
let stop = first + count * slot
tran 10p $&stop 0 10p
linearize
wrdata compression.txt v(source) v(port2)
echo "first $&first" > schedule.txt
echo "slot $&slot" >> schedule.txt
echo "record $&record" >> schedule.txt
echo "count $&count" >> schedule.txt
.endc
.end
