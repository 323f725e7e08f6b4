${title}
* ${name}: step source, Rs + s Ls, the line as ${sections} pi sections, CT
* Each pi section holds R/N and L/N in series with C/2N and G/2N at each
* end, so each inner node carries C/N and G/N. Half shunts at the ends keep
* the ladder's error in the second order of 1/N, where an L-section ladder
* would shift the Elmore delay of the line by 1/N.

* step source, 50 % at half its rise
vin in 0 pwl(0 0 ${rise} 1)

* driver
${driver}

* line
${line}

* load
${load}

.control
* run one thread: ngspice sets its own OpenMP count and ignores OMP_NUM_THREADS
set num_threads=1
* Integrate by Gear's second order, which damps the ladder's own
* section resonances where the trapezoidal rule would let them ring.
option method=gear
tran ${step} ${stop} 0 ${step}
meas tran far trig v(in) val=${threshold} rise=1 targ v(${far}) val=${threshold} rise=1
meas tran near trig v(in) val=${threshold} rise=1 targ v(${near}) val=${threshold} rise=1
.endc
.end
