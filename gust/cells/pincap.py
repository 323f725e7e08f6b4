"""Input pin capacitance"""

from gust.cells.logic import instance_ports, net
from gust.cells.nldm import START, ramp, side_sources
from gust.spice.runner import SpiceError, render, run_deck

# input edge and output load of the capacitance run
SLEW_NS = 0.1
LOAD_PF = 0.01

# half period: long enough for the output to settle at any corner, in s
HALF_PERIOD = 10e-9
STEP = 5e-12


def pincap_deck(kit, corner, cell, state, title, dut=None):
    """Deck text of the charge run; dut replaces the cell for a hand check."""
    if dut is None:
        dut = f"x1 {instance_ports(kit, cell)} {cell}"
    half = ramp(SLEW_NS) + HALF_PERIOD
    return render(
        "pincap.sp",
        title=title,
        cell=cell,
        pin=state.pin,
        state=state.name,
        corner_lib=kit.corner_lib,
        section=corner.section,
        netlist=kit.spice_netlist,
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        tslew=f"{SLEW_NS * 1e-9:.6e}",
        thalf=f"{half:.6e}",
        tstart=f"{START:.3e}",
        sides=side_sources(state, corner.vdd) or "* none",
        pin_net=net(state.pin),
        dut=dut,
        output_net=net(state.output),
        load=f"{LOAD_PF * 1e-12:.6e}",
        tstep=f"{STEP:.3e}",
        tstop=f"{START + 2 * half:.6e}",
        t_mid=f"{START + half:.6e}",
    )


def measure_pincap(kit, corner, cell, state, title, run_folder, cache=None, failed=None, dut=None):
    """Rise and fall capacitance of the state's pin, in pF: charge over swing."""
    deck = pincap_deck(kit, corner, cell, state, title, dut)

    def capacitance(values, deck_path="", log=""):
        # ngspice counts source current into the + node, so a charging edge reads negative
        rise = -values["q_rise"] / corner.vdd * 1e12
        fall = values["q_fall"] / corner.vdd * 1e12
        for name, value in (("rise", rise), ("fall", fall)):
            if not value > 0:
                raise SpiceError(
                    f"{name} capacitance {value:g} pF of {cell} pin {state.pin}"
                    f" in {deck_path} (log {log})"
                )
        return {"rise_capacitance": rise, "fall_capacitance": fall}

    values = run_deck(kit, deck, ["q_rise", "q_fall"], run_folder, cache, failed, check=capacitance)
    return capacitance(values)
