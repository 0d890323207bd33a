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
* The analyses and the files that the post script reads are those of every rf bench.
.include rf_analyses.inc
.end
