${title}
* NLDM tables of ${cell}, pin ${pin} to ${output}, side state ${state}
.lib ${corner_lib} ${section}
.include ${netlist}
.temp ${temp}

* supplies
vdd vdd 0 ${vdd}
vss vss 0 0

* side inputs
${sides}

* input ramp, full swing in slew/0.6
* Each transient alters its corners and cl in place instead of alterparam and
* reset, because a reset parses the kit's models again (45 ms a run). The
* ramp's inner corners are breakpoints, so that the simulator keeps a fine
* step across the input while the output edge sets the largest step.
vin ${pin_net} 0 pwl(${ramp})

* cell under test and load
x1 ${ports} ${cell}
cl ${output_net} 0 1f

.control
* run one thread: ngspice sets its own OpenMP count and ignores OMP_NUM_THREADS
set num_threads=1
${points}
.endc
.end
