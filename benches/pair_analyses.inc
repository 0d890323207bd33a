.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* The default reltol of 1e-3 leaves V(GB) uncertain by up to 0.7 mV, as much as the shifts from which gm is taken.
option reltol=1e-6 vntol=1e-10

* OFFSET
op
let offset = v(gb) - v(ga)
let drain = i(vsense_a)
set balanced = $curplot

* TRANSCONDUCTANCE
* A current step from DA to DB shifts the offset by 2 step / gm while the drains stay equal. Stepping both ways
* cancels the curvature.
set step = 1e-6
alter istep dc = $step
op
let raised = v(gb) - v(ga)
set up = $curplot
alter istep dc = -$step
op
let lowered = v(gb) - v(ga)
let gm = 4 * $step / ({$up}.raised - lowered)

* FIGURES
let offset = {$balanced}.offset
let drain = {$balanced}.drain
let offset_mv = 1000 * offset
let id_gm_mv = 1000 * drain / gm
print offset_mv
print id_gm_mv
wrdata pair.txt offset drain gm
.endc
