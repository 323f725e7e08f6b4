* sg13g2_nand3b_1 reference deck at typ_1p20V_25C
* Pin B to Y with A_N at 0 and C at 1, input slew 100 ps (20-80 %), load 20 fF.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* supplies
vdd vdd 0 1.2
vss vss 0 0

* side inputs
va_n a_n 0 0
vc c 0 1.2

* input: full swing in 166.67 ps, rising at 100 ps, falling at 2.1 ns
vb b 0 pwl(0 0 100p 0 266.67p 1.2 2.1n 1.2 2.26667n 0)

* cell and load
xnand y a_n b c vdd vss sg13g2_nand3b_1
cload y 0 20f

.control
* keep ngspice on one thread
set num_threads=1
tran 0.5p 4.2n 0 0.5p

* input rise to output fall
meas tran cell_fall trig v(b) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1

* input fall to output rise
meas tran cell_rise trig v(b) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
.endc
.end
