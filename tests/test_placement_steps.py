"""Placement steps: chains, equal devices, the band resource, the constructive hint, topologies first and
the line order of a schematic."""

from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from rhcells import grid, hint, search
from rhcells.place import Placement, PlaceModel
from rhcells.route import Solution
from rhcells.schematic import Cell, Device, Recipe, read_recipe, read_schematic

CASES = Path(__file__).parent / "cases"
SOLVED = ("OPTIMAL", "FEASIBLE")


def load(name):
    return read_schematic(CASES / f"{name}.spice"), read_recipe(CASES / f"{name}.toml")


def nmos(name, drain, gate, source, width=740):
    return Device(name, "n", drain, gate, source, "VSS", width, 130)


def solve(model, limit=10.0):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = limit
    return solver, solver.StatusName(solver.Solve(model))


def with_fixed(place, literals):
    model = place.m.clone()
    model.clear_objective()
    model.ClearHints()
    for literal, value in literals:
        model.Add(literal == int(value))
    return model


# chains

def series_cell(upper_width=740, extra=None, port=False):
    devices = [nmos("XA", "Y", "A", "n1"), nmos("XB", "n1", "B", "VSS", upper_width)]
    if extra:
        devices.append(extra)
    return Cell("tc_series", ["A", "B", "Y", "VDD", "VSS"] + (["n1"] if port else []), devices)


def test_series_node_of_equal_widths_is_a_chain():
    assert [(left.name, right.name) for left, right in grid.chains(series_cell())] == [("XA", "XB")]


@pytest.mark.parametrize("cell", [
    series_cell(upper_width=820),
    series_cell(extra=nmos("XC", "n1", "C", "VSS")),
    series_cell(extra=nmos("XC", "Y", "n1", "VSS")),
    series_cell(port=True),
], ids=["unequal widths", "third diffusion", "gate on the node", "node is a pin"])
def test_series_node_just_past_a_chain_is_not_one(cell):
    assert grid.chains(cell) == []


@pytest.mark.parametrize("order", [("XA", "XB"), ("XB", "XA")])
def test_chained_devices_share_their_node_in_either_line_order(order):
    cell = series_cell()
    cell.devices.sort(key=lambda device: order.index(device.name))
    place = PlaceModel(cell, Recipe("tc_series", ["A", "B"], ["Y"]), 6)
    # the two devices apart, with no share, breaks the chain
    apart = with_fixed(place, [(place.share[("XA", "XB")], 0), (place.share[("XB", "XA")], 0)])

    assert place.restrictions == ["chains"]
    assert solve(apart)[1] == "INFEASIBLE"
    assert solve(with_fixed(place, []))[1] in SOLVED


# equal devices

def parallel_cell(second_width=740, names=("XA", "XB")):
    devices = [nmos(names[0], "Y", "A", "VSS"), nmos(names[1], "Y", "A", "VSS", second_width)]
    return Cell("tc_parallel", ["A", "Y", "VDD", "VSS"], devices)


@pytest.mark.parametrize("names", [("XA", "XB"), ("XB", "XA")])
def test_equal_devices_are_ordered_by_name(names):
    cell = parallel_cell(names=names)
    place = PlaceModel(cell, Recipe("tc_parallel", ["A"], ["Y"]), 6)
    first_right = with_fixed(place, [(place.at["XB"][8], 1), (place.at["XA"][15], 1)])
    first_left = with_fixed(place, [(place.at["XA"][8], 1), (place.at["XB"][15], 1)])

    assert [(left.name, right.name) for left, right in grid.equal_devices(cell, Recipe("tc_parallel", [], []))] \
        == [("XA", "XB")]
    assert solve(first_right)[1] == "INFEASIBLE"
    assert solve(first_left)[1] in SOLVED


def test_devices_one_width_step_apart_are_not_equal():
    cell = parallel_cell(second_width=745)
    assert grid.equal_devices(cell, Recipe("tc_parallel", [], [])) == []


def test_devices_in_a_recipe_pair_are_not_ordered():
    cell = parallel_cell()
    assert grid.equal_devices(cell, Recipe("tc_parallel", [], [], pairs=[("XA", "XB", 430)])) == []


# The band resource adds nothing: the poly spacing of the band already keeps the contact spots of two
# nets 7 columns apart, more than the 5 of Cnt.b.

SPOTS_APART = -(-(2 * grid.BAND_CONTACT + grid.BAND_SPACE) // 2)


@pytest.mark.parametrize("nets", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("apart, expected", [(grid.CONTACT_SPACE, "INFEASIBLE"), (SPOTS_APART - 1, "INFEASIBLE"),
                                             (SPOTS_APART, "SOLVED")])
def test_contact_spots_of_two_nets_are_further_apart_than_cnt_b(nets, apart, expected):
    cell = Cell("tc_two_gates", ["A", "B", "Y", "VDD", "VSS"],
                [nmos("XA", "Y", "A", "VSS"), nmos("XB", "Y", "B", "VSS")])
    place = PlaceModel(cell, Recipe("tc_two_gates", ["A", "B"], ["Y"]), 8)
    first = min(h for h, net in place.spot if net == nets[0])
    model = with_fixed(place, [(place.spot[(first, nets[0])], 1), (place.spot[(first + 2 * apart, nets[1])], 1)])

    assert SPOTS_APART == 7 > grid.CONTACT_SPACE == 5
    status = solve(model)[1]
    assert (status in SOLVED) == (expected == "SOLVED"), status


# the constructive hint

def test_hint_of_a_gate_is_packed_from_the_left():
    cell, recipe = load("tc_nand3")
    devices, shares = hint.placement(grid.canonical(cell), recipe, 7)
    low, _ = grid.gate_range(7 * 48 // 8)

    assert min(column for column, _ in devices.values()) == low
    assert len(shares) == 4
    # the N and P gates on one input share a column
    for net in ("A", "B", "C"):
        columns = {devices[device.name][0] for device in cell.devices if device.gate == net}
        assert len(columns) == 1, net


def test_hint_that_breaks_a_constraint_still_gives_a_placement():
    cell, recipe = load("tc_nand3")
    place = PlaceModel(grid.canonical(cell), recipe, 7)
    low, _ = grid.gate_range(place.columns)
    # every device at one column breaks the row order and the band
    place.set_hint({device.name: (low, False) for device in cell.devices}, [])

    status, placement, _ = search.solve_placement(place, 5.0)
    assert status in SOLVED
    for kind in ("n", "p"):
        columns = sorted(column for name, (column, _) in placement.devices.items() if place.devices[name].kind == kind)
        assert all(right - left >= grid.plain_pitch() for left, right in zip(columns, columns[1:]))
    assert solve(with_fixed(place, place.assignment(placement)))[1] in SOLVED



def pmos(name, drain, gate, source, width=1120):
    return Device(name, "p", drain, gate, source, "VDD", width, 130)


@pytest.mark.parametrize("reverse", [False, True])
def test_closed_circuit_opens_at_a_supply(reverse):
    # VSS -XA- n1 -XB- m -XC- n2 -XD- VSS is one circuit, and n1 and n2 are chain nodes
    devices = [nmos("XA", "n1", "A", "VSS"), nmos("XB", "m", "B", "n1"), nmos("XC", "n2", "C", "m"),
               nmos("XD", "VSS", "D", "n2")]
    trails = hint.trails(devices[::-1] if reverse else devices)

    assert len(trails) == 1
    assert trails[0][0][1] == "VSS"
    order = [device.name for device, _ in trails[0]]
    assert order in (["XA", "XB", "XC", "XD"], ["XD", "XC", "XB", "XA"])


def test_flow_order_cuts_the_flip_flop_loops_behind_their_drivers():
    cell = read_schematic(Path(__file__).parent.parent / "cells" / "rh_dff_rsrld_1.spice")
    order = [sorted(device.name for device in group) for group in hint.flow_order(cell, hint.stages(cell))]

    assert order[0] == ["XMN1", "XMP1"]
    assert order[1] == ["XMN2", "XMP2"]
    assert "XMN3" in order[2] and "XMN9" in order[2]
    assert order[3] == ["XMN5", "XMN6", "XMP5", "XMP6"]
    assert "XMN10" in order[4] and "XMN16" in order[4]
    assert sorted(order[5:]) == [["XMN12", "XMN13", "XMP12", "XMP13"], ["XMN17", "XMP17"]]


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("gap, clear", [(grid.BAND_SPACE - 1, False), (grid.BAND_SPACE, True)])
def test_band_keeps_other_nets_at_the_band_space(side, gap, clear):
    band = hint.Band(60, [["A", 60, 66]])
    step = 66 + gap if side > 0 else 60 - gap

    assert band.clear("B", step, step) == clear
    assert band.clear("A", step, step)


def test_new_strap_takes_a_contact_spot_clear_of_the_others():
    band = hint.Band(60, [["A", 60, 66]])
    assert band.insert("B", 66 + grid.BAND_SPACE)
    net, first, last = band.straps[-1]

    assert net == "B" and first == 66 + grid.BAND_SPACE
    spots = [spot for spot in range(first + grid.BAND_CONTACT, last - grid.BAND_CONTACT + 1) if spot % 2 == 0]
    assert spots and first - 66 >= grid.BAND_SPACE
    # a third net between the two straps comes too close to both
    assert not band.insert("C", 70)


def test_gates_of_two_nets_in_both_rows_are_kept_apart_in_the_band():
    # the N gate on A and the P gate on B would share a column if the rows were filled apart
    cell = Cell("tc_crossed", ["A", "B", "Y", "Z", "VDD", "VSS"],
                [nmos("XN", "Y", "A", "VSS"), pmos("XP", "Z", "B", "VDD")])
    devices, _, straps = hint.layout(cell, Recipe("tc_crossed", ["A", "B"], ["Y", "Z"]), 8)

    assert abs(devices["XN"][0] - devices["XP"][0]) >= grid.BAND_SPACE // 2
    place = PlaceModel(cell, Recipe("tc_crossed", ["A", "B"], ["Y", "Z"]), 8)
    model = with_fixed(place, place.assignment(Placement(8, devices, [])))
    assert solve(model)[1] in SOLVED
    assert sorted(net for net, _, _ in straps) == ["A", "B"]


def test_hint_of_the_flip_flop_is_a_placement():
    cell = grid.canonical(read_schematic(Path(__file__).parent.parent / "cells" / "rh_dff_rsrld_1.spice"))
    recipe = read_recipe(Path(__file__).parent.parent / "cells" / "rh_dff_rsrld_1.toml")
    sites = 40
    devices, shares, _ = hint.layout(cell, recipe, sites)
    place = PlaceModel(cell, recipe, sites)

    assert solve(with_fixed(place, place.assignment(Placement(sites, devices, shares))), 30.0)[1] in SOLVED


# line order

def stripped(model):
    proto = model.Proto()
    for variable in proto.variables:
        variable.name = ""
    for constraint in proto.constraints:
        constraint.name = ""
    return str(proto)


def test_line_order_leaves_the_placement_model_unchanged():
    # tc_nand3_reordered is tc_nand3 with its devices renamed and listed in another order
    first, recipe = load("tc_nand3")
    second, other = load("tc_nand3_reordered")
    models = [PlaceModel(grid.canonical(cell), recipe, 7) for cell in (first, second)]

    assert stripped(models[0].m) == stripped(models[1].m)


# topologies first, and the placements that a width may try

def topology(placement):
    order = tuple(sorted(placement.devices, key=lambda name: placement.devices[name][0]))
    flips = tuple(sorted((name, flipped) for name, (_, flipped) in placement.devices.items()))
    return order, flips, tuple(sorted(placement.shares))


def fake_route(cost, routes=lambda first, placement: False):
    """Stands in for the router: each proof charges cost units, and a placement routes where routes()
    says so, given the first placement tried."""
    tried = []

    def route(cell, recipe, placement, whole, ledger, counts, attempt):
        ledger.solve(cost)
        tried.append(placement)
        if routes(tried[0], placement):
            solution = Solution(placement.sites, "FEASIBLE")
            solution.devices = dict(placement.devices)
            return "FEASIBLE", solution, whole
        return "INFEASIBLE", None, whole

    return route


def fake_every_column(cost):
    """Stands in for the proof with free columns, which never decides."""

    def every_column(whole, placement, ledger, counts):
        ledger.solve(cost)
        return "UNKNOWN", cost

    return every_column


def column_variant(first, placement):
    return topology(placement) == topology(first) and placement.devices != first.devices


@pytest.mark.parametrize("cost, dropped_before", [(0.1, 16), (3.0, 15)])
def test_column_variant_comes_back_after_the_share(monkeypatch, cost, dropped_before):
    # As in tc_break at 6 sites, the first placement does not route and its topology with the
    # break moved does. tc_break has 64 topologies there, more than the share of 15 placements.
    # At 3 units a proof, half of the 60 units are gone after 10 placements, before the share.
    cell, recipe = load("tc_break")
    monkeypatch.setattr(search, "route", fake_route(cost, column_variant))
    monkeypatch.setattr(search, "every_column", fake_every_column(cost))
    solution, width, tried = search.search_width(cell, recipe, 6, search.Counts(place=0.1, alternatives=0))

    assert width["topology_share"] == 15
    dropped = int(width["topologies_dropped"].split()[1])
    assert dropped < dropped_before
    assert width["topologies_dropped"].endswith("half of the width's placements or units")
    # only a column variant of the first placement routes under the stand-in router
    assert solution is not None
    assert len(tried) > dropped


def test_cheaper_proofs_buy_more_placements(monkeypatch):
    # nothing routes, so the width ends when its units or its bound of placements run out
    cell, recipe = load("tc_break")
    counts = []
    for cost in (10.0, 4.0, 1.0):
        monkeypatch.setattr(search, "route", fake_route(cost))
        monkeypatch.setattr(search, "every_column", fake_every_column(cost))
        _, width, tried = search.search_width(cell, recipe, 6, search.Counts(place=0.1, alternatives=0))
        assert width["status"] == "UNKNOWN"
        counts.append(len(tried))

    assert width["placement_bound"] == search.placement_bound(search.width_count(4)) == 30
    assert counts[0] < counts[1] < counts[2] == 30


@pytest.mark.parametrize("statuses, proofs", [
    (["UNKNOWN"], 1),
    (["INFEASIBLE", "UNKNOWN"], 2),
    (["FEASIBLE"], None),
], ids=["first undecided", "second undecided", "never undecided"])
def test_free_column_proofs_stop_at_the_first_undecided(monkeypatch, statuses, proofs):
    cell, recipe = load("tc_break")
    calls = []

    def every_column(whole, placement, ledger, counts):
        ledger.solve(0.1)
        calls.append(placement)
        return statuses[min(len(calls), len(statuses)) - 1], 0.1

    monkeypatch.setattr(search, "route", fake_route(0.1))
    monkeypatch.setattr(search, "every_column", every_column)
    counts = search.Counts(place=0.5, alternatives=0, placements=8)
    _, width, tried = search.search_width(cell, recipe, 6, counts)

    if proofs is None:
        assert len(calls) > 2
        assert "every_column_stopped" not in width
    else:
        assert len(calls) == proofs
        assert width["every_column_stopped"].endswith(f"ended {statuses[-1]}")
        assert len(tried) > proofs


def test_placement_bound_follows_the_count():
    assert search.placement_bound(search.width_count(4)) == 30
    assert search.topology_share(30) == 15
    assert search.placement_bound(search.width_count(34)) == 180
