"""Each layout rule that the model encodes, tried just past its limit and just inside it."""

import dataclasses
import math
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from rhcells import build, draw, model
from rhcells import template as tp
from rhcells.rules import value
from rhcells.schematic import read_recipe, read_schematic

CASES = Path(__file__).parent / "cases"
SOLVED = ("OPTIMAL", "FEASIBLE")

# tc_mix at four sites, with a plain NMOS share at 4 columns and a contacted PMOS share at 7
PLACEMENT = {"XMN1": 8, "XMN2": 12, "XMP1": 8, "XMP2": 15}

# thresholds in columns or rows, from the rule values
PLAIN_PITCH = math.ceil((value("Gat.a") + value("Gat.b")) / tp.X_STEP)
CONTACTED_PITCH = math.ceil((value("Gat.a") + 2 * value("Cnt.f") + value("Cnt.a")) / tp.X_STEP)
METAL1_PITCH = math.ceil((value("M1.a") + value("M1.b")) / tp.X_STEP)
METAL2_ROWS = math.ceil((2 * draw.METAL2_CAP + value("M2.b")) / tp.TRACK_PITCH)
LANDING_HALF = math.ceil((value("M1.d") / value("M1.a") - value("M1.a")) / (2 * tp.X_STEP))


def load(name):
    return read_schematic(CASES / f"{name}.spice"), read_recipe(CASES / f"{name}.toml")


@pytest.fixture(scope="module")
def mix():
    return model.CellModel(*load("tc_mix"), 4)


def outcome(cell_model, fixed):
    """Status of the model with each (variable, value) pair fixed, as a pure feasibility problem."""
    m = cell_model.m.clone()
    m.clear_objective()
    for variable, wanted in fixed:
        m.Add(variable == wanted)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = 20.0
    return solver.StatusName(solver.Solve(m))


def placed(cell_model, gates=PLACEMENT, flips=True):
    fixed = [(cell_model.gate[name], column) for name, column in gates.items()]
    fixed += [(cell_model.share[("XMN1", "XMN2")], 1), (cell_model.plain[("XMN1", "XMN2")], 1)]
    fixed += [(cell_model.share[("XMP1", "XMP2")], 1), (cell_model.plain[("XMP1", "XMP2")], 0)]
    if flips:
        fixed += [(flip, 0) for flip in cell_model.flip.values()]
    return fixed


@pytest.fixture(scope="module")
def placement_outcome(mix):
    return outcome(mix, placed(mix))


# gate spacing

def test_gate_spacing_plain_share(mix, placement_outcome):
    assert PLAIN_PITCH == 4
    assert PLACEMENT["XMN2"] - PLACEMENT["XMN1"] == PLAIN_PITCH
    assert placement_outcome in SOLVED

    closer = {**PLACEMENT, "XMN2": PLACEMENT["XMN1"] + PLAIN_PITCH - 1}
    assert outcome(mix, placed(mix, closer, flips=False)) == "INFEASIBLE"


@pytest.mark.parametrize("distance, pitch", [(190, 4), (430, 7), (270, 5)])
def test_pair_pitch_accepts(distance, pitch):
    assert model.pair_pitch(distance) == pitch


@pytest.mark.parametrize("distance, reason", [(110, "below Gat.b"), (200, "off the 80 nm grid"), (30, "below Gat.b")])
def test_pair_pitch_rejects(distance, reason):
    with pytest.raises(model.ModelError, match=reason):
        model.pair_pitch(distance)


def test_recipe_pair_sets_the_pitch():
    cell, recipe = load("tc_mix")
    pinned = model.CellModel(cell, dataclasses.replace(recipe, pairs=[("XMN1", "XMN2", 430)]), 4)
    fixed = [(pinned.gate["XMN1"], 8), (pinned.share[("XMN1", "XMN2")], 1)]

    assert outcome(pinned, fixed + [(pinned.gate["XMN2"], 8 + PLAIN_PITCH)]) == "INFEASIBLE"
    assert outcome(pinned, fixed + [(pinned.gate["XMN2"], 8 + 8)]) == "INFEASIBLE"


# Cont to gate

def test_contact_to_gate(mix, placement_outcome):
    assert CONTACTED_PITCH == 7
    assert PLACEMENT["XMP2"] - PLACEMENT["XMP1"] == CONTACTED_PITCH
    assert placement_outcome in SOLVED

    closer = {**PLACEMENT, "XMP2": PLACEMENT["XMP1"] + CONTACTED_PITCH - 1}
    assert outcome(mix, placed(mix, closer, flips=False)) == "INFEASIBLE"


# Metal1 spacing

@pytest.mark.parametrize("left, right", [("A", "Y"), ("Y", "A")])
def test_metal1_spacing_rejects(mix, left, right):
    row = 8
    fixed = placed(mix) + [(mix.use[(6, row)][left], 1), (mix.use[(6 + METAL1_PITCH - 1, row)][right], 1)]
    assert outcome(mix, fixed) == "INFEASIBLE"


def test_metal1_spacing_accepts(mix):
    assert METAL1_PITCH == 5
    row = 8
    fixed = placed(mix) + [(mix.use[(6, row)]["A"], 1), (mix.use[(6 + METAL1_PITCH, row)]["Y"], 1)]
    assert outcome(mix, fixed) in SOLVED


# Metal2 spacing

@pytest.mark.parametrize("lower, upper", [("A", "Y"), ("Y", "A")])
def test_metal2_spacing_rejects(mix, lower, upper):
    fixed = placed(mix) + [(mix.m2[(9, 2)][lower], 1), (mix.m2[(9, 2 + METAL2_ROWS - 1)][upper], 1)]
    assert outcome(mix, fixed) == "INFEASIBLE"


def test_metal2_spacing_accepts(mix):
    assert METAL2_ROWS == 2
    fixed = placed(mix) + [(mix.m2[(9, 2)]["A"], 1), (mix.m2[(9, 2 + METAL2_ROWS)]["Y"], 1)]
    assert outcome(mix, fixed) in SOLVED


# Via1 enclosure

def test_via_landings_stay_inside_the_cell(mix):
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
    assert {column for column, _, _ in mix.via} == fits
    for column, row, _ in mix.via:
        assert all((column + offset, row) in mix.use for offset in range(-LANDING_HALF, LANDING_HALF + 1))


@pytest.mark.parametrize("column, net, other, spot", [
    (9, "A", "Y", 9 + LANDING_HALF),
    (9, "Y", "A", 9 + LANDING_HALF),
    (15, "A", "Y", 15 - LANDING_HALF),
])
def test_via_next_to_other_net_rejects(mix, column, net, other, spot):
    row = 3
    fixed = placed(mix) + [(mix.via[(column, row, net)], 1), (mix.use[(spot, row)][other], 1)]
    assert outcome(mix, fixed) == "INFEASIBLE"


def test_via_clear_of_other_net_accepts(mix):
    row = 3
    spot = 9 + LANDING_HALF + METAL1_PITCH
    fixed = placed(mix) + [(mix.via[(9, row, "A")], 1), (mix.use[(spot, row)]["Y"], 1)]
    assert outcome(mix, fixed) in SOLVED


# Metal1 area

@pytest.mark.parametrize("kind", ["n", "p"])
def test_narrow_device_rejected(kind):
    cell, recipe = load("tc_narrow")
    narrow = [dataclasses.replace(device, width=device.width - 10) if device.kind == kind else device
              for device in cell.devices]
    with pytest.raises(model.ModelError, match="M1.d"):
        model.CellModel(dataclasses.replace(cell, devices=narrow), recipe, 4)


def test_narrowest_device_builds(built, region):
    cell, _ = load("tc_narrow")
    assert {device.width for device in cell.devices} == {720}
    assert built.code == 0

    status = build.read_status(built.out / "gds" / "tc_narrow.status")
    assert status["status"] in SOLVED
    assert (built.out / "lef" / "tc_narrow.lef").exists()

    metal1 = region(built.out / "gds" / "tc_narrow.gds", "Metal1")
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

    assert model.minimum_sites(cell, recipe) == 3
    assert model.minimum_sites(longer, recipe) == 5
