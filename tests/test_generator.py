"""Checks on the views that the generator writes for the small test cells."""

import json
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from rhcells import build, draw, grid
from rhcells import template as tp
from rhcells.place import Placement
from rhcells.route import RouteModel
from rhcells.schematic import Cell, Recipe, read_recipe, read_schematic

CASES = Path(__file__).parent / "cases"


def load(name):
    return read_schematic(CASES / f"{name}.spice"), read_recipe(CASES / f"{name}.toml")


def centres(region):
    return [polygon.bbox().center() for polygon in region.each()]


def on_track(x):
    return (x - tp.METAL2_OFFSET) % tp.METAL2_PITCH == 0


def via_and_metal2(region, gds):
    """Via1 centres of one GDS and its Metal2 off the tracks and rows; fails on a file with no Via1."""
    vias = centres(region(gds, "Via1"))
    if not vias:
        raise ValueError(f"{gds}: no Via1 shapes")
    metal2 = region(gds, "Metal2")
    frame = metal2.bbox().enlarged(tp.METAL2_PITCH, tp.METAL2_PITCH)
    lanes = kdb.Region()
    for x in range(tp.METAL2_OFFSET, frame.right, tp.METAL2_PITCH):
        lanes.insert(kdb.Box(x - grid.METAL2_HALF, frame.bottom, x + grid.METAL2_HALF, frame.top))
    for y in tp.TRACK_ROWS:
        lanes.insert(kdb.Box(frame.left, y - grid.METAL2_HALF, frame.right, y + grid.METAL2_HALF))
    return vias, metal2 - lanes


def gate_gaps(region, gds):
    """GatPoly-to-GatPoly gaps over Activ, left to right, for the NMOS and the PMOS row."""
    gates = [polygon.bbox() for polygon in (region(gds, "GatPoly") & region(gds, "Activ")).each()]
    rows = {}
    for gate in gates:
        rows.setdefault(gate.center().y < tp.GATE_CONTACT_Y, []).append(gate)
    if len(rows) != 2 or any(len(row) < 2 for row in rows.values()):
        raise ValueError(f"{gds}: need two gates over Activ in each row, found {len(gates)}")
    gaps = {}
    for is_nmos, row in rows.items():
        row.sort(key=lambda gate: gate.left)
        gaps["n" if is_nmos else "p"] = [right.left - left.right for left, right in zip(row, row[1:])]
    return gaps


def distance_from_columns(first, second):
    """Gate-to-gate space D in nm for two gate columns, in either order."""
    return tp.X_STEP * abs(second - first) - 130


def access_by_pin(path):
    solution = build.solution_from_json(path.read_text())
    return Counter(net for _, _, net in solution.access)


# Metal2 from a real solve

@pytest.fixture(scope="module")
def metal2_gds(tmp_path_factory):
    """tc_inv with Y barred from crossing the gap rows on Metal1, so that it must take Metal2."""
    cell, recipe = load("tc_inv")
    placement = Placement(4, {"XMN": (10, False), "XMP": (10, False)}, [])
    routing = RouteModel(cell, recipe, 4, placement, margin=24)
    for (column, row, net), edge in routing.v_edge.items():
        if row == grid.GAP_LOW and net == "Y":
            routing.m.Add(edge == 0)

    status, solution, _ = routing.solve((5.0, 0.05), 1, 1)
    assert status in build.SOLVED
    path = tmp_path_factory.mktemp("metal2") / "tc_inv.gds"
    build.save_layout(draw.draw(cell, solution), path)
    return path


def test_metal2_and_via1_on_tracks(built, region, metal2_gds):
    vias, stray = via_and_metal2(region, metal2_gds)

    assert not region(metal2_gds, "Metal2").is_empty()
    assert all(on_track(point.x) and point.y % tp.TRACK_PITCH == 0 for point in vias)
    assert stray.is_empty()

    for gds in sorted((built.out / "gds").glob("*.gds")):
        assert all(on_track(point.x) and point.y % tp.TRACK_PITCH == 0 for point in centres(region(gds, "Via1")))
        if not region(gds, "Via1").is_empty():
            assert via_and_metal2(region, gds)[1].is_empty()


def test_metal2_off_its_lanes_is_found(region, tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tc_lanes")
    via, metal2 = layout.layer(19, 0), layout.layer(10, 0)
    cell.shapes(via).insert(kdb.Box(145, 745, 335, 935))
    cell.shapes(metal2).insert(kdb.Box(140, 685, 340, 1415))
    cell.shapes(metal2).insert(kdb.Box(240, 740, 720, 940))
    path = tmp_path / "lanes.gds"
    layout.write(str(path))
    assert via_and_metal2(region, path)[1].is_empty()

    cell.shapes(metal2).insert(kdb.Box(480, 1000, 680, 1200))
    layout.write(str(path))
    assert not via_and_metal2(region, path)[1].is_empty()


def test_track_check_fails_on_bad_input(built, region, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")

    with pytest.raises(RuntimeError):
        via_and_metal2(region, garbled)
    with pytest.raises(RuntimeError):
        via_and_metal2(region, tmp_path / "missing.gds")
    with pytest.raises(ValueError):
        via_and_metal2(region, built.out / "gds" / "tc_fill.gds")

    assert not on_track(0) and not on_track(480) and on_track(720)


# pin access

def test_pins_have_two_access_points(built):
    cell, recipe = load("tc_inv")
    status = build.read_status(built.out / "gds" / "tc_inv.status")
    assert status["status"] in build.SOLVED

    solved = build.solution_from_json((built.out / "gds" / "tc_inv.solution.json").read_text())
    placement = Placement(status["sites"], solved.devices, solved.shares)
    routing = RouteModel(cell, recipe, status["sites"], placement)
    candidates = Counter(net for _, _, net in routing.access)
    assert set(candidates) == {"A", "Y"}
    assert all(count >= 2 for count in candidates.values())

    tracks = tp.track_columns(routing.width)
    assert all(tp.X_STEP * column in tracks for column, _, _ in routing.access)

    chosen = access_by_pin(built.out / "gds" / "tc_inv.solution.json")
    assert set(chosen) == {"A", "Y"}
    assert all(count >= 2 for count in chosen.values())


def test_access_check_fails_on_bad_input(tmp_path):
    # at two sites no track has room for a Via1 landing
    cell = Cell("tc_pin", ["A", "VDD", "VSS"], [])
    routing = RouteModel(cell, Recipe("tc_pin", ["A"], []), 2, Placement(2))
    assert routing.short_pins == ["A"]
    assert routing.solve((1.0, 0.01), 1, 1)[0] == "INFEASIBLE"

    garbled = tmp_path / "tc_inv.solution.json"
    garbled.write_text('{"access": [[9, 0, "A"]')
    with pytest.raises(json.JSONDecodeError):
        access_by_pin(garbled)
    with pytest.raises(FileNotFoundError):
        access_by_pin(tmp_path / "missing.solution.json")


# repeatability

def test_views_equal_one_cell_and_several_at_once(built, builder, tmp_path):
    # the session built its cells two at a time; here they are built one at a time
    again = builder(tmp_path, ["tc_inv", "tc_stack"], jobs=1)
    assert again.code == 0

    for name in ("tc_inv", "tc_stack"):
        first = (built.out / "gds" / f"{name}.gds").read_bytes()
        second = (again.out / "gds" / f"{name}.gds").read_bytes()
        assert len(first) > 0
        assert first == second, name
        assert (built.out / "lef" / f"{name}.lef").read_text() == (again.out / "lef" / f"{name}.lef").read_text()
    assert (built.out / "lef" / "rh_site.lef").read_text() == (again.out / "lef" / "rh_site.lef").read_text()


# gate distance D

def test_gate_distance_from_gds(built, region):
    recipe = read_recipe(CASES / "tc_stack.toml")
    wanted = {first: distance for first, _, distance in recipe.pairs}
    assert wanted == {"XMN1": 430, "XMP1": 430}

    gaps = gate_gaps(region, built.out / "gds" / "tc_stack.gds")
    assert gaps == {"n": [430], "p": [430]}

    # D by hand from the solved gate columns
    devices = build.solution_from_json((built.out / "gds" / "tc_stack.solution.json").read_text()).devices
    for first, second, distance in recipe.pairs:
        assert distance_from_columns(devices[first][0], devices[second][0]) == distance


@pytest.mark.parametrize("first, second", [(9, 16), (16, 9)])
def test_distance_from_columns_either_order(first, second):
    assert distance_from_columns(first, second) == 430


def write_gates(path, xs):
    """A bare layout with one Activ strip per row and 130 nm gates at the given left edges."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tc_gates")
    activ, poly = layout.layer(1, 0), layout.layer(5, 0)
    for bottom, top in (tp.activ_span("n", 740), tp.activ_span("p", 1120)):
        cell.shapes(activ).insert(kdb.Box(0, bottom, 4000, top))
        for x in xs:
            cell.shapes(poly).insert(kdb.Box(x, bottom - 180, x + 130, top + 180))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("xs, expected", [
    ([500, 1060, 1700], [430, 510]),
    ([1700, 1060, 500], [430, 510]),
    ([500, 1140, 1700], [510, 430]),
    ([1700, 1140, 500], [510, 430]),
])
def test_gate_gaps_in_either_order(region, tmp_path, xs, expected):
    gaps = gate_gaps(region, write_gates(tmp_path / "gates.gds", xs))
    assert gaps == {"n": expected, "p": expected}


def test_gate_gaps_fail_on_bad_input(built, region, tmp_path):
    with pytest.raises(ValueError):
        gate_gaps(region, built.out / "gds" / "tc_fill.gds")
    with pytest.raises(ValueError):
        gate_gaps(region, write_gates(tmp_path / "one.gds", [500]))
    with pytest.raises(RuntimeError):
        gate_gaps(region, tmp_path / "missing.gds")
