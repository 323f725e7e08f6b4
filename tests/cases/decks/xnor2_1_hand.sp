* sg13g2_xnor2_1 reference deck at typ_1p20V_25C
* Pin A to Y with B at 0 (negative unate) and with B at 1 (positive unate),
* input slew 100 ps (20-80 %), load 20 fF.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* supplies
vdd vdd 0 1.2
vss vss 0 0

* side inputs
vb_low b_low 0 0
vb_high b_high 0 1.2

* Give each side state and input edge its own copy of the cell, so that
* every edge starts from the DC operating point of its starting level.

* inputs: full swing in 166.667 ps from 100 ps, one rising and one falling
va_rise a_rise 0 pwl(0 0 100p 0 266.667p 1.2)
va_fall a_fall 0 pwl(0 1.2 100p 1.2 266.667p 0)

* cells and loads with B at 0
xlow_rise y_low_rise a_rise b_low vdd vss sg13g2_xnor2_1
cload_low_rise y_low_rise 0 20f
xlow_fall y_low_fall a_fall b_low vdd vss sg13g2_xnor2_1
cload_low_fall y_low_fall 0 20f

* cells and loads with B at 1
xhigh_rise y_high_rise a_rise b_high vdd vss sg13g2_xnor2_1
cload_high_rise y_high_rise 0 20f
xhigh_fall y_high_fall a_fall b_high vdd vss sg13g2_xnor2_1
cload_high_fall y_high_fall 0 20f

.control
* keep ngspice on one thread
set num_threads=1
tran 0.5p 1n 0 0.5p

* B at 0, input rise to output fall
meas tran cell_fall_b0 trig v(a_rise) val=0.6 rise=1 targ v(y_low_rise) val=0.6 fall=1
meas tran fall_transition_b0 trig v(y_low_rise) val=0.96 fall=1 targ v(y_low_rise) val=0.24 fall=1

* B at 0, input fall to output rise
meas tran cell_rise_b0 trig v(a_fall) val=0.6 fall=1 targ v(y_low_fall) val=0.6 rise=1
meas tran rise_transition_b0 trig v(y_low_fall) val=0.24 rise=1 targ v(y_low_fall) val=0.96 rise=1

* B at 1, input rise to output rise
meas tran cell_rise_b1 trig v(a_rise) val=0.6 rise=1 targ v(y_high_rise) val=0.6 rise=1
meas tran rise_transition_b1 trig v(y_high_rise) val=0.24 rise=1 targ v(y_high_rise) val=0.96 rise=1

* B at 1, input fall to output fall
meas tran cell_fall_b1 trig v(a_fall) val=0.6 fall=1 targ v(y_high_fall) val=0.6 fall=1
meas tran fall_transition_b1 trig v(y_high_fall) val=0.96 fall=1 targ v(y_high_fall) val=0.24 fall=1
.endc
.end
