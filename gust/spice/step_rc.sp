${title}
* ideal steps through the Rs of each output edge into two loads

* rising and falling steps, each 1 fs long
vrise rise_in 0 pwl(0 0 ${start} 0 ${end} ${vdd})
vfall fall_in 0 pwl(0 ${vdd} ${start} ${vdd} ${end} 0)

* Rs of the rising output into both loads
rrise_small rise_in rise_small ${rise_ohm}
crise_small rise_small 0 ${small}
rrise_large rise_in rise_large ${rise_ohm}
crise_large rise_large 0 ${large}

* Rs of the falling output into both loads
rfall_small fall_in fall_small ${fall_ohm}
cfall_small fall_small 0 ${small}
rfall_large fall_in fall_large ${fall_ohm}
cfall_large fall_large 0 ${large}

* name each measure apart from the nodes, whose vectors it would hide
.control
* run one thread: ngspice sets its own OpenMP count and ignores OMP_NUM_THREADS
set num_threads=1
tran ${step} ${stop} 0 ${step}
meas tran t50_rise_small trig v(rise_in) val=${rise_input} rise=1 targ v(rise_small) val=${rise_output} rise=1
meas tran t50_rise_large trig v(rise_in) val=${rise_input} rise=1 targ v(rise_large) val=${rise_output} rise=1
meas tran t50_fall_small trig v(fall_in) val=${fall_input} fall=1 targ v(fall_small) val=${fall_output} fall=1
meas tran t50_fall_large trig v(fall_in) val=${fall_input} fall=1 targ v(fall_large) val=${fall_output} fall=1
meas tran end_rise_small find v(rise_small) at=${end_time}
meas tran end_rise_large find v(rise_large) at=${end_time}
meas tran end_fall_small find v(fall_small) at=${end_time}
meas tran end_fall_large find v(fall_large) at=${end_time}
.endc
.end
