LNA mismatch sample: S21 at 1 GHz, largest NF from 0.2 to 2 GHz and the pass flag of the yield row
* The ports are those of the rf bench, forward only.
Vsup vdd 0 {vdd}
Vs source 0 dc 0 ac 2
Rs source port1 50 noisy=0
Cb1 port1 in 1n
Cb2 out port2 1n
RL port2 0 50 noisy=0
Xdut in out vdd 0 lna
.control

* S21 AT 1 GHZ
ac lin 1 1g 1g
let s21_1g_db = db(v(port2))
set acplot = $curplot

* NF FROM 0.2 TO 2 GHZ
* vecmax passes over a NaN, so the mean is added at zero weight to carry one into the figure.
noise v(port2) vs dec 40 0.2g 2g
setplot previous
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_max_db = vecmax(nf_db) + 0 * mean(nf_db)
let s21_1g_db = {$acplot}.s21_1g_db

* PASS FLAG
* Only positive comparisons: a NaN makes every comparison false, so a garbled sample can only fail.
let pass = (s21_1g_db ge 10) * (nf_max_db le 4.5)
print s21_1g_db
print nf_max_db
print pass
.endc
.end
