* sg13g2_a221oi_1 negative delay deck at fast_1p65V_m40C
* Pin C1 rising to Y falling with A1, A2, B1 and B2 at 0,
* input slew 2.5074 ns (20-80 %), load 1 fF.
* The waveforms are written to waveforms.txt, and the test finds both 50 %
* crossings in them, apart from ngspice's own measure statements.
.lib cornerMOSlv.lib mos_ff
.include sg13g2_stdcell.spice
.temp -40

* supplies
vdd vdd 0 1.65
vss vss 0 0

* side inputs
va1 a1 0 0
va2 a2 0 0
vb1 b1 0 0
vb2 b2 0 0

* input: full swing in 4.179 ns, rising at 100 ps
vc1 c1 0 pwl(0 0 100p 0 4.279n 1.65)

* cell and load
x1 y a1 a2 b1 b2 c1 vdd vss sg13g2_a221oi_1
cload y 0 1f

.control
* keep ngspice on one thread
set num_threads=1
tran 1p 5n 0 1p
set wr_singlescale
wrdata waveforms.txt v(c1) v(y)

* output level before and after the edge
meas tran level_before find v(y) at=90p
meas tran level_after find v(y) at=5n
.endc
.end
