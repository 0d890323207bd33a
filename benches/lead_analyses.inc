.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* FINE SWEEPS
* The two 1 nH leads resonate with the decoupling inside the band, in a peak that a sweep of 40 points a decade can
* step over. Sweep c runs from 0.1 to 4 GHz in 10 MHz steps and sweep d from 0.3 to 1 GHz in 1 MHz steps, each with
* the leads and again with them shorted, which gives the S21 of the LNA on an ideal supply. Sweep d also runs in
* reverse, for mu, and gives the noise.
ac lin 391 0.1g 4g
wrdata forward_c.txt v(port1) v(port2)
ac lin 701 0.3g 1g
wrdata forward_d.txt v(port1) v(port2)
alter @vs1[acmag] = 0
alter @vs2[acmag] = 2
ac lin 701 0.3g 1g
wrdata reverse_d.txt v(port1) v(port2)
alter @vs1[acmag] = 2
alter @vs2[acmag] = 0
noise v(port2) vs1 lin 701 0.3g 1g
setplot previous
wrdata noise_d.txt inoise_spectrum

* A lead of 1e-18 H and 1 uohm is a short that keeps the deck's nodes.
alter ldd = 1e-18
alter lss = 1e-18
alter rdd = 1e-6
alter rss = 1e-6
ac lin 391 0.1g 4g
wrdata shorted_c.txt v(port1) v(port2)
ac lin 701 0.3g 1g
wrdata shorted_d.txt v(port1) v(port2)
.endc
