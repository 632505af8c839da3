"""Each layout rule that the models encode, tried just past its limit and just inside it."""

import dataclasses
import math
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from rhcells import build, draw, grid
from rhcells import template as tp
from rhcells.place import Placement, PlaceModel
from rhcells.route import RouteModel
from rhcells.rules import value
from rhcells.schematic import read_recipe, read_schematic

CASES = Path(__file__).parent / "cases"
SOLVED = ("OPTIMAL", "FEASIBLE")

# tc_mix at four sites, with a plain NMOS share at 4 columns and a contacted PMOS share at 7
PLACEMENT = {"XMN1": 8, "XMN2": 12, "XMP1": 8, "XMP2": 15}
SHARES = [("XMN1", "XMN2", False), ("XMP1", "XMP2", True)]

# thresholds in columns or rows, from the rule values
PLAIN_PITCH = math.ceil((value("Gat.a") + value("Gat.b")) / tp.X_STEP)
CONTACTED_PITCH = math.ceil((value("Gat.a") + 2 * value("Cnt.f") + value("Cnt.a")) / tp.X_STEP)
METAL1_PITCH = math.ceil((value("M1.a") + value("M1.b")) / tp.X_STEP)
METAL2_ROWS = math.ceil((2 * (value("V1.a") / 2 + value("M2.c1")) + value("M2.b")) / tp.TRACK_PITCH)
LANDING_HALF = math.ceil((value("M1.d") / value("M1.a") - value("M1.a")) / (2 * tp.X_STEP))


def load(name):
    return read_schematic(CASES / f"{name}.spice"), read_recipe(CASES / f"{name}.toml")


def mix_placement():
    return Placement(4, {name: (column, False) for name, column in PLACEMENT.items()}, list(SHARES))


@pytest.fixture(scope="module")
def mix():
    """The routing model of tc_mix on its fixed placement, over the whole cell."""
    return RouteModel(*load("tc_mix"), 4, mix_placement(), margin=24)


@pytest.fixture(scope="module")
def mix_place():
    return PlaceModel(*load("tc_mix"), 4)


def outcome(model, fixed):
    """Status of the model with each (variable, value) pair fixed, as a pure feasibility problem."""
    m = model.m.clone()
    m.clear_objective()
    for variable, wanted in fixed:
        m.Add(variable == wanted)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = 20.0
    return solver.StatusName(solver.Solve(m))


def placed(place, gates=PLACEMENT, flips=True):
    fixed = [(place.gate[name], column) for name, column in gates.items()]
    fixed += [(place.share[("XMN1", "XMN2")], 1), (place.plain[("XMN1", "XMN2")], 1)]
    fixed += [(place.share[("XMP1", "XMP2")], 1), (place.plain[("XMP1", "XMP2")], 0)]
    if flips:
        fixed += [(flip, 0) for flip in place.flip.values()]
    return fixed


@pytest.fixture(scope="module")
def placement_outcome(mix_place):
    return outcome(mix_place, placed(mix_place))


@pytest.fixture(scope="module")
def routing_outcome(mix):
    return outcome(mix, [])


# gate spacing

def test_gate_spacing_plain_share(mix_place, placement_outcome):
    assert PLAIN_PITCH == 4
    assert PLACEMENT["XMN2"] - PLACEMENT["XMN1"] == PLAIN_PITCH
    assert placement_outcome in SOLVED

    closer = {**PLACEMENT, "XMN2": PLACEMENT["XMN1"] + PLAIN_PITCH - 1}
    assert outcome(mix_place, placed(mix_place, closer, flips=False)) == "INFEASIBLE"


@pytest.mark.parametrize("distance, pitch", [(190, 4), (430, 7), (270, 5)])
def test_pair_pitch_accepts(distance, pitch):
    assert grid.pair_pitch(distance) == pitch


@pytest.mark.parametrize("distance, reason", [(110, "below Gat.b"), (200, "off the 80 nm grid"), (30, "below Gat.b")])
def test_pair_pitch_rejects(distance, reason):
    with pytest.raises(grid.GeneratorError, match=reason):
        grid.pair_pitch(distance)


def test_recipe_pair_sets_the_pitch():
    cell, recipe = load("tc_mix")
    pinned = PlaceModel(cell, dataclasses.replace(recipe, pairs=[("XMN1", "XMN2", 430)]), 4)
    fixed = [(pinned.gate["XMN1"], 8), (pinned.share[("XMN1", "XMN2")], 1)]

    assert outcome(pinned, fixed + [(pinned.gate["XMN2"], 8 + PLAIN_PITCH)]) == "INFEASIBLE"
    assert outcome(pinned, fixed + [(pinned.gate["XMN2"], 8 + 8)]) == "INFEASIBLE"


# Cont to gate

def test_contact_to_gate(mix_place, placement_outcome):
    assert CONTACTED_PITCH == 7
    assert PLACEMENT["XMP2"] - PLACEMENT["XMP1"] == CONTACTED_PITCH
    assert placement_outcome in SOLVED

    closer = {**PLACEMENT, "XMP2": PLACEMENT["XMP1"] + CONTACTED_PITCH - 1}
    assert outcome(mix_place, placed(mix_place, closer, flips=False)) == "INFEASIBLE"


# Metal1 spacing, on the free track above the NMOS contacts, at a column where the pins keep their
# access points

METAL1_BASE = (9, 2)


@pytest.mark.parametrize("left, right", [("A", "Y"), ("Y", "A")])
def test_metal1_spacing_rejects(mix, left, right):
    column, row = METAL1_BASE
    fixed = [(mix.use[(column, row)][left], 1), (mix.use[(column + METAL1_PITCH - 1, row)][right], 1)]
    assert outcome(mix, fixed) == "INFEASIBLE"


@pytest.mark.parametrize("left, right", [("A", "Y"), ("Y", "A")])
def test_metal1_spacing_accepts(mix, routing_outcome, left, right):
    assert routing_outcome in SOLVED
    assert METAL1_PITCH == 5
    column, row = METAL1_BASE
    fixed = [(mix.use[(column, row)][left], 1), (mix.use[(column + METAL1_PITCH, row)][right], 1)]
    assert outcome(mix, fixed) in SOLVED


# Metal2 spacing: two nets ending on one track, with the end caps of M2.c1 drawn, from a row where
# the pins keep their access points

METAL2_BASE = (9, 1)


@pytest.mark.parametrize("lower, upper", [("A", "Y"), ("Y", "A")])
def test_metal2_spacing_rejects(mix, lower, upper):
    column, row = METAL2_BASE
    fixed = [(mix.m2[(column, row)][lower], 1), (mix.m2[(column, row + METAL2_ROWS - 1)][upper], 1)]
    assert outcome(mix, fixed) == "INFEASIBLE"


@pytest.mark.parametrize("lower, upper", [("A", "Y"), ("Y", "A")])
def test_metal2_spacing_accepts(mix, lower, upper):
    assert METAL2_ROWS == 2
    column, row = METAL2_BASE
    fixed = [(mix.m2[(column, row)][lower], 1), (mix.m2[(column, row + METAL2_ROWS)][upper], 1)]
    assert outcome(mix, fixed) in SOLVED


# pin access: the block's Via1 pad on an access point keeps the cell's Metal2 of other nets as far
# away as another net's wire end

def access_beside(model, net, other):
    """The first access point of net that can have other's Metal2 METAL2_ROWS away, and on which side."""
    for column, row, name in sorted(model.access):
        for side in (1, -1):
            spot = (column, row + side * METAL2_ROWS)
            if name == net and spot in model.m2 and \
                    outcome(model, [(model.access[(column, row, net)], 1), (model.m2[spot][other], 1)]) in SOLVED:
                return column, row, side
    raise AssertionError(f"no access point of {net} can have {other}'s Metal2 beside it")


@pytest.mark.parametrize("net, other", [("A", "Y"), ("Y", "A")])
def test_access_point_keeps_other_metal2_away(mix, net, other):
    assert METAL2_ROWS == 2
    column, row, side = access_beside(mix, net, other)
    for rows in range(METAL2_ROWS):
        fixed = [(mix.access[(column, row, net)], 1), (mix.m2[(column, row + side * rows)][other], 1)]
        assert outcome(mix, fixed) == "INFEASIBLE"


def test_access_point_takes_own_metal2(mix):
    column, row, _ = access_beside(mix, "A", "Y")
    fixed = [(mix.access[(column, row, "A")], 1), (mix.m2[(column, row)]["A"], 1)]
    assert outcome(mix, fixed) in SOLVED


# Via1 enclosure

def test_via_landings_stay_inside_the_cell(mix):
    # a run along the row fits only away from the sides; a via on the other tracks lands on a
    # vertical wire of its net (tests/test_routing_room.py)
    assert LANDING_HALF == 3
    side_space = value("M1.b") // 2
    half_wire = value("M1.a") // 2
    fits = set()
    for column in {column for column, _ in mix.m2}:
        x = tp.X_STEP * column
        reach = tp.X_STEP * LANDING_HALF + half_wire
        if x - reach >= side_space and x + reach <= mix.width - side_space:
            fits.add(column)

    assert fits == {9, 15}
    assert {column for column, _, _ in mix.via} == {column for column, _ in mix.m2}
    for column in fits:
        assert all((column + offset, 3) in mix.use for offset in range(-LANDING_HALF, LANDING_HALF + 1))
    for column in {column for column, _ in mix.m2} - fits:
        assert not all((column + offset, 3) in mix.use for offset in range(-LANDING_HALF, LANDING_HALF + 1))


@pytest.mark.parametrize("column, net, other, spot", [
    (9, "A", "Y", 9 + LANDING_HALF),
    (9, "Y", "A", 9 + LANDING_HALF),
    (15, "A", "Y", 15 - LANDING_HALF),
])
def test_via_next_to_other_net_rejects(mix, column, net, other, spot):
    row = 3
    fixed = [(mix.via[(column, row, net)], 1), (mix.use[(spot, row)][other], 1)]
    assert outcome(mix, fixed) == "INFEASIBLE"


def test_via_clear_of_other_net_accepts(mix):
    row = 3
    spot = 9 + LANDING_HALF + METAL1_PITCH
    fixed = [(mix.via[(9, row, "A")], 1), (mix.use[(spot, row)]["Y"], 1)]
    assert outcome(mix, fixed) in SOLVED


# Metal1 area

def test_single_contact_run_from_the_rules():
    # a 0.16 um strip with 50 nm end caps on one Cont, plus a run of n columns along its track
    strip = value("M1.a") * (value("Cnt.a") + 2 * value("M1.c1"))
    area = {run: strip + run * tp.X_STEP * value("M1.a") for run in (3, 4)}
    assert area[3] < value("M1.d") <= area[4]
    assert grid.SINGLE_RUN == 4


@pytest.fixture(scope="module")
def one_contact():
    cell, recipe = load("tc_one_contact")
    placement = Placement(4, {"XMN": (10, False), "XMP": (10, False)}, [])
    return RouteModel(cell, recipe, 4, placement, margin=24)


@pytest.mark.parametrize("run, expected", [(grid.SINGLE_RUN - 1, "INFEASIBLE"), (grid.SINGLE_RUN, "FEASIBLE")])
def test_single_contact_needs_its_run(one_contact, run, expected):
    # XMN's drain strip sits alone on its row at column 14; no wire leaves it upwards or downwards,
    # and the run along the row goes at most the given number of columns to the right
    (kind, column, net, rows), = [key for key in one_contact.contact_at if key[0] == "n" and key[2] == "Y"]
    assert len(rows) == 1 and column == 14
    row = rows[0]
    fixed = [(edge, 0) for (c, r, n), edge in one_contact.v_edge.items() if n == "Y" and c == column and r in (row - 1, row)]
    fixed += [(edge, 0) for (c, r, n), edge in one_contact.h_edge.items()
              if n == "Y" and r == row and not column <= c < column + run]
    result = outcome(one_contact, fixed)
    assert (result in SOLVED) == (expected in SOLVED)


@pytest.mark.parametrize("kind, width, message", [
    ("n", 290, "XMN: a n-device of width 290 nm has no room for a contact"),
    ("p", 290, "XMP: a p-device of width 290 nm has no room for a contact"),
    ("n", 1600, "XMN: a n-device of width 1600 nm does not fit its region"),
])
def test_undrawable_device_is_named(kind, width, message):
    cell, _ = load("tc_one_contact")
    changed = [dataclasses.replace(device, width=width) if device.kind == kind else device for device in cell.devices]
    with pytest.raises(grid.GeneratorError, match=message):
        grid.check_devices(dataclasses.replace(cell, devices=changed))


def test_undrawable_device_stops_the_build_once(builder, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (CASES / "tc_one_contact.spice").read_text().replace("XMN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u",
                                                                  "XMN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.20u")
    (cells / "tc_one_contact.spice").write_text(text)
    (cells / "tc_one_contact.toml").write_text((CASES / "tc_one_contact.toml").read_text())

    result = builder(tmp_path / "out", ["tc_one_contact"], cells_dir=cells)

    assert result.code == 1
    assert result.stderr.count("error:") == 1
    assert "XMN has L = 0.200 um" in result.stderr
    assert not (tmp_path / "out" / "gds" / "tc_one_contact.status").exists()


@pytest.mark.parametrize("name", ["tc_narrow", "tc_one_contact"])
def test_narrow_devices_build(built, region, name):
    cell, _ = load(name)
    rows = {len(grid.device_rows(device)) for device in cell.devices}
    assert rows == ({2} if name == "tc_narrow" else {1})
    assert built.code == 0

    status = build.read_status(built.out / "gds" / f"{name}.status")
    assert status["status"] in SOLVED
    assert (built.out / "lef" / f"{name}.lef").exists()

    metal1 = region(built.out / "gds" / f"{name}.gds", "Metal1")
    assert metal1.count() > 0
    assert all(polygon.area() >= value("M1.d") for polygon in metal1.each())


def test_area_check_fails_on_bad_input(region, tmp_path):
    garbled = tmp_path / "tc_narrow.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02")
    with pytest.raises(RuntimeError):
        region(garbled, "Metal1")
    with pytest.raises(RuntimeError):
        region(tmp_path / "missing.gds", "Metal1")


# lower bound on the width

@pytest.mark.parametrize("kinds", [("n", "n", "n", "n", "p"), ("p", "p", "p", "p", "n")])
def test_minimum_sites_takes_the_longer_row(kinds):
    cell, recipe = load("tc_inv")
    template = {device.kind: device for device in cell.devices}
    devices = [dataclasses.replace(template[kind], name=f"X{index}") for index, kind in enumerate(kinds)]
    longer = dataclasses.replace(cell, devices=devices)

    assert grid.minimum_sites(cell, recipe) == 3
    assert grid.minimum_sites(longer, recipe) == 5
