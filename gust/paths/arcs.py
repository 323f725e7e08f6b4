"""Drive resistance of path arcs"""

from dataclasses import dataclass

from gust.cells import drive as drivelib


@dataclass(frozen=True)
class ArcDrive:
    """Rs of one path stage's own arc at one corner, per output edge, in ohm.

    t50 holds the 50 % times behind the two loads of the drive method, in s,
    per output edge.
    """

    cell: str
    pin: str
    side_state: str
    corner: str
    rise_ohm: float
    fall_ohm: float
    t50: tuple

    def resistance(self, edge):
        if edge == "rise":
            return self.rise_ohm
        if edge == "fall":
            return self.fall_ohm
        raise ValueError(f"unknown output edge {edge!r}")


def measure_arc(kit, corner, cell, state, thresholds, title, run_folder, cache=None,
                failed=None):
    """Rs of one arc, the cell entered by state.pin under state's side levels.

    The method of the drive table, on this side state alone: a 50 ps ramp,
    t50 behind 10 fF and 50 fF, Rs = (t50(50 fF) - t50(10 fF)) / (ln 2 x 40 fF).
    """
    def check(t50, deck_name):
        drivelib.drive_rows(cell, t50, drivelib.LOADS_PF, deck_name)

    t50 = drivelib.measure_t50(
        kit, corner, cell, [state], thresholds, title, run_folder, cache, failed, check=check
    )
    rows = {
        edge: (small, large, rs)
        for edge, _, small, large, rs in drivelib.drive_rows(cell, t50, drivelib.LOADS_PF, title)
    }
    return ArcDrive(
        cell, state.pin, state.name, corner.name, rows["rise"][2], rows["fall"][2],
        tuple((edge, rows[edge][0], rows[edge][1]) for edge in drivelib.EDGES),
    )
