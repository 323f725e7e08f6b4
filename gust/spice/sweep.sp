${title}
* temperature sweep of ${cell}, pin ${pin} to ${output}, side states ${states}
.lib ${corner_lib} ${section}
.include ${netlist}
.temp ${temp}

* supplies, altered with the temperature for each point of the sweep
vdd vdd 0 ${vdd}
vss vss 0 0

* side inputs, altered for each side state and supply
${sides}

* input ramp, full swing in slew/0.6
* Each transient sets the temperature with option temp and alters the
* supply, the side sources and the ramp's corners in place, because a reset
* parses the kit's models again. Every transient starts from the DC
* operating point of its first level at that supply and temperature.
vin ${pin_net} 0 pwl(${ramp})

* cell under test and load
x1 ${ports} ${cell}
cl ${output_net} 0 ${load}

.control
* run one thread: ngspice sets its own OpenMP count and ignores OMP_NUM_THREADS
set num_threads=1
${transients}
.endc
.end
