${title}
* DC operating point for every input vector of ${cell}
.lib ${corner_lib} ${section}
.include ${netlist}
.temp ${temp}

* supplies
vdd vdd 0 ${vdd}
vss vss 0 0

* inputs
${sources}

* cell under test
x1 ${ports} ${cell}

.control
* run one thread: ngspice sets its own OpenMP count and ignores OMP_NUM_THREADS
set num_threads=1
${vectors}
.endc
.end
