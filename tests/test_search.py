"""The width search: exact cuts, undecided widths and routings, counts, and the status it writes."""

from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from rhcells import build, grid, search
from rhcells.place import Placement, PlaceModel
from rhcells.route import RouteModel
from rhcells.schematic import read_recipe, read_schematic

CASES = Path(__file__).parent / "cases"
SOLVED = ("OPTIMAL", "FEASIBLE")


def load(name):
    return read_schematic(CASES / f"{name}.spice"), read_recipe(CASES / f"{name}.toml")


def break_placement(right, sites=6, left=8):
    """tc_break or tc_wide_break with both inverters unflipped, their gates at columns left and right."""
    devices = {"XMN1": (left, False), "XMP1": (left, False), "XMN2": (right, False), "XMP2": (right, False)}
    return Placement(sites, devices, [])


def feasible(place, placement):
    """Status of the placement model with one placement fixed."""
    m = place.m.clone()
    m.clear_objective()
    for literal, value in place.assignment(placement):
        m.Add(literal == int(value))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = 10.0
    return solver.StatusName(solver.Solve(m))


# a cut removes exactly the placement that was proved unroutable

@pytest.fixture(scope="module")
def wide_break_whole():
    cell, recipe = load("tc_wide_break")
    return RouteModel(cell, recipe, 5)


def whole_status(whole, assumptions):
    """A whole-cell solve with Metal2 from the start, as the search runs its proofs."""
    return whole.solve((10.0, 0.01), 2, 1, assumptions, plain_first=False)[0]


def test_moved_break_routes_where_the_first_does_not(wide_break_whole):
    # tc_wide_break at five sites: the right inverter one column further right leaves a column too
    # crowded to route
    whole = wide_break_whole
    first, moved = break_placement(22, 5, 7), break_placement(21, 5, 7)
    assert whole_status(whole, whole.assumptions(first)) == "INFEASIBLE"
    assert whole_status(whole, whole.assumptions(moved)) in SOLVED

    # and so no cut on the flips and shares alone may follow from the first
    assert whole_status(whole, whole.assumptions(first, columns=False)) != "INFEASIBLE"


@pytest.mark.parametrize("cut, kept", [(24, 23), (23, 24)])
def test_cut_excludes_exactly_one_placement(cut, kept):
    place = PlaceModel(*load("tc_break"), 6)
    assert feasible(place, break_placement(cut)) in SOLVED
    assert feasible(place, break_placement(kept)) in SOLVED

    place.cut(break_placement(cut))
    assert feasible(place, break_placement(cut)) == "INFEASIBLE"
    assert feasible(place, break_placement(kept)) in SOLVED


def test_cut_on_flips_and_shares_takes_every_column():
    place = PlaceModel(*load("tc_break"), 6)
    place.cut(break_placement(24), columns=False)
    assert feasible(place, break_placement(23)) == "INFEASIBLE"
    flipped = break_placement(23)
    flipped.devices["XMN2"] = (23, True)
    assert feasible(place, flipped) in SOLVED


# undecided widths and routings never end the search

def status_of(result, name):
    assert result.code == 0, result.stderr
    return build.read_status(result.out / "gds" / f"{name}.status")


def test_undecided_width_goes_on(builder, tmp_path):
    # the exploration searches tc_wide_inv from its least width, where two placements are too few to decide
    result = builder(tmp_path, ["tc_wide_inv"], explore=True, placements=2, alternatives=0, whole_limit=0.1)
    status = status_of(result, "tc_wide_inv")
    widths = {width["sites"]: width for width in status["width"]}

    assert status["status"] in SOLVED
    assert widths[3]["status"] == "UNKNOWN"
    assert "2 placements tried" in widths[3]["note"]
    assert status["sites"] > 3
    assert status["least_width_proved"] is False
    assert (tmp_path / "lef" / "tc_wide_inv.lef").exists()


def test_undecided_routing_is_cut(builder, tmp_path):
    result = builder(tmp_path, ["tc_wide_inv"], explore=True, route_limit=1e-4, whole_limit=1e-4, placements=2)
    status = status_of(result, "tc_wide_inv")

    assert status["status"] == "UNKNOWN"
    assert status["least_width_proved"] is False
    results = [attempt["result"] for attempt in status["placement"]]
    assert "cut, routing undecided" in results
    assert "routed" not in results
    # every width up to the recipe's last was tried
    assert [width["sites"] for width in status["width"]][-1] == read_recipe(CASES / "tc_wide_inv.toml").max_sites
    assert not (tmp_path / "gds" / "tc_wide_inv.gds").exists()


@pytest.mark.parametrize("placements, expected", [(2, "UNKNOWN"), (4, "INFEASIBLE")])
def test_placement_count_runs_out(builder, tmp_path, placements, expected):
    # tc_tight has four flip combinations at three sites, each unroutable at any column
    result = builder(tmp_path, ["tc_tight"], placements=placements)
    status = status_of(result, "tc_tight")

    assert status["status"] == expected
    assert len(status["placement"]) == placements
    if expected == "UNKNOWN":
        assert "more are left" in status["width"][0]["note"]


# widths from the recipe, each on its own count

def test_recipe_width_is_the_only_width_searched(built):
    # tc_wide_inv's recipe gives 4 sites, one more than its least width
    status = build.read_status(built.out / "gds" / "tc_wide_inv.status")

    assert status["status"] in SOLVED
    assert status["searched"] == "recipe width"
    assert [width["sites"] for width in status["width"]] == [4]
    assert status["least_width_proved"] is False
    assert status["note"] == "narrower widths were not searched in this build"
    assert status["restrictions"] == []


@pytest.mark.parametrize("devices, count", [(2, 40.0), (10, 120.0), (34, 360.0)])
def test_width_count_follows_the_device_count(devices, count):
    assert search.width_count(devices) == count


def test_each_width_has_the_formula_count(explored):
    status = status_of(explored, "tc_wide_inv")

    assert status["searched"] == "from the least width"
    assert [width["sites"] for width in status["width"]] == [3, 4]
    assert status["least_width_proved"] is True
    for width in status["width"]:
        assert width["count"] == search.width_count(2)
        assert 0 < width["charged"] <= width["count"]
    assert status["charged"] == pytest.approx(sum(width["charged"] for width in status["width"]), abs=1e-3)
    assert [attempt["index"] for attempt in status["placement"] if attempt["sites"] == 4][0] == 1


# the status of every cell

def test_status_records_builds_solves_and_placements(built):
    from conftest import SESSION_CELLS

    for name in SESSION_CELLS:
        status = build.read_status(built.out / "gds" / f"{name}.status")
        for key in ("builds", "solves", "placements", "charged", "count", "least_width_proved"):
            assert key in status, (name, key)
        if name == "tc_fill":
            continue
        assert status["builds"] >= 1 and status["solves"] >= 1
        assert status["placements"] == len(status.get("placement", []))
        for width in status["width"]:
            assert "status" in width
            if "placement_constraints" in width:
                assert width["placement_variables"] > 0
        for attempt in status.get("placement", []):
            routed_on = "window" if attempt.get("purpose") == "without Metal2" else "whole"
            assert attempt[f"{routed_on}_status"] in ("OPTIMAL", "FEASIBLE", "INFEASIBLE", "UNKNOWN")
            if attempt["index"] == 1 or routed_on == "window":
                assert attempt[f"{routed_on}_variables"] > 0 and attempt[f"{routed_on}_constraints"] > 0
        if status["status"] in SOLVED:
            assert status["placement"][-1]["result"] in ("routed", "routed, then again in its windows",
                                                         "kept the earlier routing", "routed without Metal2")
            assert status["objective"] >= status["bound"]


# column capacity

def crossing_cell(count):
    """Nets n1.. each join an NMOS left of the middle to one right of it; every gate is on G."""
    from rhcells.schematic import Cell, Device

    devices = [Device(f"XN{side}{index}", "n", f"n{index}", "G", "VSS", "VSS", 740, 130)
               for side in ("L", "R") for index in range(1, count + 1)]
    return Cell("tc_crossing", ["G", "VDD", "VSS"], devices)


@pytest.mark.parametrize("count, expected, horizontal", [
    (8, "FEASIBLE", False), (9, "INFEASIBLE", False), (9, "FEASIBLE without capacity", False),
    (13, "FEASIBLE", True), (14, "INFEASIBLE", True),
])
def test_capacity_counts_nets_across_a_column(monkeypatch, count, expected, horizontal):
    # Every net crosses the columns just right of the last left strip (net n<count>). That strip's two
    # Metal1 rows are closed there to the other nets, which leaves them 7 of the 9 tracks, so 8 nets
    # fit and 9 do not. With horizontal Metal2 its 5 lanes add to those, so 13 fit and 14 do not. G
    # crosses on its poly strap.
    from rhcells.schematic import Recipe

    assert grid.METAL2_LANES == 5
    cell = crossing_cell(count)
    left = [7 + 14 * index for index in range(count)]
    right = [left[-1] + 28 + 14 * index for index in range(count)]
    sites = -(-(right[-1] + 8) // 6)
    devices = {}
    for device in cell.devices:
        index = int(device.name[3:]) - 1
        devices[device.name] = ((left if device.name[2] == "L" else right)[index], False)
    if expected.endswith("without capacity"):
        monkeypatch.setattr(PlaceModel, "_capacity", lambda self: None)
    # each net n<i> joins two drains and nothing else, which the chains would pull together
    monkeypatch.setattr(PlaceModel, "_chains", lambda self: None)
    place = PlaceModel(cell, Recipe("tc_crossing", ["G"], []), sites, horizontal_metal2=horizontal)
    result = feasible(place, Placement(sites, devices, []))
    assert (result in SOLVED) == expected.startswith("FEASIBLE"), result
