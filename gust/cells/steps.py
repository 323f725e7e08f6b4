"""Time-step rule and ending comparison"""

from dataclasses import dataclass

from gust.cells.nldm import Thresholds, measure_state, probe_windows
from gust.cells.tables import TABLES, allowed_error
from gust.progress import child_seconds

# the limit for a change of step rule: the larger of these
LIMIT_PERCENT = 0.5
LIMIT_NS = 0.0005


@dataclass
class Difference:
    """Largest change of one table between the fixed and the edge rule."""

    table: str
    point: tuple
    fixed_ns: float
    edge_ns: float

    @property
    def change_ns(self):
        return abs(self.edge_ns - self.fixed_ns)

    @property
    def ratio(self):
        """Change over what the limit allows at this point."""
        return self.change_ns / allowed_error(self.fixed_ns, LIMIT_PERCENT, LIMIT_NS)


def worst_differences(points, fixed, edge):
    """The point of largest change over the limit, per table."""
    if not (len(points) == len(fixed) == len(edge)):
        raise ValueError("fixed and edge runs must hold one value set per point")
    worst = {}
    for point, before, after in zip(points, fixed, edge):
        for table in TABLES:
            found = Difference(table, point, before[table], after[table])
            if table not in worst or found.ratio > worst[table].ratio:
                worst[table] = found
    return [worst[table] for table in TABLES]


def slowest_name(delays):
    """Name whose delay is largest; a tie or an empty map fails."""
    if not delays:
        raise ValueError("no corner was probed")
    ranked = sorted(delays.items(), key=lambda item: item[1], reverse=True)
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise ValueError(f"corners {ranked[0][0]} and {ranked[1][0]} tie as the slowest")
    return ranked[0][0]


def slowest_corner(kit, cell, state, corners, headers, slews, loads, title, run_folder, cache):
    """The corner whose largest probed delay at the index's far end is largest."""
    delays = {}
    for corner in corners:
        thresholds = Thresholds.from_header(headers[corner.process])
        probe_points, probe = probe_windows(
            kit, corner, cell, state, slews, loads, thresholds, f"{title} {corner.name}",
            run_folder, cache, None,
        )
        far = dict(zip(probe_points, probe))[(max(slews), max(loads))]
        delays[corner.name] = max(far["cell_rise"], far["cell_fall"])
    name = slowest_name(delays)
    return next(corner for corner in corners if corner.name == name), delays


def measure_each(kit, corner, cell, state, points, thresholds, title, run_folder, failed,
                 option, choices):
    """One side state at every point under each choice of one option of measure_state, uncached.

    Returns the values and the core-seconds of each choice.
    """
    values = {}
    seconds = {}
    for choice in choices:
        started = child_seconds()
        values[choice] = measure_state(
            kit, corner, cell, state, points, thresholds, f"{title} {choice}", run_folder,
            None, failed, **{option: choice},
        )
        seconds[choice] = child_seconds() - started
    return values, seconds


def compare_state(kit, corner, cell, state, points, thresholds, title, run_folder, failed):
    """Both rules at every point of one side state, uncached.

    Returns the worst change per table and the core-seconds of each rule.
    """
    values, seconds = measure_each(
        kit, corner, cell, state, points, thresholds, title, run_folder, failed,
        "rule", ("fixed", "edge"),
    )
    return worst_differences(points, values["fixed"], values["edge"]), seconds


def changed_points(points, before, after):
    """Points at which any table's written digits differ between two runs."""
    if not (len(points) == len(before) == len(after)):
        raise ValueError("both runs must hold one value set per point")
    return [
        point for point, first, second in zip(points, before, after)
        if any(f"{first[table]:.6g}" != f"{second[table]:.6g}" for table in TABLES)
    ]


def compare_endings(kit, corner, cell, state, points, thresholds, title, run_folder, failed):
    """Both endings at every point of one side state, uncached.

    Returns the points whose written tables differ and the core-seconds of
    each ending.
    """
    values, seconds = measure_each(
        kit, corner, cell, state, points, thresholds, title, run_folder, failed,
        "ending", ("window", "settled"),
    )
    return changed_points(points, values["window"], values["settled"]), seconds
