"""Drive resistance tests"""

import math
import re

import pytest

from gust.cells import drive as drivelib
from gust.cells.drive import (
    COLUMNS,
    LOADS_PF,
    STEP,
    DriveError,
    DriveRow,
    default_states,
    drive_deck,
    drive_resistance,
    drive_rows,
    measure_drive,
    measure_t50,
    read_drive,
    read_t50,
    resistance,
    slowest_state,
    transient_key,
    write_drive,
)
from gust.cells.logic import SideState, cell_logic
from gust.cells.nldm import SETTLE_SHARE, output_edges
from gust.spice.runner import SpiceError, render, run_deck

CELL = "sg13g2_inv_2"

# loads of the second simulation, in pF
CHECK_LOADS_PF = (0.01, 0.03)

# the cell and the ideal step through Rs must agree to this share
AGREEMENT = 0.10

# the RC deck against R C ln 2, a check of the RC deck alone
RC_AGREEMENT = 0.01

# t50 at STEP against a run at STEP / 5 with reltol 1e-5
STEP_AGREEMENT = 1e-4

XNOR_STATES = [
    SideState("A", "Y", {"B": 0}, "negative_unate"),
    SideState("A", "Y", {"B": 1}, "positive_unate"),
]


def relative(value, reference):
    return abs(value - reference) / abs(reference)


@pytest.fixture
def inv_logic(kit, typ, tmp_path, cache):
    return cell_logic(kit, CELL, typ, "* gust test drive logic", tmp_path / "run", cache)


# the ideal step through Rs

def step_rc_values(kit, corner, thresholds, rs, run_folder, cache):
    """t50 of an ideal step through each edge's Rs into both check loads, in s."""
    small, large = (load * 1e-12 for load in CHECK_LOADS_PF)

    # settle for 15 time constants of the slower branch, at a step of a
    # hundredth of the faster one's
    start = 20e-12
    stop = start + 15 * max(rs.values()) * large
    step = min(rs.values()) * small / 100
    deck = render(
        "step_rc.sp",
        title="* gust test drive ideal step through Rs",
        vdd=f"{corner.vdd:g}",
        start=f"{start:.6e}",
        end=f"{start + 1e-15:.6e}",
        rise_ohm=f"{rs['rise']:.6g}",
        fall_ohm=f"{rs['fall']:.6g}",
        small=f"{small:.6e}",
        large=f"{large:.6e}",
        step=f"{step:.4e}",
        stop=f"{stop + 2 * step:.6e}",
        end_time=f"{stop:.6e}",
        rise_input=f"{corner.vdd * thresholds.input_rise:.6g}",
        rise_output=f"{corner.vdd * thresholds.output_rise:.6g}",
        fall_input=f"{corner.vdd * thresholds.input_fall:.6g}",
        fall_output=f"{corner.vdd * thresholds.output_fall:.6g}",
    )
    names = [f"{edge}_{size}" for edge in ("rise", "fall") for size in ("small", "large")]
    expected = [f"{kind}_{name}" for kind in ("t50", "end") for name in names]
    values = run_deck(kit, deck, expected, run_folder, cache)

    # refuse an RC output that has not settled
    for edge, rail in (("rise", corner.vdd), ("fall", 0.0)):
        for size in ("small", "large"):
            level = values[f"end_{edge}_{size}"]
            assert abs(level - rail) <= SETTLE_SHARE * corner.vdd, f"{edge} {size} at {level} V"
    return values


@pytest.mark.spice
def test_inv_2_against_ideal_step_through_rs(
    kit, typ, typ_thresholds, inv_logic, tmp_path, cache
):
    # Rs of both edges
    rows = measure_drive(
        kit, typ, inv_logic, typ_thresholds, "* gust test drive inv_2", tmp_path / "run", cache
    )
    rs = {row.edge: row.rs_ohm for row in rows}
    print(f"{CELL} at {typ.name}: Rs rise {rs['rise']:.1f} ohm, fall {rs['fall']:.1f} ohm")

    # the cell into the check loads, from the same ramp
    states = default_states(inv_logic)
    t50 = measure_t50(
        kit, typ, CELL, states, typ_thresholds, "* gust test drive inv_2 check loads",
        tmp_path / "run", cache, loads=CHECK_LOADS_PF,
    )[states[0].name]
    cell_difference = {edge: t50[edge][1] - t50[edge][0] for edge in rs}

    # the ideal step through each edge's Rs into the same loads
    values = step_rc_values(kit, typ, typ_thresholds, rs, tmp_path / "step_rc", cache)
    span = (CHECK_LOADS_PF[1] - CHECK_LOADS_PF[0]) * 1e-12
    step_difference = {}
    for edge in rs:
        step_difference[edge] = values[f"t50_{edge}_large"] - values[f"t50_{edge}_small"]
        closed_form = rs[edge] * span * math.log(2)
        print(
            f"{edge}: cell {cell_difference[edge] * 1e12:.3f} ps, ideal step"
            f" {step_difference[edge] * 1e12:.3f} ps, R C ln 2 {closed_form * 1e12:.3f} ps"
        )
        assert relative(step_difference[edge], closed_form) <= RC_AGREEMENT, edge

    # each edge against the step through its own Rs
    for edge in rs:
        assert relative(cell_difference[edge], step_difference[edge]) <= AGREEMENT, edge

    # Show that exchanged edges would fail: the two Rs differ by more than
    # the agreement, and each cell edge misses the other edge's step.
    assert relative(rs["rise"], rs["fall"]) > AGREEMENT
    assert relative(rs["fall"], rs["rise"]) > AGREEMENT
    assert relative(cell_difference["rise"], step_difference["fall"]) > AGREEMENT
    assert relative(cell_difference["fall"], step_difference["rise"]) > AGREEMENT


@pytest.mark.spice
def test_step_against_a_finer_and_tighter_run(kit, typ, typ_thresholds, inv_logic, tmp_path):
    states = default_states(inv_logic)

    def run(step, option):
        deck, expected = drive_deck(
            kit, typ, CELL, states, LOADS_PF, 1.0, step, typ_thresholds,
            f"* gust test drive step {step:g}",
        )
        deck = deck.replace(".control", f"{option}\n.control", 1)
        values = run_deck(kit, deck, expected, tmp_path / "step")
        return read_t50(values, states, LOADS_PF, typ.vdd, "step run")[states[0].name]

    coarse = run(STEP, "* default tolerances")
    fine = run(STEP / 5, ".option reltol=1e-5")
    for edge in ("rise", "fall"):
        for load, at_step, reference in zip(LOADS_PF, coarse[edge], fine[edge]):
            print(
                f"{edge} at {load:g} pF: {at_step * 1e12:.4f} ps at {STEP * 1e12:g} ps,"
                f" {reference * 1e12:.4f} ps at {STEP * 0.2e12:g} ps and reltol 1e-5"
            )
            assert relative(at_step, reference) <= STEP_AGREEMENT, (edge, load)


# formula and pick

def test_rs_by_hand():
    # 1 kohm into 40 fF more moves t50 by 1000 x 40e-15 x ln 2 = 27.7259 ps
    rs = resistance(20e-12, 20e-12 + 27.725887e-12, 0.04, "hand case")
    print(f"Rs from 20 ps and 47.725887 ps: {rs:.4f} ohm")
    assert rs == pytest.approx(1000.0, rel=1e-6)


@pytest.mark.parametrize(
    "small, large, message",
    [
        (30e-12, 30e-12, r"Rs 0 ohm .* in hand case"),
        (30e-12, 29.999e-12, r"Rs -.* ohm .* in hand case"),
        (0.0, 30e-12, r"t50 0 s in hand case"),
        (20e-12, -1e-12, r"t50 -1e-12 s in hand case"),
    ],
)
def test_rs_not_positive_fails(small, large, message):
    with pytest.raises(SpiceError, match=message):
        resistance(small, large, 0.04, "hand case")


def test_rs_just_positive_passes():
    assert resistance(30e-12, 30.001e-12, 0.04, "hand case") > 0


@pytest.mark.parametrize("order", [("B0", "B1"), ("B1", "B0")])
def test_slowest_state_either_order(order):
    t50 = {"B0": 120e-12, "B1": 125e-12}
    ordered = {name: t50[name] for name in order}
    print(f"order {order}: picked {slowest_state(ordered)}")
    assert slowest_state(ordered) == "B1"

    # the other state slower
    swapped = {name: 245e-12 - t50[name] for name in order}
    assert slowest_state(swapped) == "B0"


def test_slowest_state_of_equals_is_the_first():
    assert slowest_state({"B1": 1e-10, "B0": 1e-10}) == "B1"


@pytest.mark.parametrize("rise_slower", ["B0", "B1"])
def test_rows_pick_each_edge_on_its_own(rise_slower):
    # B0 slower at 50 fF for one edge, B1 for the other
    fall_slower = "B1" if rise_slower == "B0" else "B0"
    t50 = {
        "B0": {"rise": [40e-12, 100e-12], "fall": [40e-12, 100e-12]},
        "B1": {"rise": [40e-12, 100e-12], "fall": [40e-12, 100e-12]},
    }
    t50[rise_slower]["rise"] = [30e-12, 110e-12]
    t50[fall_slower]["fall"] = [50e-12, 105e-12]
    rows = drive_rows("sg13g2_xnor2_1", t50, LOADS_PF, "hand case")
    picked = {edge: name for edge, name, *_ in rows}
    print(f"picked {picked}")
    assert picked == {"rise": rise_slower, "fall": fall_slower}
    by_edge = {edge: rs for edge, _, _, _, rs in rows}
    assert by_edge["rise"] == pytest.approx(80e-12 / (math.log(2) * 40e-15))
    assert by_edge["fall"] == pytest.approx(55e-12 / (math.log(2) * 40e-15))


# settling

def settled_values(shift):
    """Values of both xnor2_1 states with every output shift of VDD off its rail."""
    vdd = 1.2
    values = {}
    for state_index, state in enumerate(XNOR_STATES):
        for load_index in range(len(LOADS_PF)):
            key = transient_key(state_index, load_index)
            for tag, edge in zip(("1", "2"), output_edges(state)):
                rail = vdd if edge == "rise" else 0.0
                values[f"{key}_e{tag}"] = rail - shift * vdd if edge == "rise" else shift * vdd
                values[f"{key}_d{tag}"] = 50e-12 * (load_index + 1)
    return values


def test_output_just_inside_settling_passes():
    t50 = read_t50(settled_values(0.99 * SETTLE_SHARE), XNOR_STATES, LOADS_PF, 1.2, "hand deck")
    assert t50["B0"]["fall"] == [50e-12, 100e-12]
    assert t50["B1"]["rise"] == [50e-12, 100e-12]


def test_output_just_past_settling_fails():
    with pytest.raises(SpiceError, match="output not settled .* in hand deck"):
        read_t50(settled_values(1.01 * SETTLE_SHARE), XNOR_STATES, LOADS_PF, 1.2, "hand deck")


def test_t50_not_positive_fails():
    values = settled_values(0.0)
    values["s1l0_d2"] = 0.0
    with pytest.raises(SpiceError, match=r"t50 0 s at the fall edge of side state B1 .* hand deck"):
        read_t50(values, XNOR_STATES, LOADS_PF, 1.2, "hand deck")


# failed runs

@pytest.mark.spice
def test_window_too_short_fails_naming_the_deck(kit, typ, typ_thresholds, inv_logic, tmp_path):
    failed = tmp_path / "failed"
    with pytest.raises(SpiceError) as caught:
        measure_drive(
            kit, typ, inv_logic, typ_thresholds, "* gust test drive short window",
            tmp_path / "run", None, failed, factor=0.1, retries=0,
        )
    message = str(caught.value)
    print(message)
    assert "output not settled" in message
    assert re.search(re.escape(str(failed)) + r"/[0-9a-f]{16}/deck\.sp", message)
    assert len(list(failed.glob("*/deck.sp"))) == 1


@pytest.mark.spice
def test_one_retry_widens_the_short_window(kit, typ, typ_thresholds, inv_logic, tmp_path, cache):
    # 0.1 of the window fails, and one retry at 4 times that settles
    failed = tmp_path / "failed"
    retried = measure_drive(
        kit, typ, inv_logic, typ_thresholds, "* gust test drive retry", tmp_path / "run", cache,
        failed, factor=0.1, retries=1,
    )
    assert len(list(failed.glob("*/deck.sp"))) == 1
    full = measure_drive(
        kit, typ, inv_logic, typ_thresholds, "* gust test drive full", tmp_path / "run", cache,
    )
    for short, whole in zip(retried, full):
        print(f"{short.edge}: Rs {short.rs_ohm:.2f} ohm after a retry, {whole.rs_ohm:.2f} ohm")
        assert relative(short.rs_ohm, whole.rs_ohm) < 1e-3


# stage

@pytest.mark.spice
def test_stage_writes_a_readable_table(tmp_path):
    build = tmp_path / "build"
    paths = drivelib.drive(
        "typ_1p20V_25C", [CELL], 1, build, "pytest tests/test_drive.py", "gust test"
    )
    assert paths == [build / "drive" / "typ_1p20V_25C.csv"]
    text = paths[0].read_text()
    print(text)
    assert text.startswith("# generated by gust test with pytest tests/test_drive.py\n")
    rows = read_drive(paths[0])
    edges = [(row.cell, row.pin, row.edge) for row in rows]
    assert edges == [(CELL, "A", "rise"), (CELL, "A", "fall")]
    for row in rows:
        expected = (row.t50_50ff_ps - row.t50_10ff_ps) * 1e-12 / (math.log(2) * 40e-15)
        assert row.rs_ohm == pytest.approx(expected, rel=1e-5)


@pytest.mark.spice
def test_failed_stage_leaves_no_table(tmp_path, monkeypatch):
    build = tmp_path / "build"
    stale = build / "drive" / "typ_1p20V_25C.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text("# generated by an earlier run\n")

    # Shrink every window past what the retries can widen. The workers fork
    # from this process, so they see the shrunk windows.
    monkeypatch.setattr(drivelib, "WINDOW_BASE", 1e-12)
    monkeypatch.setattr(drivelib, "WINDOW_PER_PF", 1e-12)
    failed = re.escape(str(build / "failed"))
    with pytest.raises(SpiceError, match=failed + r"/[0-9a-f]{16}/deck\.sp"):
        drivelib.drive("typ_1p20V_25C", [CELL], 1, build, "pytest", "gust test")
    assert not stale.exists()


# table

ROWS = [
    DriveRow("sg13g2_inv_2", "A", "none", "rise", 42.8135, 98.6928, 2015.44),
    DriveRow("sg13g2_inv_2", "A", "none", "fall", 39.9204, 84.6467, 1613.15),
    DriveRow("sg13g2_xnor2_1", "A", "B0", "rise", 122.023, 353.118, 8335.01),
]


def table_lines(tmp_path):
    path = write_drive(tmp_path / "drive.csv", ROWS, "pytest", "gust test")
    return path, path.read_text().splitlines()


def test_table_reads_back(tmp_path):
    path, lines = table_lines(tmp_path)
    assert lines[1] == ",".join(COLUMNS)
    rows = read_drive(path)
    assert rows == ROWS
    assert drive_resistance(rows, "sg13g2_inv_2", "fall") == 1613.15


def test_table_writes_six_digits(tmp_path):
    row = DriveRow("sg13g2_inv_2", "A", "none", "rise", 42.81396, 98.6938, 2015.4395620154783)
    path = write_drive(tmp_path / "drive.csv", [row], "pytest", "gust test")
    assert path.read_text().splitlines()[2] == "sg13g2_inv_2,A,none,rise,42.814,98.6938,2015.44"


def test_missing_table_fails(tmp_path):
    path = tmp_path / "typ_1p20V_25C.csv"
    with pytest.raises(DriveError, match=f"drive table missing: {re.escape(str(path))}"):
        read_drive(path)


def rewrite(tmp_path, change):
    path, lines = table_lines(tmp_path)
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_table_without_generator_comment_fails(tmp_path):
    path = rewrite(tmp_path, lambda lines: lines[1:])
    with pytest.raises(DriveError, match=f"{re.escape(str(path))} line 1: no comment"):
        read_drive(path)


def test_table_with_another_header_fails(tmp_path):
    path = rewrite(tmp_path, lambda lines: [lines[0], lines[1].replace("rs_ohm", "rs")] + lines[2:])
    with pytest.raises(DriveError, match=f"{re.escape(str(path))} line 2: header"):
        read_drive(path)


def test_garbled_number_fails(tmp_path):
    path = rewrite(tmp_path, lambda lines: lines[:3] + [lines[3].replace("1613.15", "1613.1x")])
    with pytest.raises(
        DriveError, match=f"{re.escape(str(path))} line 4: rs_ohm '1613.1x' is not a number"
    ):
        read_drive(path)


def test_short_row_fails(tmp_path):
    path = rewrite(tmp_path, lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]])
    with pytest.raises(DriveError, match=f"{re.escape(str(path))} line 4: 6 fields"):
        read_drive(path)


def test_duplicate_row_fails(tmp_path):
    path = rewrite(tmp_path, lambda lines: lines + [lines[2]])
    with pytest.raises(
        DriveError, match=f"{re.escape(str(path))} line 6: sg13g2_inv_2 rise appears twice"
    ):
        read_drive(path)


def test_unknown_edge_fails(tmp_path):
    path = rewrite(tmp_path, lambda lines: lines[:2] + [lines[2].replace(",rise,", ",up,")])
    with pytest.raises(DriveError, match=f"{re.escape(str(path))} line 3: unknown edge 'up'"):
        read_drive(path)


@pytest.mark.parametrize("value", ["0", "-2015.44", "nan", "inf"])
def test_value_not_positive_fails(tmp_path, value):
    path = rewrite(tmp_path, lambda lines: lines[:2] + [lines[2].replace("2015.44", value)])
    with pytest.raises(DriveError, match=f"{re.escape(str(path))} line 3: rs_ohm is"):
        read_drive(path)


def test_missing_row_fails():
    with pytest.raises(DriveError, match="no Rs of sg13g2_buf_8 rise"):
        drive_resistance(ROWS, "sg13g2_buf_8", "rise")
