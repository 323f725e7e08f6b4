"""Temperature sweep tests"""

import pytest

from gust.cells.logic import SideState, cell_logic
from gust.kit import subckt_ports
from gust.spice.runner import SpiceError, run_deck
from gust.temperature import sweep as sweeplib
from gust.temperature.inversion import coefficient

# the sweep against a second simulation, as a share of its coefficient
AGREEMENT = 0.10

NAND_STATES = [
    SideState("B", "Y", {"A_N": 0, "C": 1}, "negative_unate"),
    SideState("B", "Y", {"A_N": 1, "C": 0}, "negative_unate"),
]

# a deck of its own: inv_2 behind a straight 100 ps ramp into 20 fF, one
# temperature per run, both edges in one transient each from DC
SECOND = """* gust test temperature second simulation
.lib {corner_lib} mos_tt
.include {netlist}
.temp {temperature}
vdd vdd 0 {vdd}
vss vss 0 0
vin a 0 pwl(0 0 20p 0 186.6667p {vdd})
x1 {ports} sg13g2_inv_2
cl y 0 20f
.control
set num_threads=1
tran 0.5p 4n 0 0.5p
meas tran fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
alter @vin[pwl] = [ 0 {vdd} 20p {vdd} 186.6667p 0 ]
tran 0.5p 4n 0 0.5p
meas tran rise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
.endc
.end
"""


def test_sweep_supplies_and_points():
    print(sweeplib.VOLTAGES)
    assert sweeplib.VOLTAGES[0] == 0.90 and sweeplib.VOLTAGES[-1] == 1.65
    assert len(sweeplib.VOLTAGES) == 16
    assert all(
        round(high - low, 9) == 0.05 for low, high in zip(sweeplib.VOLTAGES, sweeplib.VOLTAGES[1:])
    )
    assert len(sweeplib.sweep_points()) == 32
    assert sweeplib.TEMPERATURES == (-40.0, 125.0)


# the slowest side state at the plan's point

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_each_edge_either_order(order):
    states = [NAND_STATES[index] for index in order]
    delays = {
        ("A_N0_C1", "fall", 0, 0): 90e-12, ("A_N1_C0", "fall", 0, 0): 80e-12,
        ("A_N0_C1", "rise", 0, 0): 70e-12, ("A_N1_C0", "rise", 0, 0): 75e-12,
    }
    chosen = sweeplib.slowest_states(states, delays)
    print({edge: state.name for edge, state in chosen.items()})
    assert chosen["fall"].name == "A_N0_C1"
    assert chosen["rise"].name == "A_N1_C0"


def test_slowest_state_of_equals_is_the_first():
    delays = {(state.name, edge, 0, 0): 50e-12 for state in NAND_STATES for edge in ("rise", "fall")}
    chosen = sweeplib.slowest_states(NAND_STATES, delays)
    assert chosen["rise"].name == chosen["fall"].name == "A_N0_C1"


def test_edge_without_a_state_fails():
    delays = {("A_N0_C1", "fall", 0, 0): 90e-12}
    with pytest.raises(SpiceError, match="no side state of pin B gives a rise output"):
        sweeplib.slowest_states(NAND_STATES[:1], delays)


# the measured values

def values_of(delay=50e-12, level_fall=0.0, level_rise=0.9):
    return {"s0v0t0_d1": delay, "s0v0t0_e1": level_fall, "s0v0t0_d2": delay, "s0v0t0_e2": level_rise}


POINTS = [(0, 0.9, 0, -40.0)]
INV = [SideState("A", "Y", {}, "negative_unate")]


def test_read_delays_by_edge():
    found = sweeplib.read_delays(values_of(), INV, POINTS, "deck.sp")
    assert found == {("none", "fall", 0, 0): 50e-12, ("none", "rise", 0, 0): 50e-12}


@pytest.mark.parametrize("values, message", [
    (values_of(level_fall=0.0091), "output not settled .* fall edge of A in side state none at 0.9 V"),
    (values_of(level_rise=0.8909), "output not settled .* rise edge of A"),
    (values_of(delay=0.0), "delay 0 s at the fall edge"),
    (values_of(delay=-1e-15), "delay -1e-15 s at the fall edge"),
])
def test_read_delays_refuses_a_bad_point(values, message):
    with pytest.raises(SpiceError, match=message):
        sweeplib.read_delays(values, INV, POINTS, "deck.sp")


def test_read_delays_just_inside_settling():
    found = sweeplib.read_delays(values_of(level_fall=0.0089, level_rise=0.8911), INV, POINTS, "d")
    assert len(found) == 2


# the coefficient against a second simulation

@pytest.mark.spice
def test_coefficient_against_a_second_simulation(kit, typ, typ_thresholds, run_folder, cache):
    logic = cell_logic(kit, "sg13g2_inv_2", typ, "* gust test sweep logic", run_folder, cache)
    states = [state for state in logic.states if state.pin == "A"]
    sweeps = sweeplib.measure_pin(
        kit, "sg13g2_inv_2", states, typ_thresholds, "* gust test sweep inv_2", run_folder, cache
    )
    index = sweeplib.VOLTAGES.index(0.90)
    for sweep in sweeps:
        swept = coefficient(sweep.cold[index], sweep.hot[index])

        # run the same arc at each temperature in a deck of its own
        ports = " ".join(port.lower() for port in subckt_ports(kit, "sg13g2_inv_2"))
        delays = {}
        for temperature in (-40, 125):
            deck = SECOND.format(
                corner_lib=kit.corner_lib, netlist=kit.spice_netlist, temperature=temperature,
                vdd=0.9, half=0.45, ports=ports,
            )
            delays[temperature] = run_deck(kit, deck, ["rise", "fall"], run_folder, cache)[sweep.edge]
        second = coefficient(delays[-40], delays[125])
        print(f"{sweep.edge} at 0.90 V: sweep {swept * 1e6:+.2f} ppm/K"
              f" (cold {sweep.cold[index] * 1e12:.3f} ps, hot {sweep.hot[index] * 1e12:.3f} ps),"
              f" second {second * 1e6:+.2f} ppm/K"
              f" (cold {delays[-40] * 1e12:.3f} ps, hot {delays[125] * 1e12:.3f} ps)")
        assert abs(swept - second) <= AGREEMENT * abs(second)
