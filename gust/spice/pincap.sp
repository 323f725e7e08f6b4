${title}
* input capacitance of ${cell} pin ${pin}, side state ${state}
.lib ${corner_lib} ${section}
.include ${netlist}
.temp ${temp}
.param vdd=${vdd} tslew=${tslew} thalf=${thalf} tstart=${tstart}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* side inputs
${sides}

* input ramp, full swing in tslew/0.6, rising then falling
vin ${pin_net} 0 pwl(0 0 {tstart} 0 {tstart+tslew/0.6} {vdd} {tstart+thalf} {vdd} {tstart+thalf+tslew/0.6} 0)

* cell under test and load
${dut}
cl ${output_net} 0 ${load}

.control
* run one thread: ngspice sets its own OpenMP count and ignores OMP_NUM_THREADS
set num_threads=1
tran ${tstep} ${tstop}
meas tran q_rise integ i(vin) from=0 to=${t_mid}
meas tran q_fall integ i(vin) from=${t_mid} to=${tstop}
.endc
.end
