"""Cell characterisation"""

from dataclasses import dataclass
from pathlib import Path

from gust import kit as kitlib
from gust.cells import logic as logiclib
from gust.cells.nldm import Thresholds, measure_state
from gust.cells.pincap import measure_pincap
from gust.cells.tables import TABLES, grid_table, largest
from gust.jobs import run_jobs
from gust.spice.runner import Cache, ngspice_version


@dataclass(frozen=True)
class Workspace:
    """Where a stage keeps its cache, run folders and failed runs."""

    build: Path

    @property
    def cache(self):
        return Cache(self.build / "cache")

    @property
    def runs(self):
        return self.build / "runs"

    @property
    def failed(self):
        return self.build / "failed"


def deck_title(kit, purpose):
    """Title line naming the kit and simulator versions, so both key the cache."""
    return f"* gust {purpose} | {kitlib.kit_version(kit)} | {ngspice_version()}"


def add_seconds(spent, work, seconds):
    """Add each job's core-seconds to its corner's sum, where spent is given."""
    if spent is None:
        return
    for job, used in zip(work, seconds, strict=True):
        spent[job[2].name] = spent.get(job[2].name, 0.0) + used


# jobs: top-level functions so that the process pool can send them

def _logic_job(job, run_folder):
    kit, cell, corner, workspace = job
    title = deck_title(kit, f"logic {cell} {corner.name}")
    return logiclib.cell_logic(
        kit, cell, corner, title, run_folder, workspace.cache, workspace.failed
    )


def _state_job(job, run_folder):
    kit, cell, corner, state, points, thresholds, workspace, span, rule = job
    title = deck_title(kit, f"nldm {cell} {state.pin} {state.name} {corner.name}")
    return measure_state(
        kit, corner, cell, state, points, thresholds, title, run_folder,
        workspace.cache, workspace.failed, span=span, rule=rule,
    )


def _pincap_job(job, run_folder):
    kit, cell, corner, state, workspace = job
    title = deck_title(kit, f"pincap {cell} {state.pin} {corner.name}")
    return measure_pincap(
        kit, corner, cell, state, title, run_folder, workspace.cache, workspace.failed
    )


def find_logic(kit, pairs, jobs, workspace, spent=None):
    """Logic of every (cell, corner) pair, found in ngspice.

    spent, where given, maps each corner's name to its core-seconds, to
    which this stage's jobs are added.
    """
    work = [(kit, cell, corner, workspace) for cell, corner in pairs]
    seconds = []
    found = run_jobs(_logic_job, work, jobs, workspace.runs, "logic", seconds)
    add_seconds(spent, work, seconds)
    return {(job[1], job[2].name): logic for job, logic in zip(work, found)}


def measure_points(kit, logic, corners, points, headers, jobs, workspace, description, span=None,
                   rule="edge", spent=None):
    """Measure every side state of every cell at each cell's list of points.

    points maps a cell to its (slew, load) points. span, where given, maps a
    cell to the points whose extremes are probed to size the windows.
    Returns {(cell, corner name, pin, state name): [values per point]}.
    """
    work = []
    for corner in corners:
        thresholds = Thresholds.from_header(headers[corner.process])
        for (cell, corner_name), cell_logic in logic.items():
            if corner_name != corner.name or not points.get(cell):
                continue
            cell_span = span.get(cell) if span else None
            for state in cell_logic.states:
                work.append(
                    (kit, cell, corner, state, list(points[cell]), thresholds, workspace,
                     cell_span, rule)
                )

    # start the longest decks first, so that no worker is left with one at the end
    work.sort(key=lambda job: (-len(job[4]), job[2].vdd))
    seconds = []
    found = run_jobs(_state_job, work, jobs, workspace.runs, description, seconds)
    add_seconds(spent, work, seconds)
    return {
        (job[1], job[2].name, job[3].pin, job[3].name): values for job, values in zip(work, found)
    }


def measure_capacitance(kit, logic, corners, jobs, workspace, spent=None):
    """Rise and fall capacitance of every input pin, from its first side state."""
    work = []
    for corner in corners:
        for (cell, corner_name), cell_logic in logic.items():
            if corner_name != corner.name:
                continue
            seen = set()
            for state in cell_logic.states:
                if state.pin not in seen:
                    seen.add(state.pin)
                    work.append((kit, cell, corner, state, workspace))
    seconds = []
    found = run_jobs(_pincap_job, work, jobs, workspace.runs, "capacitance", seconds)
    add_seconds(spent, work, seconds)
    return {(job[1], job[2].name, job[3].pin): values for job, values in zip(work, found)}


@dataclass
class Arc:
    """Timing groups of one input pin to one output."""

    pin: str
    output: str
    sense: str
    states: list
    state_tables: dict
    default_tables: dict


@dataclass
class CellModel:
    cell: str
    area: float
    logic: object
    capacitance: dict
    arcs: list
    slews: list
    loads: list


def build_models(kit, logic, corner, templates, measured, capacitance):
    """Assemble the tables of every cell at one corner into cell models.

    templates maps each cell to its (slews, loads) index.
    """
    models = []
    for (cell, corner_name), cell_logic in sorted(logic.items()):
        if corner_name != corner.name:
            continue
        slews, loads = templates[cell]
        points = [(slew, load) for slew in slews for load in loads]
        arcs = []
        for output in cell_logic.outputs:
            for pin, states in cell_logic.arcs(output).items():
                state_tables = {}
                for state in states:
                    values = measured[(cell, corner.name, pin, state.name)]
                    by_point = dict(zip(points, values))
                    state_tables[state.name] = {
                        name: grid_table(slews, loads, by_point, name) for name in TABLES
                    }
                default, _ = largest(state_tables, slews, loads, cell, pin)
                arcs.append(
                    Arc(pin, output, logiclib.pin_sense(states), states, state_tables, default)
                )
        pins = {pin: capacitance[(cell, corner.name, pin)] for pin in cell_logic.inputs}
        models.append(
            CellModel(cell, kitlib.cell_area(kit, cell), cell_logic, pins, arcs, slews, loads)
        )
    return models
