"""Grid checks on the row template."""

import pytest

from rhcells import template as tp
from rhcells.place import Placement
from rhcells.route import RouteModel

# Known misses in rhcells/template.py, none at present
OFF_GRID = {}


def x_step(name):
    # gate centres sit half a column off the Metal1 grid
    return tp.X_STEP // 2 if "gate" in name else tp.X_STEP


def off_grid(values, x_names):
    """Names whose value is not a whole number of its grid steps."""
    missing = set(x_names) - set(values)
    if missing:
        raise KeyError(f"x names without a coordinate: {sorted(missing)}")
    return sorted(name for name, value in values.items()
                  if value % (x_step(name) if name in x_names else tp.Y_STEP))


GRID_CASES = [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=OFF_GRID[name])) if name in OFF_GRID else name
    for name in sorted(tp.coordinates())
]


@pytest.mark.parametrize("name", GRID_CASES)
def test_template_on_grid(name):
    assert off_grid({name: tp.coordinates()[name]}, tp.X_VALUES & {name}) == []


def test_grid_check_catches_offenders():
    values = {"site_width": 480, "psd_overhang": 70, "nwell_low": 2310, "rail_half": 220, "gate_x": 1000}
    assert off_grid(values, {"site_width", "psd_overhang", "gate_x"}) == ["psd_overhang", "rail_half"]
    assert off_grid({"gate_x": 1020}, {"gate_x"}) == ["gate_x"]

    with pytest.raises(KeyError):
        off_grid({"site_width": 480}, {"site_width", "tie_pitch"})


def test_x_names_are_coordinates():
    assert tp.X_VALUES <= set(tp.coordinates())


@pytest.mark.parametrize("sites", [1, 2, 4, 7])
def test_metal2_tracks(sites):
    width = sites * tp.SITE_WIDTH
    tracks = tp.track_columns(width)

    assert len(tracks) == sites
    assert all(x % 480 == 240 and 0 < x < width for x in tracks)


def test_model_tracks_match_template():
    from rhcells.schematic import Cell, Recipe

    cell = Cell("tc_pins", ["A", "VDD", "VSS"], [])
    for sites in (3, 5):
        routing = RouteModel(cell, Recipe("tc_pins", ["A"], []), sites, Placement(sites))
        columns = {column for column, _ in routing.m2}

        assert sorted(tp.X_STEP * column for column in columns) == tp.track_columns(sites * tp.SITE_WIDTH)
        assert all(column % 6 == 3 for column in columns)
