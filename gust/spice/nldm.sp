${title}
* NLDM tables of ${cell}, pin ${pin} to ${output}, side state ${state}
.lib ${corner_lib} ${section}
.include ${netlist}
.temp ${temp}
.param vdd=${vdd} tslew=100p cl=1f thalf=1n tstart=${tstart}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* side inputs
${sides}

* input ramp, full swing in tslew/0.6, rising then falling
vin ${pin_net} 0 pwl(0 0 {tstart} 0 {tstart+tslew/0.6} {vdd} {tstart+thalf} {vdd} {tstart+thalf+tslew/0.6} 0)

* cell under test and load
x1 ${ports} ${cell}
cl ${output_net} 0 {cl}

.control
* run one thread: ngspice sets its own OpenMP count and ignores OMP_NUM_THREADS
set num_threads=1
${points}
.endc
.end
