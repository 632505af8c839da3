"""Draws the routing rules' limit cases for the kit's DRC: python tests/rule_cases.py OUT."""

import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rhcells import build, draw, grid, lef  # noqa: E402
from rhcells import template as tp  # noqa: E402
from rhcells.place import Placement  # noqa: E402
from rhcells.route import RouteModel  # noqa: E402
from rhcells.schematic import read_recipe, read_schematic  # noqa: E402

CASES = ROOT / "tests" / "cases"
FIRST = tp.METAL2_OFFSET // tp.X_STEP
TRACK_STEP = grid.TRACK_STEP
ROW = 4


def no_metal1_across_the_gap(model, net):
    return [(edge, 0) for (column, row, other), edge in model.v_edge.items() if row == grid.GAP_LOW and other == net]


def only_tracks(model, net, tracks):
    return [(literal, 0) for (column, row), literals in model.m2.items() for other, literal in literals.items()
            if other == net and column not in tracks]


def edge_via(model):
    """A Via1 on the first track, landed on a vertical wire, with horizontal Metal2 to the next track."""
    fixed = no_metal1_across_the_gap(model, "Y")
    fixed += [(model.via[(FIRST, 2, "Y")], 1), (model.m2_across[(FIRST, 2, "Y")], 1), (model.v_edge[(14, 1, "Y")], 1)]
    return fixed + [(model.h_edge[(column, 2, "Y")], 1) for column in range(FIRST, 14)]


def pad_space(model):
    """A's gate contact one column past the reach of Y's Via1 pad on the first track."""
    fixed = no_metal1_across_the_gap(model, "Y") + only_tracks(model, "Y", [FIRST])
    fixed += [(model.m2[(FIRST, row)]["Y"], 0) for row in range(ROW + 1, len(grid.ROWS))]
    return fixed + [(model.via[(FIRST, ROW, "Y")], 1), (model.gate_contact[(FIRST + grid.PAD_REACH + 1, "A")], 1)]


def strip_slot(model):
    """A Via1 pad six columns from a same-net strip with one Cont."""
    (_, column, _, rows), = [key for key in model.contact_at if key[0] == "n" and key[2] == "Y"]
    fixed = no_metal1_across_the_gap(model, "Y") + only_tracks(model, "Y", [column + 6])
    return fixed + [(model.via[(column + 6, rows[0], "Y")], 1)]


def rail_strip(model):
    """A VSS strip with one Cont whose only Metal1 is its way to the rail."""
    (_, column, _, _), = [key for key in model.contact_at if key[0] == "n" and key[2] == "VSS"]
    fixed = [(model.rail_edge[(column, "VSS")], 1), (model.v_edge[(column, 0, "VSS")], 0)]
    return fixed + [(edge, 0) for (c, row, net), edge in model.h_edge.items() if net == "VSS" and row == 0]


def gate_metal2(model, row):
    """A's Metal2 from the first track to the next, joined by a Via1 to A's gate contact there."""
    column = FIRST + TRACK_STEP
    return [(model.gate_contact[(column, "A")], 1), (model.via[(column, row, "A")], 1),
            (model.m2_across[(FIRST, row, "A")], 1)]


def across_one_row(model):
    """Horizontal Metal2 of two nets on one row, one track apart."""
    fixed = gate_metal2(model, ROW) + no_metal1_across_the_gap(model, "Y")
    fixed += only_tracks(model, "Y", [FIRST + 2 * TRACK_STEP, FIRST + 3 * TRACK_STEP])
    return fixed + [(model.m2_across[(FIRST + 2 * TRACK_STEP, ROW, "Y")], 1)]


def across_two_rows(model):
    """Horizontal Metal2 of two nets over the same tracks, METAL2_APART rows apart."""
    row = ROW + grid.METAL2_APART
    fixed = gate_metal2(model, ROW)
    return fixed + [(model.via[(FIRST + TRACK_STEP, row, "Y")], 1), (model.m2_across[(FIRST, row, "Y")], 1)]


MIX = {"XMN1": (8, False), "XMN2": (12, False), "XMP1": (8, False), "XMP2": (15, False)}
MIX_SHARES = [("XMN1", "XMN2", False), ("XMP1", "XMP2", True)]

# name, source case, sites, devices, shares, fixed literals
RULE_CASES = [
    ("tc_room_edge_via", "tc_inv", 4, {"XMN": (10, False), "XMP": (10, False)}, [], edge_via),
    ("tc_room_pad_space", "tc_mix", 4, MIX, MIX_SHARES, pad_space),
    ("tc_room_strip_slot", "tc_one_contact", 4, {"XMN": (11, False), "XMP": (11, False)}, [], strip_slot),
    ("tc_room_rail_strip", "tc_one_contact", 4, {"XMN": (10, False), "XMP": (10, False)}, [], rail_strip),
    ("tc_room_across_one_row", "tc_mix", 4, MIX, MIX_SHARES, across_one_row),
    ("tc_room_across_two_rows", "tc_mix", 4, MIX, MIX_SHARES, across_two_rows),
]


# the solution's list of each piece that a fixed literal can name, by the literal's prefix
PIECES = {"via": "vias", "m2h": "metal2_across", "eh": "horizontal", "ev": "vertical",
          "gc": "gate_contacts", "rail": "rail_edges"}


def drawn(literal_name, solution):
    """Whether the drawing holds the piece that a fixed literal names; an unknown kind is an error."""
    kind, *rest = literal_name.split("_")
    if kind not in PIECES:
        raise RuntimeError(f"cannot tell whether {literal_name} is drawn")
    numbers = 1 if kind in ("gc", "rail") else 2
    piece = tuple(int(text) for text in rest[:numbers]) + ("_".join(rest[numbers:]),)
    return piece in getattr(solution, PIECES[kind])


def draw_case(name, source, sites, devices, shares, literals, out):
    cell = read_schematic(CASES / f"{source}.spice")
    recipe = read_recipe(CASES / f"{source}.toml")
    model = RouteModel(cell, recipe, sites, Placement(sites, dict(devices), list(shares)), margin=4 * sites * 6)
    fixed = literals(model)
    for literal, value in fixed:
        model.m.Add(literal == value)
    status, solution, _ = model.solve((20.0, 0.5), 1, 1)
    if status not in build.SOLVED:
        raise RuntimeError(f"{name}: the routing with its limit case fixed is {status}")
    missing = [key for key, value in fixed if value and key.Name() and not drawn(key.Name(), solution)]
    if missing:
        raise RuntimeError(f"{name}: the limit case is not in the drawing, which leaves out {missing[0].Name()}")
    renamed = dataclasses.replace(cell, name=name)
    layout = draw.draw(renamed, solution)
    build.save_layout(layout, out / "gds" / f"{name}.gds")
    (out / "lef" / f"{name}.lef").write_text(lef.cell_lef(layout, renamed, recipe))
    netlist = (CASES / f"{source}.spice").read_text().replace(source, name)
    (out / "cells" / f"{name}.spice").write_text(netlist)


def main(argv):
    if len(argv) != 1:
        print("usage: python tests/rule_cases.py OUT", file=sys.stderr)
        return 2
    out = Path(argv[0])
    for folder in ("gds", "lef", "cells"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for case in RULE_CASES:
        draw_case(*case, out)
        print(f"{case[0]}: drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
