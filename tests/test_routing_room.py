"""Via1 landings by the Metal1 polygon, pad clearances, supply strips at the rails and horizontal Metal2,
each tried just past its limit and just inside it."""

import math
from pathlib import Path

import klayout.db as kdb
import pytest

from rhcells import draw, grid
from rhcells import template as tp
from rhcells.place import Placement
from rhcells.route import RouteModel
from rhcells.rules import value
from test_rules import SOLVED, load, mix_placement, outcome

# thresholds from the rule values
PAD_HALF = value("V1.a") // 2 + value("V1.c1")
PAD_REACH = max(k for k in range(1, 10) if k * tp.X_STEP - value("M1.a") / 2 - PAD_HALF < value("M1.b"))
SLOT = [k for k in range(1, 10) if 0 < k * tp.X_STEP - value("M1.a") / 2 - PAD_HALF < value("M1.b")]
TRACK_STEP = tp.METAL2_PITCH // tp.X_STEP
METAL2_ROWS = math.ceil((2 * (value("V1.a") / 2 + value("M2.c1")) + value("M2.b")) / tp.TRACK_PITCH)
FIRST = tp.METAL2_OFFSET // tp.X_STEP


@pytest.fixture(scope="module")
def mix():
    return RouteModel(*load("tc_mix"), 4, mix_placement(), margin=24)


def one_contact(sites, gate, flipped=False):
    cell, recipe = load("tc_one_contact")
    placement = Placement(sites, {"XMN": (gate, flipped), "XMP": (gate, flipped)}, [])
    return RouteModel(cell, recipe, sites, placement, margin=4 * sites * 6)


def strip_of(model, kind, net):
    (key,) = [key for key in model.contact_at if key[0] == kind and key[2] == net]
    return key


# Via1 on a vertical wire: on the first track no run along the row fits, so the wire is the landing

ROW = 4


@pytest.mark.parametrize("net", ["A", "Y"])
def test_via_without_run_or_wire_rejects(mix, net):
    assert mix.landing(FIRST, ROW, net, grid.VIA_HALF) is None
    fixed = [(mix.via[(FIRST, ROW, net)], 1), (mix.v_edge[(FIRST, ROW, net)], 0), (mix.v_edge[(FIRST, ROW - 1, net)], 0)]
    assert outcome(mix, fixed) == "INFEASIBLE"


@pytest.mark.parametrize("net, below", [("A", 0), ("A", 1), ("Y", 0), ("Y", 1)])
def test_via_on_a_vertical_wire_accepts(mix, net, below):
    up, down = mix.v_edge[(FIRST, ROW, net)], mix.v_edge[(FIRST, ROW - 1, net)]
    fixed = [(mix.via[(FIRST, ROW, net)], 1), (down if below else up, 1), (up if below else down, 0)]
    assert outcome(mix, fixed) in SOLVED


def test_via_run_just_short_rejects(mix):
    # on track 9 of row 2 a run of VIA_HALF columns either side lands the via; one node short does not
    column, row = 9, 2
    assert grid.VIA_HALF == 3
    walls = [(mix.v_edge[(column, row, "Y")], 0), (mix.v_edge[(column, row - 1, "Y")], 0), (mix.via[(column, row, "Y")], 1)]
    assert outcome(mix, walls) in SOLVED
    for spot in (column - grid.VIA_HALF, column + grid.VIA_HALF):
        assert outcome(mix, walls + [(mix.use[(spot, row)]["Y"], 0)]) == "INFEASIBLE"
    for spot in (column - grid.VIA_HALF - 1, column + grid.VIA_HALF + 1):
        assert outcome(mix, walls + [(mix.use[(spot, row)]["Y"], 0)]) in SOLVED


# the pad is wider than a wire, so other nets keep M1.b from the pad as drawn

@pytest.mark.parametrize("net, other", [("A", "Y"), ("Y", "A")])
def test_pad_space_to_other_net(mix, net, other):
    assert PAD_REACH == grid.PAD_REACH == 5
    landed = [(mix.via[(FIRST, ROW, net)], 1), (mix.v_edge[(FIRST, ROW, net)], 1)]
    assert outcome(mix, landed + [(mix.use[(FIRST + PAD_REACH, ROW)][other], 1)]) == "INFEASIBLE"
    assert outcome(mix, landed + [(mix.use[(FIRST + PAD_REACH + 1, ROW)][other], 1)]) in SOLVED


# a pad 3 to 5 columns along its row from a same-net strip with one Cont leaves a slot under M1.b

@pytest.mark.parametrize("sites, gate, flipped, offset", [
    (4, 8, False, 3), (4, 7, False, 4), (4, 12, False, 5), (5, 15, True, -3),
])
def test_pad_beside_a_single_contact_strip_rejects(sites, gate, flipped, offset):
    assert SLOT == list(grid.PAD_NOTCH) == [3, 4, 5]
    model = one_contact(sites, gate, flipped)
    _, column, _, rows = strip_of(model, "n", "Y")
    track = column + offset
    assert track in model.track_columns and len(rows) == 1
    assert outcome(model, [(model.via[(track, rows[0], "Y")], 1)]) == "INFEASIBLE"


@pytest.mark.parametrize("sites, gate, flipped, offset", [(4, 11, False, 6), (5, 18, True, -6)])
def test_pad_clear_of_a_single_contact_strip_accepts(sites, gate, flipped, offset):
    model = one_contact(sites, gate, flipped)
    _, column, _, rows = strip_of(model, "n", "Y")
    track = column + offset
    assert outcome(model, [(model.via[(track, rows[0], "Y")], 1)]) in SOLVED


@pytest.mark.parametrize("track, gate, flipped, expected", [
    (9, 17, True, "INFEASIBLE"), (9, 18, True, "FEASIBLE"), (21, 12, False, "INFEASIBLE"), (21, 11, False, "FEASIBLE"),
])
def test_access_pad_beside_a_single_contact_strip(track, gate, flipped, expected):
    # the pin's access point and the strip of Y 5 or 6 columns away, on either side
    model = one_contact(5, gate, flipped)
    _, column, _, rows = strip_of(model, "n", "Y")
    assert abs(column - track) == (5 if expected == "INFEASIBLE" else 6)
    result = outcome(model, [(model.access[(track, rows[0], "Y")], 1)])
    assert (result in SOLVED) == (expected in SOLVED)


# a supply strip with one Cont on the row next to its rail meets M1.d through the rail

def test_single_contact_supply_strip_through_its_rail():
    model = one_contact(4, 10)
    _, column, _, rows = strip_of(model, "n", "VSS")
    assert rows == (0,)
    alone = [(model.rail_edge[(column, "VSS")], 1), (model.v_edge[(column, 0, "VSS")], 0)]
    alone += [(edge, 0) for (c, r, net), edge in model.h_edge.items() if net == "VSS" and r == 0]
    assert outcome(model, alone) in SOLVED


# horizontal Metal2: other nets on one row, and on neighbouring rows of one track

@pytest.mark.parametrize("net, other", [("A", "Y"), ("Y", "A")])
def test_horizontal_metal2_on_one_row(mix, net, other):
    assert tp.METAL2_PITCH - 2 * grid.METAL2_HALF >= value("M2.b")
    left = [(mix.m2_across[(FIRST, ROW, net)], 1)]
    assert outcome(mix, left + [(mix.m2_across[(FIRST + 2 * TRACK_STEP, ROW, other)], 1)]) in SOLVED
    assert outcome(mix, left + [(mix.m2_across[(FIRST + TRACK_STEP, ROW, other)], 1)]) == "INFEASIBLE"


@pytest.mark.parametrize("net, other", [("A", "Y"), ("Y", "A")])
def test_horizontal_metal2_on_neighbouring_rows(mix, net, other):
    assert METAL2_ROWS == grid.METAL2_APART == 2
    lower = [(mix.m2_across[(FIRST, ROW, net)], 1)]
    assert outcome(mix, lower + [(mix.m2_across[(FIRST, ROW + METAL2_ROWS - 1, other)], 1)]) == "INFEASIBLE"
    assert outcome(mix, lower + [(mix.m2_across[(FIRST, ROW + METAL2_ROWS, other)], 1)]) in SOLVED


def test_flat_model_without_horizontal_metal2(mix):
    flat = RouteModel(*load("tc_mix"), 4, mix_placement(), margin=24, horizontal_metal2=False)
    assert mix.m2_across and not flat.m2_across
    assert set(flat.m2_edge) == set(mix.m2_edge)


# drawn: a Via1 on the first track with horizontal Metal2 keeps its caps along the track

@pytest.fixture(scope="module")
def edge_via():
    """tc_inv with Y on Metal2 across the gap rows and a Via1 on the first track, wired on to track 9."""
    cell, recipe = load("tc_inv")
    model = RouteModel(cell, recipe, 4, Placement(4, {"XMN": (10, False), "XMP": (10, False)}, []), margin=24)
    row = 2
    for (column, r, net), edge in model.v_edge.items():
        if r == grid.GAP_LOW and net == "Y":
            model.m.Add(edge == 0)
    for literal in [model.via[(FIRST, row, "Y")], model.m2_across[(FIRST, row, "Y")], model.v_edge[(14, 1, "Y")]]:
        model.m.Add(literal == 1)
    for column in range(FIRST, 14):
        model.m.Add(model.h_edge[(column, row, "Y")] == 1)
    status, solution, _ = model.solve((20.0, 0.5), 1, 1)
    assert status in SOLVED
    assert (FIRST, row, "Y") in solution.vias and (FIRST, row, "Y") in solution.metal2_across
    layout = draw.draw(cell, solution)
    top = layout.top_cell()
    metal2 = kdb.Region(top.begin_shapes_rec(layout.layer(*draw.LAYERS["Metal2"]))).merged()
    vias = kdb.Region(top.begin_shapes_rec(layout.layer(*draw.LAYERS["Via1"]))).merged()
    return solution, metal2, vias


def side_space(metal2, width):
    """The least distance from Metal2 to either cell side, in nm."""
    if metal2.is_empty():
        raise ValueError("no Metal2 to measure")
    return min(metal2.bbox().left, width - metal2.bbox().right)


def uncapped(metal2, vias):
    """Via1 cuts without M2.c around them and M2.c1 along the track."""
    return [via.bbox() for via in vias.each()
            if not (kdb.Region(via.bbox().enlarged(value("M2.c"), value("M2.c1"))) - metal2).is_empty()]


def test_metal2_keeps_half_a_space_from_the_sides(edge_via):
    solution, metal2, _ = edge_via
    width = solution.sites * tp.SITE_WIDTH
    assert side_space(metal2, width) >= value("M2.b") / 2

    nearer = metal2 + kdb.Region(kdb.Box(width - 100, 700, width - 90 + 5, 900))
    assert side_space(nearer, width) < value("M2.b") / 2
    with pytest.raises(ValueError):
        side_space(kdb.Region(), width)


def test_via_caps_run_along_the_track(edge_via):
    _, metal2, vias = edge_via
    assert vias.count() >= 2
    assert uncapped(metal2, vias) == []

    # caps across the track only, as on a horizontal wire without the node's caps
    via = next(vias.each()).bbox()
    across = (metal2 - kdb.Region(via.enlarged(200, 200))) + kdb.Region(via.enlarged(value("M2.c1"), value("M2.c")))
    assert uncapped(across, kdb.Region(via)) == [via]


# the recipe may keep a cell's Metal2 along the tracks, as a named restriction

def test_recipe_keeps_metal2_vertical(tmp_path):
    from rhcells.place import PlaceModel
    from rhcells.schematic import SchematicError, read_schematic, read_recipe

    root = Path(__file__).resolve().parent.parent
    cell = read_schematic(root / "cells" / "rh_tinv_rsr_1.spice")
    recipe = read_recipe(root / "cells" / "rh_tinv_rsr_1.toml")
    assert recipe.horizontal_metal2 is False
    assert "vertical Metal2" in PlaceModel(cell, recipe, 9).restrictions
    assert not RouteModel(cell, recipe, 9).m2_across

    text = (root / "cells" / "rh_tinv_rsr_1.toml").read_text()
    default = tmp_path / "default.toml"
    default.write_text(text.replace("horizontal_metal2 = false\n", ""))
    assert read_recipe(default).horizontal_metal2 is None
    assert "vertical Metal2" not in PlaceModel(cell, read_recipe(default), 9).restrictions

    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text.replace("horizontal_metal2 = false", 'horizontal_metal2 = "no"'))
    with pytest.raises(SchematicError, match="horizontal_metal2 must be true or false"):
        read_recipe(garbled)


# the block router's via on an access point leaves along the track, so one side stays clear

def escape_point(model, net, other):
    """An access point of net whose track can take other's Metal2 two rows above or two rows below it."""
    for column, row, name in sorted(model.access):
        if name != net or not 2 <= row <= len(grid.ROWS) - 3:
            continue
        above, below = model.m2[(column, row + 2)][other], model.m2[(column, row - 2)][other]
        access = model.access[(column, row, net)]
        if all(outcome(model, [(access, 1), (side, 1)]) in SOLVED for side in (above, below)):
            return access, above, below
    raise AssertionError(f"no access point of {net} takes {other}'s Metal2 on either side")


@pytest.mark.parametrize("net, other", [("A", "Y"), ("Y", "A")])
def test_access_point_keeps_one_side_of_its_track(mix, net, other):
    access, above, below = escape_point(mix, net, other)
    assert outcome(mix, [(access, 1), (above, 1), (below, 1)]) == "INFEASIBLE"
