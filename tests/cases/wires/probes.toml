# wire study cases found by probes, run by tests/test_wire_probes.py
# Each line is a configuration of the gated family that gust's generator
# drew with a seed other than the committed seed 1, by
# configurations.generate with the layer table, drive tables and typ
# library of a make run at commit 8e71b6d. Each misses its bound against
# a ladder that 400 sections reproduce, and stands on signoff/pending.

[[configuration]]
name = "seed2-real-19"
group = "gated"
pole_class = "real"
target = 0.7580518902059358
layer = "metal7"
length_um = 100.0
inductance_ph_per_um = 0.6
conductance_s_per_um = 0.0
source_resistance_ohm = 751.1769719907903
driver = "drawn"
source_inductance_nh = 0.31046380083260683
load_capacitance_ff = 3.2613742415452234
load = "drawn"
solved = "source_inductance"

[[configuration]]
name = "seed2-real-20"
group = "gated"
pole_class = "real"
target = 0.7835304858553584
layer = "metal1"
length_um = 100.0
inductance_ph_per_um = 0.3
conductance_s_per_um = 0.0
source_resistance_ohm = 66.35802055562492
driver = "drawn"
source_inductance_nh = 0.4286135913387765
load_capacitance_ff = 485.8646341592636
load = "drawn"
solved = "load_capacitance"

[[configuration]]
name = "seed2-real-30"
group = "gated"
pole_class = "real"
target = 0.9732231919420091
layer = "metal1"
length_um = 100.0
inductance_ph_per_um = 0.3
conductance_s_per_um = 1e-08
source_resistance_ohm = 556.3574938243393
driver = "drawn"
source_inductance_nh = 0.9242863519845518
load_capacitance_ff = 421.1546919567034
load = "drawn"
solved = "load_capacitance"

[[configuration]]
name = "seed4-real-25"
group = "gated"
pole_class = "real"
target = 0.864442205757406
layer = "metal4"
length_um = 100.0
inductance_ph_per_um = 0.1
conductance_s_per_um = 1e-10
source_resistance_ohm = 81.96061429227612
driver = "drawn"
source_inductance_nh = 0.23351271029670873
load_capacitance_ff = 472.4009430686254
load = "drawn"
solved = "load_capacitance"

[[configuration]]
name = "seed4-real-30"
group = "gated"
pole_class = "real"
target = 0.9687281102900943
layer = "metal1"
length_um = 100.0
inductance_ph_per_um = 0.3
conductance_s_per_um = 1e-09
source_resistance_ohm = 383.56
driver = "sg13g2_buf_8 fall fast_1p32V_m40C"
source_inductance_nh = 0.13512895730060703
load_capacitance_ff = 167.3582509366957
load = "drawn"
solved = "source_inductance"

# Two configurations of a draw with seed 20261221, from python -m gust wires
# --corners ci --jobs 8 at commit 5bbd1e2, given by their figures alone. The
# target is each line's own D/b^2 from its moments, and the draw's record
# does not say which of Ls and CT it solved.

[[configuration]]
name = "seed20261221-real-21"
group = "gated"
pole_class = "real"
target = 0.7907445781744233
layer = "metal1"
length_um = 100.0
inductance_ph_per_um = 0.3
conductance_s_per_um = 1e-10
source_resistance_ohm = 131.09305051198095
driver = "drawn"
source_inductance_nh = 0.5934319060981751
load_capacitance_ff = 313.7588752693343
load = "drawn"
solved = "none"

[[configuration]]
name = "seed20261221-real-13"
group = "gated"
pole_class = "real"
target = 0.6410046836888867
layer = "metal1"
length_um = 100.0
inductance_ph_per_um = 0.1
conductance_s_per_um = 1e-8
source_resistance_ohm = 102.84841508770339
driver = "drawn"
source_inductance_nh = 0.22156859075626056
load_capacitance_ff = 95.4774713464753
load = "drawn"
solved = "none"
