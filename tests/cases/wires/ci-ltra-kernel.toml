# wire study case of the ci set, written by hand from a generated draw
# The line is the configuration of the map group "long" that stopped the
# wire study when its configurations were drawn by gust's generator with a
# seed other than 1. Run as 20 LTRA sections, ngspice ended with "Timestep
# too small" at 322.6 ps, where alpha t = R t / 2L of LTRA's RLC kernels
# reaches ln(DBL_MAX). Rs and CT are those of sg13g2_xnor2_1 rise at
# slow_1p08V_125C in the drive table and of sg13g2_a221oi_1 C1 in the typ
# library of that run, held here as drawn numbers so that the line stays
# the one that failed.

corner_set = "ci"

[[configuration]]
name = "ltra-kernel-01"
group = "long"
pole_class = "real"
target = nan
layer = "metal5"
length_um = 629.1179871506521
inductance_ph_per_um = 0.1
conductance_s_per_um = 1e-08
source_resistance_ohm = 13115.5
driver = "drawn"
source_inductance_nh = 0.0
load_capacitance_ff = 3.74875
load = "drawn"
solved = "none"
