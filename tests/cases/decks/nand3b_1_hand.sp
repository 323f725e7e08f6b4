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

* Give each input edge its own copy of the cell, so that both edges start
* from the DC operating point of their starting level.

* inputs: full swing in 166.667 ps from 100 ps, one rising and one falling
vb_rise b_rise 0 pwl(0 0 100p 0 266.667p 1.2)
vb_fall b_fall 0 pwl(0 1.2 100p 1.2 266.667p 0)

* cells and loads
xrise y_rise a_n b_rise c vdd vss sg13g2_nand3b_1
cload_rise y_rise 0 20f
xfall y_fall a_n b_fall c vdd vss sg13g2_nand3b_1
cload_fall y_fall 0 20f

.control
* keep ngspice on one thread
set num_threads=1
tran 0.5p 2.1n 0 0.5p

* input rise to output fall
meas tran cell_fall trig v(b_rise) val=0.6 rise=1 targ v(y_rise) val=0.6 fall=1
meas tran fall_transition trig v(y_rise) val=0.96 fall=1 targ v(y_rise) val=0.24 fall=1

* input fall to output rise
meas tran cell_rise trig v(b_fall) val=0.6 fall=1 targ v(y_fall) val=0.6 rise=1
meas tran rise_transition trig v(y_fall) val=0.24 rise=1 targ v(y_fall) val=0.96 rise=1
.endc
.end
