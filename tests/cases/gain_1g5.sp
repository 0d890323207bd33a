LNA gain at 1.5 GHz in the terminations of the large-signal benches
* An ac source of 1 V behind 50 ohm, ideal DC blocks of block farad and the 50 ohm load, so the gain that the
* records of benches/twotone.sp (1 nF blocks) and benches/compression.sp (100 pF) give at small levels is
* |S21| = |2 v(port2)|.
.param block=1n
Vsup vdd 0 {vdd}
Vsource source 0 dc 0 ac 1
Rs source port1 50 noisy=0
Cb1 port1 in {block}
Cb2 out port2 {block}
RL port2 0 50 noisy=0
Xdut in out vdd 0 lna
.control
ac lin 1 1.5g 1.5g
let s21_db = db(2 * v(port2))
echo "s21_db = $&s21_db"
.endc
.end
