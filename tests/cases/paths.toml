# gust path list: each path is an input port, cells and wires in turn, and a load
#
# A cell stage names the cell, the input pin that the path enters by and the
# level of every other input. A wire stage names the layer, its length and
# L and G per um from the plan's sweep. A path runs at every corner whose
# library holds all of its cells.
#
# A wired path declares its SDF view gated or mapped, for every corner or
# per corner and input edge, and the run fails where the declaration does
# not match the wires' Rw against the Rs of their driving arcs. A wire is
# given by length_um, the same at every corner, or by rw_over_rs, from
# which the run sizes it at each corner from the smaller of its driving
# arc's two Rs, rounded to 10 um. The gated heavy wires sit at Rw = 0.85 of
# that Rs, the buf_8 wire at the family's edge at 0.88, and the mapped
# buf_8 wires at 2.2 and 2.3, where the near end still crosses its
# threshold upward.

[[path]]
name = "chain"
note = "the plan's chain of inv_2, nand3b_1 and inv_2, also at the inversion corners"
slew_ns = 0.1
load_pf = 0.02
stages = [
    { cell = "sg13g2_inv_2", pin = "A" },
    { cell = "sg13g2_nand3b_1", pin = "C", sides = { A_N = 0, B = 1 } },
    { cell = "sg13g2_inv_2", pin = "A" },
]

[[path]]
name = "short"
note = "three small inv_2 stages into a light load, the short path of the plan"
slew_ns = 0.02
load_pf = 0.002
stages = [
    { cell = "sg13g2_inv_2", pin = "A" },
    { cell = "sg13g2_inv_2", pin = "A" },
    { cell = "sg13g2_inv_2", pin = "A" },
]

[[path]]
name = "heavy_inv_metal1"
note = "inv_2 behind metal1 at 0.85 of its Rs, the chain's cells with a wire, also at the inversion corners"
slew_ns = 0.1
load_pf = 0.01
sdf = "gated"
stages = [
    { cell = "sg13g2_inv_2", pin = "A" },
    { wire = "metal1", inductance_ph_per_um = 0.3, conductance_s_per_um = 0, rw_over_rs = 0.85 },
    { cell = "sg13g2_nand3b_1", pin = "B", sides = { A_N = 0, C = 1 } },
    { cell = "sg13g2_inv_2", pin = "A" },
]

[[path]]
name = "heavy_buf_metal1"
note = "buf_8 behind metal1 at 2.3 times its Rs into inv_2 behind a fast input, a wire-heavy path of the SDF map"
slew_ns = 0.05
load_pf = 0.005
sdf = "mapped"
stages = [
    { cell = "sg13g2_buf_8", pin = "A" },
    { wire = "metal1", inductance_ph_per_um = 0.3, conductance_s_per_um = 0, rw_over_rs = 2.3 },
    { cell = "sg13g2_inv_2", pin = "A" },
]

[[path]]
name = "edge_buf_metal1"
note = "buf_8 behind metal1 at 0.88 of its Rs into inv_2, the strongest driver at the SDF family's edge"
slew_ns = 0.1
load_pf = 0.005
sdf = "gated"
stages = [
    { cell = "sg13g2_buf_8", pin = "A" },
    { wire = "metal1", inductance_ph_per_um = 0.3, conductance_s_per_um = 0, rw_over_rs = 0.88 },
    { cell = "sg13g2_inv_2", pin = "A" },
]

[[path]]
name = "heavy_buf_metal2"
note = "buf_8 behind metal2 at 2.2 times its Rs into inv_2 behind a fast input, a wire-heavy path of the SDF map"
slew_ns = 0.05
load_pf = 0.005
sdf = "mapped"
stages = [
    { cell = "sg13g2_buf_8", pin = "A" },
    { wire = "metal2", inductance_ph_per_um = 0.6, conductance_s_per_um = 0, rw_over_rs = 2.2 },
    { cell = "sg13g2_inv_2", pin = "A" },
]

[[path]]
name = "wire_inv_metal1"
note = "inv_2 behind metal1 at 0.85 of its Rs into a lightly loaded inv_2, a gated wire-heavy path"
slew_ns = 0.05
load_pf = 0.002
sdf = "gated"
stages = [
    { cell = "sg13g2_inv_2", pin = "A" },
    { wire = "metal1", inductance_ph_per_um = 0.3, conductance_s_per_um = 0, rw_over_rs = 0.85 },
    { cell = "sg13g2_inv_2", pin = "A" },
]

[[path]]
name = "wire_inv_metal2"
note = "inv_2 behind metal2 with L at 0.85 of its Rs into a lightly loaded inv_2, a gated wire-heavy path"
slew_ns = 0.05
load_pf = 0.002
sdf = "gated"
stages = [
    { cell = "sg13g2_inv_2", pin = "A" },
    { wire = "metal2", inductance_ph_per_um = 0.6, conductance_s_per_um = 0, rw_over_rs = 0.85 },
    { cell = "sg13g2_inv_2", pin = "A" },
]

[[path]]
name = "xnor_side"
note = "xnor2_1 A with B high, a side state that is not the slowest, whose output slew OpenSTA 3.1.0 merges with other arcs'"
slew_ns = 0.1
load_pf = 0.01
stages = [
    { cell = "sg13g2_inv_2", pin = "A" },
    { cell = "sg13g2_xnor2_1", pin = "A", sides = { B = 1 } },
    { cell = "sg13g2_inv_2", pin = "A" },
]

[[path]]
name = "aoi_mux"
note = "a221oi_1 A1 in one of its three side states, then mux2_1 A0 behind metal3"
slew_ns = 0.1
load_pf = 0.01
sdf = "gated"
stages = [
    { cell = "sg13g2_inv_2", pin = "A" },
    { cell = "sg13g2_a221oi_1", pin = "A1", sides = { A2 = 1, B1 = 0, B2 = 1, C1 = 0 } },
    { wire = "metal3", length_um = 300, inductance_ph_per_um = 0.1, conductance_s_per_um = 0 },
    { cell = "sg13g2_mux2_1", pin = "A0", sides = { A1 = 1, S = 0 } },
]

[[path]]
name = "mux_select"
note = "mux2_1 S and xnor2_1 B, the non-unate pins, each in one side state"
slew_ns = 0.05
load_pf = 0.02
stages = [
    { cell = "sg13g2_buf_8", pin = "A" },
    { cell = "sg13g2_mux2_1", pin = "S", sides = { A0 = 0, A1 = 1 } },
    { cell = "sg13g2_xnor2_1", pin = "B", sides = { A = 0 } },
    { cell = "sg13g2_inv_2", pin = "A" },
]

[[path]]
name = "nand_aoi"
note = "nand3b_1 A_N, the positive-unate pin, behind metal1 with G into a221oi_1 C1"
slew_ns = 0.2
load_pf = 0.05
sdf = "gated"
stages = [
    { cell = "sg13g2_nand3b_1", pin = "A_N", sides = { B = 1, C = 1 } },
    { wire = "metal1", length_um = 500, inductance_ph_per_um = 0, conductance_s_per_um = 1e-10 },
    { cell = "sg13g2_a221oi_1", pin = "C1", sides = { A1 = 0, A2 = 1, B1 = 1, B2 = 0 } },
    { cell = "sg13g2_buf_8", pin = "A" },
]
