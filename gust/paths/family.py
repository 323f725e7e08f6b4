"""SDF family"""

from dataclasses import dataclass

from gust.paths.pathlist import GATED, INPUT_EDGES, MAPPED

# At every corner and input edge, at least this many gated paths carry this
# share of their ngspice delay in wires.
GATED_HEAVY_SHARE = 0.20
GATED_HEAVY_PATHS = 2

# At every corner that runs the whole list, and each input edge, a gated
# path has this driver with Rw at least this share of its Rs, where the
# premise costs most.
EDGE_DRIVER = "sg13g2_buf_8"
EDGE_SHARE = 0.8

# At every corner that runs the whole list, and each input edge, at least
# this many mapped paths carry this share of their ngspice delay in wires.
MAPPED_HEAVY_SHARE = 0.30
MAPPED_HEAVY_PATHS = 2


@dataclass(frozen=True)
class Member:
    """One wire at one corner and edge: its Rw against its driving arc's Rs, in ohm."""

    net: str
    driver_cell: str
    edge: str
    wire_ohm: float
    drive_ohm: float

    @property
    def ratio(self):
        return self.wire_ohm / self.drive_ohm

    @property
    def inside(self):
        return self.wire_ohm <= self.drive_ohm


@dataclass(frozen=True)
class Membership:
    """One path at one corner and input edge: its declaration and its wires.

    wire_share is the share of the path's ngspice delay in its wire stages.
    """

    path: str
    corner: str
    input_edge: str
    declared: str
    members: tuple
    wire_share: float

    @property
    def computed(self):
        """gated where every wire lies in the family, mapped otherwise."""
        return GATED if all(member.inside for member in self.members) else MAPPED

    @property
    def matches(self):
        return self.declared == self.computed


def _where(membership):
    return f"path {membership.path} at {membership.corner}, input {membership.input_edge}"


def _wire(member):
    return (
        f"{member.net} ({member.edge}, Rw {member.wire_ohm:.1f} ohm,"
        f" Rs {member.drive_ohm:.1f} ohm of {member.driver_cell}, Rw/Rs {member.ratio:.3f})"
    )


def mismatches(memberships):
    """A message for each path whose declaration differs from its computed membership."""
    found = []
    for membership in memberships:
        if membership.matches:
            continue
        if membership.declared == GATED:
            beyond = [member for member in membership.members if not member.inside]
            found.append(
                f"{_where(membership)} is declared gated, but its wire {_wire(beyond[0])}"
                " lies beyond the SDF family"
            )
        else:
            found.append(
                f"{_where(membership)} is declared mapped, but all its wires lie in the SDF"
                f" family: {', '.join(_wire(member) for member in membership.members) or 'none'}"
            )
    return found


def shortfalls(memberships, corner_names, full_corner_names):
    """A message for each corner and input edge that lacks a path the family needs.

    Every named corner needs GATED_HEAVY_PATHS gated paths of at least
    GATED_HEAVY_SHARE. Each of full_corner_names, which run the whole
    list, also needs a gated path behind EDGE_DRIVER at Rw of at least
    EDGE_SHARE of Rs, and MAPPED_HEAVY_PATHS mapped paths of at least
    MAPPED_HEAVY_SHARE.
    """
    found = []
    for corner in corner_names:
        for input_edge in INPUT_EDGES:
            here = [
                membership for membership in memberships
                if membership.corner == corner and membership.input_edge == input_edge
            ]
            where = f"{corner}, input {input_edge}"

            # heavy gated paths
            heavy = [
                membership.path for membership in here
                if membership.declared == GATED and membership.members
                and membership.wire_share >= GATED_HEAVY_SHARE
            ]
            if len(heavy) < GATED_HEAVY_PATHS:
                found.append(
                    f"{where}: {len(heavy)} gated paths carry {100 * GATED_HEAVY_SHARE:g} % or"
                    f" more of their delay in wires, fewer than {GATED_HEAVY_PATHS}"
                    f" ({', '.join(heavy) or 'none'})"
                )
            if corner not in full_corner_names:
                continue

            # the strongest driver at the family's edge
            edge = [
                membership.path for membership in here
                if membership.declared == GATED and any(
                    member.driver_cell == EDGE_DRIVER and member.ratio >= EDGE_SHARE
                    for member in membership.members
                )
            ]
            if not edge:
                found.append(
                    f"{where}: no gated path behind {EDGE_DRIVER} with Rw at least"
                    f" {EDGE_SHARE:g} of its Rs"
                )

            # heavy mapped paths
            mapped = [
                membership.path for membership in here
                if membership.declared == MAPPED and membership.wire_share >= MAPPED_HEAVY_SHARE
            ]
            if len(mapped) < MAPPED_HEAVY_PATHS:
                found.append(
                    f"{where}: {len(mapped)} mapped paths carry {100 * MAPPED_HEAVY_SHARE:g} % or"
                    f" more of their delay in wires, fewer than {MAPPED_HEAVY_PATHS}"
                    f" ({', '.join(mapped) or 'none'})"
                )
    return found
