${title}
* k factor runs of ${cell} at ${corner}, every input pin, side states ${states}
.lib ${corner_lib} ${section}
.include ${netlist}
.temp ${temp}

* supplies, altered with the temperature for each point
vdd vdd 0 ${vdd}
vss vss 0 0

* one source per input pin
* Each transient sets the temperature with option temp, alters the supply and
* writes every input's corners in place: the switching pin gets the ramp and
* each side pin a constant level. A reset would parse the kit's models again.
${inputs}

* cell under test and load
x1 ${ports} ${cell}
cl ${output_net} 0 ${load}

.control
* run one thread: ngspice sets its own OpenMP count and ignores OMP_NUM_THREADS
set num_threads=1
${transients}
.endc
.end
