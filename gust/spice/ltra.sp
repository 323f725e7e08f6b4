${title}
* ${name}: step source, Rs + s Ls, the line as ${sections} LTRA lossy line(s), CT
* ngspice's LTRA takes RLC, RC, LC and RG lines only. A line with G > 0
* that is not an RG line runs as LTRA sections of R, L and C with the
* conductance lumped at their joints, G/N inside and G/2N at each end.

* step source, 50 % at half its rise
vin in 0 pwl(0 0 ${rise} 1)

* driver
${driver}

* line
${form}
${line}
.model line ltra r=${r_per_m} l=${l_per_m} g=${g_per_m} c=${c_per_m} len=${section_m}
+ compactrel=${compaction}

* load
${load}

.control
* run one thread: ngspice sets its own OpenMP count and ignores OMP_NUM_THREADS
set num_threads=1
option method=gear
tran ${step} ${stop} 0 ${step}
meas tran far trig v(in) val=${threshold} rise=1 targ v(${far}) val=${threshold} rise=1
meas tran near trig v(in) val=${threshold} rise=1 targ v(${near}) val=${threshold} rise=1
.endc
.end
