* sg13g2_inv_2 delay at typ_1p10V_25C, a grid neighbour of typ_1p20V_25C
* Pin A rising to Y falling, input slew 100 ps (20-80 %), load 20 fF, as the
* k factor decks run it. The test holds gust's own run of the neighbour to it.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* supplies
vdd vdd 0 1.1
vss vss 0 0

* input: full swing in 166.667 ps, rising at 100 ps
va a 0 pwl(0 0 100p 0 266.667p 1.1)

* cell and load
x1 y a vdd vss sg13g2_inv_2
cload y 0 20f

.control
* keep ngspice on one thread
set num_threads=1
tran 0.5p 1.5n 0 0.5p
meas tran cell_fall trig v(a) val=0.55 rise=1 targ v(y) val=0.55 fall=1
meas tran level_after find v(y) at=1.4n
.endc
.end
