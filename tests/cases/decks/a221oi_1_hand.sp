* sg13g2_a221oi_1 reference deck at typ_1p20V_25C
* Pin A1 falling to Y rising with A2 at 1 and B1, B2 and C1 at 0,
* input slew 100 ps (20-80 %), load 5 fF.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* supplies
vdd vdd 0 1.2
vss vss 0 0

* side inputs
va2 a2 0 1.2
vb1 b1 0 0
vb2 b2 0 0
vc1 c1 0 0

* Run the same falling edge in two copies of the cell. In the first it starts
* from the DC operating point. In the second it follows a rising edge, and the
* inner nodes of the PMOS stack (net1, net3) still hold charge from that edge.

* inputs: full swing in 166.667 ps, falling at 100 ps, or rising at 100 ps and falling at 600 ps
va1_dc a1_dc 0 pwl(0 1.2 100p 1.2 266.667p 0)
va1_after a1_after 0 pwl(0 0 100p 0 266.667p 1.2 600p 1.2 766.667p 0)

* cells and loads
xdc y_dc a1_dc a2 b1 b2 c1 vdd vss sg13g2_a221oi_1
cload_dc y_dc 0 5f
xafter y_after a1_after a2 b1 b2 c1 vdd vss sg13g2_a221oi_1
cload_after y_after 0 5f

.control
* keep ngspice on one thread
set num_threads=1
tran 0.5p 1.2n 0 0.5p

* falling edge from DC
meas tran cell_rise_dc trig v(a1_dc) val=0.6 fall=1 targ v(y_dc) val=0.6 rise=1

* output low before the second edge, then the falling edge after the rising one
meas tran level_after find v(y_after) at=590p
meas tran cell_rise_after trig v(a1_after) val=0.6 fall=1 targ v(y_after) val=0.6 rise=1
.endc
.end
