${title}
* path ${name} at ${corner}: ${summary}
.lib ${corner_lib} ${section}
.include ${netlist}
.temp ${temp}

* supplies
vdd vdd 0 ${vdd}
vss vss 0 0

* side inputs
${sides}

* input ramp, full swing in slew/0.6
* Each transient alters the ramp's corners in place and starts from the DC
* operating point of its first level, as the tables were measured.
vin ${input} 0 pwl(${ramp})

* cells
${cells}

* wires, each a ladder of ${sections} pi sections of R, L, G and C
${wires}

* load
cl ${load_node} 0 ${load}

.control
* run one thread: ngspice sets its own OpenMP count and ignores OMP_NUM_THREADS
set num_threads=1
* Integrate by Gear's second order, as the wire study does, so that the
* ladders' own section resonances are damped.
option method=gear
${transients}
.endc
.end
