"""Build command behaviour on bad input, unsolved cells and damaged status files."""

import dataclasses
from pathlib import Path

import pytest
from conftest import InlinePool

from rhcells import build
from rhcells.schematic import SchematicError, check_cell, read_recipe, read_schematic

CASES = Path(__file__).parent / "cases"


def views(out, name):
    return [out / "gds" / f"{name}.gds", out / "gds" / f"{name}.solution.json", out / "lef" / f"{name}.lef"]


# schematic errors

@pytest.mark.parametrize("name, message", [
    ("tc_bad_line", r"tc_bad_line\.spice:5: cannot read the line"),
    ("tc_bad_model", r"tc_bad_model\.spice:3: unknown device model 'sg13_hv_nmos'"),
    ("tc_no_ends", r"tc_no_ends\.spice: \.subckt tc_no_ends has no \.ends"),
    ("tc_no_vdd", r"tc_no_vdd\.spice: tc_no_vdd has no port VDD"),
])
def test_bad_schematic_is_named(name, message):
    with pytest.raises(SchematicError, match=message):
        read_schematic(CASES / f"{name}.spice", name)


@pytest.mark.parametrize("name, where", [
    ("tc_bad_line", "tc_bad_line.spice:5"),
    ("tc_bad_model", "tc_bad_model.spice:3"),
    ("tc_no_ends", "tc_no_ends.spice"),
    ("tc_no_vdd", "tc_no_vdd.spice"),
    ("tc_bad_recipe", "tc_bad_recipe.toml"),
])
def test_bad_input_writes_no_views(builder, tmp_path, name, where):
    # a stale view of the good cell must go as well
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "tc_fill.gds").write_bytes(b"stale")

    result = builder(tmp_path, ["tc_fill", name])

    assert result.code == 1
    assert where in result.stderr
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == []


def test_garbled_continuation_is_named(tmp_path):
    spice = tmp_path / "tc_plus.spice"
    spice.write_text("* tc_plus\n+ w=0.74u\n.subckt tc_plus VDD VSS\n.ends\n")
    with pytest.raises(SchematicError, match=r"tc_plus\.spice:2: continuation"):
        read_schematic(spice)


def test_fill_without_sites_is_rejected():
    cell = read_schematic(CASES / "tc_fill.spice", "tc_fill")
    recipe = read_recipe(CASES / "tc_fill.toml")
    check_cell(cell, recipe)

    with pytest.raises(SchematicError, match="needs sites"):
        check_cell(cell, dataclasses.replace(recipe, sites=0))


def test_device_wider_than_widest_finger_is_rejected():
    cell = read_schematic(CASES / "tc_inv.spice", "tc_inv")
    recipe = read_recipe(CASES / "tc_inv.toml")
    check_cell(cell, recipe)

    with pytest.raises(SchematicError, match="XMP is wider than the widest finger"):
        check_cell(cell, dataclasses.replace(recipe, widest_finger=1.11))


# recipe widths

RECIPE = 'cell = "tc_inv"\ninputs = ["A"]\noutputs = ["Y"]\n'


@pytest.mark.parametrize("lines, message", [
    ("max_sites = 4\nsites = 0", "sites must be a whole number of sites, at least 1, not 0"),
    ("max_sites = 4\nsites = -2", "sites must be a whole number of sites, at least 1, not -2"),
    ("max_sites = 4\nsites = 4.5", "sites must be a whole number of sites, at least 1, not 4.5"),
    ('max_sites = 4\nsites = "4"', "sites must be a whole number of sites, at least 1, not '4'"),
    ("max_sites = 4\nsites = true", "sites must be a whole number of sites, at least 1, not True"),
    ("max_sites = 4\nsites = 5", "sites = 5 is wider than max_sites = 4"),
    ("max_sites = 0", "max_sites must be a whole number of sites, at least 1, not 0"),
])
def test_garbled_width_is_named(tmp_path, lines, message):
    path = tmp_path / "tc_inv.toml"
    path.write_text(RECIPE + lines + "\n")
    with pytest.raises(SchematicError, match=message):
        read_recipe(path)


@pytest.mark.parametrize("lines, sites", [("max_sites = 4\nsites = 4", 4), ("max_sites = 4\nsites = 1", 1),
                                          ("max_sites = 4", 0)])
def test_width_just_inside_its_limits_is_read(tmp_path, lines, sites):
    path = tmp_path / "tc_inv.toml"
    path.write_text(RECIPE + lines + "\n")
    assert read_recipe(path).sites == sites


def test_recipe_width_that_does_not_route(builder, tmp_path):
    # tc_wide_inv has no routing at three sites, so a recipe that asks for them is out of date
    cells = tmp_path / "cells"
    cells.mkdir()
    recipe = (CASES / "tc_wide_inv.toml").read_text()
    assert "\nsites = 4\n" in recipe
    (cells / "tc_wide_inv.spice").write_text((CASES / "tc_wide_inv.spice").read_text())
    (cells / "tc_wide_inv.toml").write_text(recipe.replace("\nsites = 4\n", "\nsites = 3\n"))
    result = builder(tmp_path / "out", ["tc_wide_inv"], cells_dir=cells)
    status = build.read_status(tmp_path / "out" / "gds" / "tc_wide_inv.status")

    assert result.code == 0
    assert status["status"] == "INFEASIBLE"
    assert status["sites"] == 3
    assert [width["sites"] for width in status["width"]] == [3]
    assert "the recipe's width of 3 sites did not route within its count" in status["note"]
    assert "recipe is out of date" in status["note"]
    assert not any(path.exists() for path in views(tmp_path / "out", "tc_wide_inv"))


# cells that do not solve

def test_cell_too_wide_for_its_recipe(built):
    status = build.read_status(built.out / "gds" / "tc_tight.status")

    assert built.code == 0
    assert status["status"] == "INFEASIBLE"
    assert status["sites"] == 3
    assert "tc_tight (INFEASIBLE)" in built.stdout
    assert not any(path.exists() for path in views(built.out, "tc_tight"))


def test_unsolved_cell_gets_status_and_no_views(builder, tmp_path):
    result = builder(tmp_path, ["tc_inv", "tc_fill"], width_limit=1e-6)
    status = build.read_status(tmp_path / "gds" / "tc_inv.status")

    assert result.code == 0
    assert status["status"] == "UNKNOWN"
    assert [width["note"] for width in status["width"]] == ["the width's count ran out"]
    assert "recipe is out of date" in status["note"]
    assert "tc_inv (UNKNOWN)" in result.stdout
    assert not any(path.exists() for path in views(tmp_path, "tc_inv"))

    assert build.read_status(tmp_path / "gds" / "tc_fill.status")["status"] == "OPTIMAL"
    assert all(path.exists() for path in views(tmp_path, "tc_fill"))
    assert (tmp_path / "lef" / "rh_site.lef").exists()



def explored_cell(tmp_path, row):
    """tc_break without a recipe width, beside a widths.toml that holds the given row for it."""
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "tc_break.spice").write_text((CASES / "tc_break.spice").read_text())
    (cells / "tc_break.toml").write_text((CASES / "tc_break.toml").read_text())
    assert "sites" not in build.read_toml(cells / "tc_break.toml", "recipe", ValueError)
    if row is not None:
        (cells / "widths.toml").write_text(f"[tc_break]\n{row}\n")
    return cells


@pytest.mark.parametrize("least, searched", [(0, "not searched"), (1, "from the least width")])
def test_cell_that_routed_no_width_in_its_exploration_is_not_searched(builder, tmp_path, least, searched):
    cells = explored_cell(tmp_path, f'least_routed = {least}\nnarrower = "6 UNKNOWN, 7 UNKNOWN"')
    result = builder(tmp_path / "out", ["tc_break"], cells_dir=cells, width_limit=1e-6)
    status = build.read_status(tmp_path / "out" / "gds" / "tc_break.status")

    assert result.code == 0
    assert status["status"] == "UNKNOWN"
    assert status["searched"] == searched
    if least == 0:
        assert status["builds"] == 0 and status["solves"] == 0
        assert "routed no width up to" in status["note"] and "6 UNKNOWN, 7 UNKNOWN" in status["note"]
    assert not any(path.exists() for path in views(tmp_path / "out", "tc_break"))


def test_cell_without_a_row_is_searched(builder, tmp_path):
    cells = explored_cell(tmp_path, None)
    builder(tmp_path / "out", ["tc_break"], cells_dir=cells, width_limit=1e-6)

    assert build.read_status(tmp_path / "out" / "gds" / "tc_break.status")["searched"] == "from the least width"


@pytest.mark.parametrize("row", ['least_routed = "0"', "least_routed = true", "narrower = 1", "least_routed = 0\n["])
def test_garbled_exploration_row_fails_the_build(builder, tmp_path, row):
    cells = explored_cell(tmp_path, row)
    result = builder(tmp_path / "out", ["tc_break"], cells_dir=cells, width_limit=1e-6)

    assert result.code != 0
    assert "widths.toml" in result.stderr


# status files

@pytest.mark.parametrize("damage", [None, "garble", "remove"])
def test_garbled_status_fails_build(monkeypatch, builder, tmp_path, damage):
    real_build_cell = build.build_cell

    def damaged(name, cells_dir, out, counts, explore=False):
        result = real_build_cell(name, cells_dir, out, counts, explore)
        status = out / "gds" / f"{name}.status"
        if damage == "garble":
            status.write_text('cell = "tc_fill"\nstatus = OPTIMAL\n')
        elif damage == "remove":
            status.unlink()
        return result

    monkeypatch.setattr(build, "ProcessPoolExecutor", InlinePool)
    monkeypatch.setattr(build, "build_cell", damaged)
    result = builder(tmp_path, ["tc_fill"])

    if damage is None:
        assert result.code == 0
        assert result.stderr == ""
    else:
        assert result.code == 1
        assert "tc_fill.status" in result.stderr


RECORD = 'searched = "recipe width"\nbuilds = 3\nsolves = 4\nplacements = 1\nleast_width_proved = true\n'
GOOD_STATUS = 'cell = "tc_inv"\nstatus = "FEASIBLE"\nsites = 4\n' + RECORD


@pytest.mark.parametrize("text, message", [
    ('cell = "tc_inv"\nstatus = FEASIBLE\nsites = 4\n' + RECORD, "unreadable status"),
    (b"\xff\xfe\x00status", "unreadable status"),
    ('cell = "tc_inv"\nstatus = "FEASIBLE"\n' + RECORD, "status has no sites"),
    ('cell = "tc_inv"\nstatus = "DONE"\nsites = 4\n' + RECORD, "unknown status 'DONE'"),
    (GOOD_STATUS.replace("builds = 3\n", ""), "status has no builds"),
    (GOOD_STATUS.replace("placements = 1\n", ""), "status has no placements"),
    (GOOD_STATUS.replace('searched = "recipe width"\n', ""), "status has no searched"),
])
def test_read_status_rejects_damage(tmp_path, text, message):
    path = tmp_path / "tc_inv.status"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    with pytest.raises(build.BuildError, match=message):
        build.read_status(path)


def test_read_status(tmp_path):
    path = tmp_path / "tc_inv.status"
    with pytest.raises(build.BuildError, match="no status file"):
        build.read_status(path)

    path.write_text(GOOD_STATUS)
    assert build.read_status(path) == {"cell": "tc_inv", "status": "FEASIBLE", "sites": 4, "searched": "recipe width",
                                       "builds": 3, "solves": 4, "placements": 1, "least_width_proved": True}
