"""Three-state outputs: an ideal-switch three-state inverter against hand values, limits and views."""

import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest
from test_characterise import (CASES, HAND_POINTS, LIMITS, ROOT, characterise_fixture, every, pdk_root, run_planted,
                               setup_number, stage)

from rhcells.characterise import CharacteriseError, write_whole
from rhcells.characterise.deck import SETTLED_SHARE, build_job, expected_keys, window_edges
from rhcells.characterise.liberty import library_name, library_text
from rhcells.characterise.logic import Function
from rhcells.characterise.run import Figures, figures, parse_output
from rhcells.characterise.setup import (CAPACITANCE_POINT, LOADS_PF, SLEW_LOWER, SLEW_UPPER, SLEWS_NS, VERILOG_POINT,
                                        CellInfo, cell_info, read_corners)
from rhcells.characterise.verilog import verilog_text
from rhcells.libertyfile import read_library, table_values

# tc_switch_tinv; each pull network is its data switch and a 1 Ohm enable switch in series
PULL_UP_OHMS = 4e3 + 1
PULL_DOWN_OHMS = 1e3 + 1
INTERNAL_PF = 2e-3
INNER_PF = 4e-3
INPUT_PF = 3e-3
OFF_OHMS = 1e12
UP_TAU_NS = 20e3 * 5e-15 * 1e9
DOWN_TAU_NS = 5e3 * 5e-15 * 1e9

TOLERANCE = {"cell_rise": 0.02, "cell_fall": 0.02, "rise_transition": 0.02, "fall_transition": 0.02,
             "rise_power": 0.03, "fall_power": 0.03}
ENABLE_KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"]
DISABLE_SLEWS = [3, 4]


def ramp_ns(slew_ns):
    return slew_ns / (SLEW_UPPER - SLEW_LOWER)


def rc_lag(ramp, tau):
    """How far the 50 % point of an RC node lags that of the full-swing ramp driving it, in the ramp's unit."""
    def share(t):
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)

    low, high = 0.0, ramp + 50 * tau
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if share(middle) < 0.5 else (low, middle)
    return (low + high) / 2 - ramp / 2


def enable_hand_value(kind, slew_ns, load_pf, vdd):
    """The switch tinv's enable figure in Liberty units (ns, pJ) from its resistors and capacitors."""
    farads = (load_pf + INTERNAL_PF) * 1e-12
    ramp = ramp_ns(slew_ns)
    values = {"cell_rise": rc_lag(ramp, UP_TAU_NS) + math.log(2) * PULL_UP_OHMS * farads * 1e9,
              "cell_fall": rc_lag(ramp, DOWN_TAU_NS) + math.log(2) * PULL_DOWN_OHMS * farads * 1e9,
              "rise_transition": math.log(4) * PULL_UP_OHMS * farads * 1e9,
              "fall_transition": math.log(4) * PULL_DOWN_OHMS * farads * 1e9,
              # the inner node is charged on the disabling edge, and the enabling edge carries it
              "rise_power": (INTERNAL_PF + INNER_PF) * 1e-12 * vdd ** 2 * 1e12,
              "fall_power": INNER_PF * 1e-12 * vdd ** 2 * 1e12}
    return values[kind]


def disable_hand_value(kind, slew_ns):
    """0 to Z waits for the pull-down's enable path, 1 to Z for the pull-up's."""
    return rc_lag(ramp_ns(slew_ns), DOWN_TAU_NS if kind == "cell_rise" else UP_TAU_NS)


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in read_corners(LIMITS) if corner.process == "tt")


@pytest.fixture(scope="module")
def switch_tinv(tmp_path_factory, typical):
    folder = tmp_path_factory.mktemp("switch_tinv")
    job, result = characterise_fixture(folder, "tc_switch_tinv", typical)
    return SimpleNamespace(job=job, figures=result, deck=folder / "job" / "deck.sp", folder=folder,
                           output=(folder / "job" / "ngspice.out").read_text())


# switch tinv against hand values

@pytest.mark.parametrize("kind, i, j", [(kind, i, j) for kind in ENABLE_KINDS for i, j in HAND_POINTS],
                         ids=[f"{kind}-{i}-{j}" for kind in ENABLE_KINDS for i, j in HAND_POINTS])
def test_switch_tinv_hand_enable(switch_tinv, typical, kind, i, j):
    value = switch_tinv.figures.enable[("Z", "EN")][kind][i][j]
    assert value == pytest.approx(enable_hand_value(kind, SLEWS_NS[i], LOADS_PF[j], typical.vdd), rel=TOLERANCE[kind])


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("i", DISABLE_SLEWS)
def test_switch_tinv_hand_disable(switch_tinv, kind, i):
    tables = switch_tinv.figures.disable[("Z", "EN")]
    assert tables[kind][i][0] == pytest.approx(disable_hand_value(kind, SLEWS_NS[i]), rel=0.02)
    # the load plays no part, and the transition repeats the delay
    assert tables[kind][i] == [tables[kind][i][0]] * len(LOADS_PF)
    assert tables[kind.replace("cell_", "") + "_transition"] == tables[kind]


@pytest.mark.parametrize("kind, i, j", [(kind, i, j) for kind in ("cell_rise", "cell_fall") for i, j in HAND_POINTS])
def test_switch_tinv_hand_data_arc(switch_tinv, kind, i, j):
    # A to Z with EN high: an inverter of the same resistors, and no inner node moves
    ohms = PULL_UP_OHMS if kind == "cell_rise" else PULL_DOWN_OHMS
    value = switch_tinv.figures.tables[("Z", "A")][kind][i][j]
    assert value == pytest.approx(math.log(2) * ohms * (LOADS_PF[j] + INTERNAL_PF) * 1e-3, rel=0.02)


def test_switch_tinv_hand_output_capacitance(switch_tinv):
    rise, fall = switch_tinv.figures.output_capacitance["Z"]
    assert rise == pytest.approx(INTERNAL_PF, rel=0.01)
    assert fall == pytest.approx(INTERNAL_PF, rel=0.01)


def test_switch_tinv_hand_input_capacitance(switch_tinv):
    assert switch_tinv.figures.capacitance == {"A": (pytest.approx(INPUT_PF, rel=0.01), pytest.approx(INPUT_PF, rel=0.01)),
                                               "EN": (pytest.approx(INPUT_PF, rel=0.01), pytest.approx(INPUT_PF, rel=0.01))}


def test_switch_tinv_hand_leakage(switch_tinv, typical):
    # the inner node leaks through one off switch in every state; a floating Z has three off switches
    # between the rails, and a driven one has one
    squared = typical.vdd ** 2 * 1e12
    inner = squared / OFF_OHMS
    assert switch_tinv.figures.leakage == {"!A&!EN": pytest.approx(inner + squared / (3 * OFF_OHMS), rel=0.01),
                                           "A&!EN": pytest.approx(inner + squared / (3 * OFF_OHMS), rel=0.01),
                                           "!A&EN": pytest.approx(inner + squared / OFF_OHMS, rel=0.01),
                                           "A&EN": pytest.approx(inner + squared / OFF_OHMS, rel=0.01)}


def test_switch_tinv_hand_senses(switch_tinv):
    assert switch_tinv.figures.senses == {("Z", "A"): "negative_unate"}
    assert switch_tinv.figures.enable_senses == {("Z", "EN"): "positive_unate"}


def test_switch_tinv_setups(switch_tinv):
    # A moves Z only while EN is high; EN enables Z towards !A
    assert [(setup.related, setup.side_state, setup.edges, setup.enables) for setup in switch_tinv.job.setups] == [
        ("A", {"EN": 1}, (("Z", "fall"),), ()), ("EN", {"A": 0}, (), (("Z", 1),)), ("EN", {"A": 1}, (), (("Z", 0),))]


def switch_tinv_library(switch_tinv, typical, path):
    cell = switch_tinv.job.cell
    write_whole(path, library_text(typical, [cell], {cell.name: switch_tinv.figures}))
    return read_library(path).one("cell", cell.name)


def timing_group(cell, pin, related, timing_type):
    found = [timing for timing in cell.one("pin", pin).all("timing")
             if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == timing_type]
    assert len(found) == 1, (related, timing_type)
    return found[0]


@pytest.mark.parametrize("kind, i, j", [(kind, i, j) for kind in ENABLE_KINDS[:4] for i, j in HAND_POINTS])
def test_switch_tinv_liberty_hand_enable(switch_tinv, typical, tmp_path, kind, i, j):
    cell = switch_tinv_library(switch_tinv, typical, tmp_path / "typ.lib")
    _, _, rows = table_values(timing_group(cell, "Z", "EN", "three_state_enable").one(kind))
    assert rows[i][j] == pytest.approx(enable_hand_value(kind, SLEWS_NS[i], LOADS_PF[j], typical.vdd), rel=TOLERANCE[kind])


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_switch_tinv_liberty_hand_disable(switch_tinv, typical, tmp_path, kind):
    cell = switch_tinv_library(switch_tinv, typical, tmp_path / "typ.lib")
    _, _, rows = table_values(timing_group(cell, "Z", "EN", "three_state_disable").one(kind))
    for i in DISABLE_SLEWS:
        assert rows[i][3] == pytest.approx(disable_hand_value(kind, SLEWS_NS[i]), rel=0.02)


def test_switch_tinv_liberty_pin(switch_tinv, typical, tmp_path):
    cell = switch_tinv_library(switch_tinv, typical, tmp_path / "typ.lib")
    pin = cell.one("pin", "Z")
    assert pin.attributes["function"] == "!A"
    assert pin.attributes["three_state"] == "!EN"
    assert float(pin.attributes["capacitance"]) == pytest.approx(INTERNAL_PF, rel=0.01)
    senses = {(timing.attributes["related_pin"], timing.attributes["timing_type"]): timing.attributes["timing_sense"]
              for timing in pin.all("timing")}
    # as the kit's sg13g2_ebufn_2, with the enable's polarity turned round
    assert senses == {("A", "combinational"): "negative_unate", ("EN", "three_state_enable"): "positive_unate",
                      ("EN", "three_state_disable"): "negative_unate"}
    assert sorted(power.attributes["related_pin"] for power in pin.all("internal_power")) == ["A", "EN"]
    assert sorted(group.attributes["when"] for group in cell.all("leakage_power")) == ["!A&!EN", "!A&EN", "A&!EN", "A&EN"]


# views read by the tools that signoff runs on them

def tool_output(command, cwd):
    try:
        run = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not installed")
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout + run.stderr


def test_switch_tinv_views_read_without_warnings(switch_tinv, typical, tmp_path):
    cell = switch_tinv.job.cell
    liberty = tmp_path / f"{library_name(typical)}.lib"
    write_whole(liberty, library_text(typical, [cell], {cell.name: switch_tinv.figures}))
    verilog = tmp_path / "tc.v"
    write_whole(verilog, verilog_text(liberty, [cell]))
    (tmp_path / "read.tcl").write_text(f"read_liberty {liberty}\nexit\n")

    opensta = tool_output(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "read.tcl")], tmp_path)
    assert not re.search(r"warning|error", opensta, re.I), opensta
    yosys = tool_output(["yosys", "-p", f"read_liberty -lib {liberty}; read_verilog {verilog}"], tmp_path)
    assert "Warning" not in yosys and "ERROR" not in yosys, yosys
    assert re.search(r"Successfully finished Verilog frontend", yosys), yosys


def test_opensta_complaint_is_seen(switch_tinv, typical, tmp_path):
    # the check above must be able to fail: a disable arc without its transition tables draws a warning
    cell = switch_tinv.job.cell
    text = library_text(typical, [cell], {cell.name: switch_tinv.figures})
    start = text.index("timing_type : three_state_disable;")
    end = text.index("      internal_power ()", start)
    trimmed = re.sub(r"        (rise|fall)_transition \(delay_7x7\) \{.*?\n        \}\n", "", text[start:end], flags=re.S)
    liberty = tmp_path / "trimmed.lib"
    liberty.write_text(text[:start] + trimmed + text[end:])
    assert liberty.read_text() != text
    (tmp_path / "read.tcl").write_text(f"read_liberty {liberty}\nexit\n")
    opensta = tool_output(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "read.tcl")], tmp_path)
    assert "missing rise_transition" in opensta


# worst and mean over side states

def tristate_cell(function="A^B", inputs=("A", "B", "EN")):
    cell = CellInfo("tc_tristate", [*inputs, "Z", "VDD", "VSS"], list(inputs), ["Z"], {"Z": Function(function)}, 1.92,
                    5.04, CASES / "tc_switch_tinv.spice")
    cell.three_state = {"Z": Function("!EN")}
    return cell


def synthetic_values(job, delays=None, releases=None, forced=None, energies=None):
    """What ngspice would print for a three-state job without leakage.

    delays maps (setup, rising) to the delay of every edge of that window in s, releases maps a setup to its
    disable delay in s, forced maps a state number to the output's own capacitance in F, and energies maps
    (setup, rising) to the internal energy of that window in J.
    """
    delays, releases, forced, energies = delays or {}, releases or {}, forced or {}, energies or {}
    vdd = job.corner.vdd
    values = {key.lower(): 0.0 for key in expected_keys(job) if key.startswith("leak_")}
    for window in job.windows:
        setup = job.setups[window.setup]
        load = LOADS_PF[window.point[1]] * 1e-12
        rising_outputs = 0
        for output, edge, timing_type in window_edges(setup, window.rising, window.first):
            target = vdd if edge == "rise" else 0.0
            rising_outputs += edge == "rise"
            values[f"d_{window.key}_{output}".lower()] = delays.get((window.setup, window.rising), 1e-10)
            values[f"s_{window.key}_{output}".lower()] = 1e-10
            values[f"v_{window.key}_{output}".lower()] = target
            if timing_type == "three_state_enable":
                values[f"b_{window.key}_{output}".lower()] = vdd - target
        energy = energies.get((window.setup, window.rising), 0.0)
        values[f"e_{window.key}"] = -(energy + rising_outputs * load * vdd ** 2) / vdd
        values[f"q_{window.key}"] = -1e-15 * vdd if window.rising else 1e-15 * vdd
    for window in job.releases:
        for output, level in job.setups[window.setup].enables:
            name = f"{window.key}_{output}".lower()
            values[f"x_{name}"] = 1e-4 if level else -1e-4
            values[f"d_{name}"] = releases.get(window.setup, 2e-11)
            values[f"y_{name}"] = 0.0
    load = LOADS_PF[CAPACITANCE_POINT[1]] * 1e-12
    for drive in job.drives:
        number = job.leak_states.index(drive.state)
        charge = (forced.get(number, 2e-15) + load) * vdd
        values[drive.key] = -charge if drive.rising else charge
    return values


@pytest.mark.parametrize("slower", ["A=1 B=0", "A=0 B=1"])
def test_enable_delay_takes_the_slowest_side_state(typical, slower):
    job = build_job(tristate_cell(), typical, pdk_root())
    first, second = setup_number(job, "EN", A=1, B=0), setup_number(job, "EN", A=0, B=1)
    slow, fast = (first, second) if slower == "A=1 B=0" else (second, first)
    result = figures(job, synthetic_values(job, delays={(slow, True): 0.3e-9, (fast, True): 0.1e-9}), "synthetic")
    # Z rises from both side states, and falls from A=B, which keeps the default delay
    assert every(result.enable[("Z", "EN")]["cell_rise"], 0.3)
    assert every(result.enable[("Z", "EN")]["cell_fall"], 0.1)


@pytest.mark.parametrize("slower", ["A=1 B=0", "A=0 B=1"])
def test_disable_delay_takes_the_slowest_side_state(typical, slower):
    job = build_job(tristate_cell(), typical, pdk_root())
    first, second = setup_number(job, "EN", A=1, B=0), setup_number(job, "EN", A=0, B=1)
    slow, fast = (first, second) if slower == "A=1 B=0" else (second, first)
    result = figures(job, synthetic_values(job, releases={slow: 0.05e-9, fast: 0.03e-9}), "synthetic")
    # both side states leave Z at 1, so they make the 1 to Z table
    assert every(result.disable[("Z", "EN")]["cell_fall"], 0.05)
    assert every(result.disable[("Z", "EN")]["fall_transition"], 0.05)
    assert every(result.disable[("Z", "EN")]["cell_rise"], 0.02)


@pytest.mark.parametrize("larger", ["first", "last"])
def test_output_capacitance_takes_the_mean_of_floating_states(typical, larger):
    job = build_job(tristate_cell(), typical, pdk_root())
    floating = [number for number, state in enumerate(job.leak_states) if state["EN"] == 0]
    assert len(floating) == 4
    values = [1e-15, 2e-15, 3e-15, 6e-15]
    if larger == "first":
        values.reverse()
    result = figures(job, synthetic_values(job, forced=dict(zip(floating, values))), "synthetic")
    assert result.output_capacitance["Z"] == (pytest.approx(3e-3), pytest.approx(3e-3))


@pytest.mark.parametrize("larger", ["A=1 B=0", "A=0 B=1"])
def test_enable_energy_is_the_mean_of_whole_cycles(typical, larger):
    job = build_job(tristate_cell(), typical, pdk_root())
    first, second = setup_number(job, "EN", A=1, B=0), setup_number(job, "EN", A=0, B=1)
    big, small = (first, second) if larger == "A=1 B=0" else (second, first)
    energies = {(big, True): 6e-15, (big, False): 2e-15, (small, True): 3e-15, (small, False): 1e-15}
    result = figures(job, synthetic_values(job, energies=energies), "synthetic")
    assert every(result.enable[("Z", "EN")]["rise_power"], 1e12 * (6e-15 + 2e-15 + 3e-15 + 1e-15) / 2)


def test_active_low_enable_starts_high(typical):
    cell = tristate_cell("!A", ("A", "EN"))
    cell.three_state = {"Z": Function("EN")}
    job = build_job(cell, typical, pdk_root())
    setup = job.setups[setup_number(job, "EN", A=0)]
    assert setup.enables == (("Z", 1),) and not setup.first_rising
    lines = "\n".join(job.lines)
    assert "alterparam p_lo1=1.2\nalterparam p_hi1=0" in lines
    result = figures(job, synthetic_values(job), "synthetic")
    assert result.enable_senses == {("Z", "EN"): "negative_unate"}


def test_opposite_enables_on_one_edge_fail(typical):
    cell = tristate_cell("!A", ("A", "EN"))
    cell.outputs = ["Z", "Y"]
    cell.ports = ["A", "EN", "Z", "Y", "VDD", "VSS"]
    cell.functions["Y"] = Function("A")
    cell.three_state["Y"] = Function("EN")
    with pytest.raises(CharacteriseError, match="tc_tristate: EN enables one output on the edge that disables another"):
        build_job(cell, typical, pdk_root())


# limits, just inside and just outside

def inverter_job(typical):
    return build_job(tristate_cell("!A", ("A", "EN")), typical, pdk_root())


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_precharge_limit(typical, share, fails):
    job = inverter_job(typical)
    values = synthetic_values(job)
    # setup 1 enables Z towards 1, so Z must start within 1 % of VDD from 0 V
    values["b_1_6_6_r_z"] = share * SETTLED_SHARE * typical.vdd
    if fails:
        with pytest.raises(CharacteriseError, match=r"Z starts at 0\.012\d* V, not at the other rail 0 V, before EN rose, point \(6, 6\)"):
            figures(job, values, "synthetic")
    else:
        figures(job, values, "synthetic")


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_enabled_output_settle_limit(typical, share, fails):
    job = inverter_job(typical)
    values = synthetic_values(job)
    values["v_2_0_3_r_z"] = share * SETTLED_SHARE * typical.vdd
    if fails:
        with pytest.raises(CharacteriseError, match=r"Z ends at .* not settled at 0 V after EN rose, point \(0, 3\)"):
            figures(job, values, "synthetic")
    else:
        figures(job, values, "synthetic")


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_enable_delay_may_lead_by_half_the_ramp(typical, share, fails):
    job = inverter_job(typical)
    values = synthetic_values(job)
    values["d_2_6_0_r_z"] = -share * ramp_ns(SLEWS_NS[6]) / 2 * 1e-9
    if fails:
        with pytest.raises(CharacteriseError, match=r"Z has delay -1\.8\d*e-09 s .* at point \(6, 0\)"):
            figures(job, values, "synthetic")
    else:
        assert figures(job, values, "synthetic").enable[("Z", "EN")]["cell_fall"][6][0] < 0


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_disable_delay_may_lead_by_half_the_ramp(typical, share, fails):
    job = inverter_job(typical)
    values = synthetic_values(job)
    values["d_2_1_x_z"] = -share * ramp_ns(SLEWS_NS[1]) / 2 * 1e-9
    if fails:
        with pytest.raises(CharacteriseError, match=r"Z has disable delay -4\.2\d*e-11 s, from before EN began to move, at slew point 1"):
            figures(job, values, "synthetic")
    else:
        assert figures(job, values, "synthetic").disable[("Z", "EN")]["cell_rise"][1][0] < 0


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("level", [1, 0])
def test_released_current_limit(typical, level, share, fails):
    job = inverter_job(typical)
    values = synthetic_values(job)
    key = f"{1 if level else 2}_4_x_z"
    values[f"y_{key}"] = share * SETTLED_SHARE * values[f"x_{key}"]
    if fails:
        with pytest.raises(CharacteriseError, match=r"Z still drives 0\.0101 of its current .* slew point 4; not released"):
            figures(job, values, "synthetic")
    else:
        figures(job, values, "synthetic")


@pytest.mark.parametrize("current, fails", [(1e-15, False), (0.0, True), (-1e-15, True)])
@pytest.mark.parametrize("level", [1, 0])
def test_clamp_current_direction(typical, level, current, fails):
    job = inverter_job(typical)
    values = synthetic_values(job)
    key = f"{1 if level else 2}_0_x_z"
    # a driven-high output pushes current out into its clamp, a driven-low one draws it in
    values[f"x_{key}"] = current if level else -current
    values[f"y_{key}"] = 0.0
    if fails:
        with pytest.raises(CharacteriseError, match=rf"Z drives .* A into its clamp before EN fell, slew point 0; it should drive {'out' if level else 'in'}"):
            figures(job, values, "synthetic")
    else:
        figures(job, values, "synthetic")


@pytest.mark.parametrize("farads, fails", [(1e-21, False), (-1e-21, True)])
def test_output_capacitance_must_be_positive(typical, farads, fails):
    job = inverter_job(typical)
    floating = [number for number, state in enumerate(job.leak_states) if state["EN"] == 0]
    values = synthetic_values(job, forced={number: farads for number in floating})
    if fails:
        with pytest.raises(CharacteriseError, match=r"synthetic: Z takes .* pF rising and .* pF falling with its driver off"):
            figures(job, values, "synthetic")
    else:
        assert figures(job, values, "synthetic").output_capacitance["Z"][0] > 0


# missing and garbled inputs

@pytest.mark.parametrize("key", ["b_1_3_3_r_z", "x_1_3_x_z", "d_2_3_x_z", "y_2_3_x_z", "z0_0_r"])
def test_missing_value_is_named(switch_tinv, key):
    text, count = re.subn(rf"^{key}\s*=.*\n", "", switch_tinv.output, flags=re.M)
    assert count == 1
    values = parse_output(text, switch_tinv.deck)
    named = re.sub(r"_z$", "_Z", key)
    with pytest.raises(CharacteriseError, match=rf"{re.escape(str(switch_tinv.deck))}: no value for {named}$"):
        figures(switch_tinv.job, values, switch_tinv.deck)


@pytest.mark.parametrize("garbled", ["nan", "1.2.3e-11", "", "-inf"])
def test_garbled_disable_value_is_named(switch_tinv, garbled):
    text, count = re.subn(r"^(d_1_3_x_z\s*=\s*)\S+", rf"\g<1>{garbled}", switch_tinv.output, flags=re.M)
    assert count == 1
    values = parse_output(text, switch_tinv.deck)
    with pytest.raises(CharacteriseError, match=r"no value for d_1_3_x_Z$"):
        figures(switch_tinv.job, values, switch_tinv.deck)


def test_ngspice_result_reads_back(switch_tinv):
    again = figures(switch_tinv.job, parse_output(switch_tinv.output, switch_tinv.deck), switch_tinv.deck)
    assert (again.enable, again.disable, again.output_capacitance) == (
        switch_tinv.figures.enable, switch_tinv.figures.disable, switch_tinv.figures.output_capacitance)


@pytest.mark.parametrize("table, message", [
    ('[three_state]\nY = "!EN"\n', r"\[three_state\] names Y, which is no output"),
    ('[three_state]\nZ = "!OE"\n', "the three_state condition of Z names OE, which is no input"),
    ('[three_state]\nZ = "!(EN"\n', r"function '!\(EN': missing '\)'"),
    ('[three_state]\nZ = "0"\n', "the three_state condition of Z is a constant"),
    ('[three_state]\nZ = 1\n', r"\[three_state\] gives each output a Liberty function as a string"),
])
def test_bad_three_state_recipe_fails(tmp_path, table, message):
    cells, out = stage(tmp_path, ["tc_switch_tinv"])
    recipe = cells / "tc_switch_tinv.toml"
    text = recipe.read_text()
    recipe.write_text(text[:text.index("[three_state]")] + table)
    with pytest.raises(CharacteriseError, match=message):
        cell_info("tc_switch_tinv", cells, out / "lef", out / "extracted")


# Verilog

def known_tables(offset):
    return {kind: [[round(0.001 * (100 * number + 10 * i + j) + offset, 6) for j in range(len(LOADS_PF))]
                   for i in range(len(SLEWS_NS))]
            for number, kind in enumerate(["cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power",
                                           "fall_power"])}


def known_figures(cell, corner):
    result = Figures(cell.name, corner.name, leakage={"!A&!EN": 1.0, "A&!EN": 2.0, "!A&EN": 3.0, "A&EN": 4.0},
                     capacitance={"A": (0.003, 0.004), "EN": (0.005, 0.006)})
    result.tables[("Z", "A")] = known_tables(0.0123)
    result.senses[("Z", "A")] = "negative_unate"
    result.enable[("Z", "EN")] = known_tables(0.5)
    result.enable_senses[("Z", "EN")] = "positive_unate"
    disable = known_tables(0.9)
    result.disable[("Z", "EN")] = {kind: disable[kind] for kind in ("cell_rise", "rise_transition", "cell_fall",
                                                                    "fall_transition")}
    result.output_capacitance["Z"] = (0.0015, 0.0017)
    return result


@pytest.fixture
def tinv_views(tmp_path, typical):
    cell = tristate_cell("!A", ("A", "EN"))
    path = tmp_path / "typ.lib"
    text = library_text(typical, [cell], {cell.name: known_figures(cell, typical)})
    write_whole(path, text)
    return SimpleNamespace(cell=cell, path=path, text=text)


def test_verilog_three_state_model(tinv_views):
    i, j = VERILOG_POINT
    enable, disable = known_tables(0.5), known_tables(0.9)
    text = verilog_text(tinv_views.path, [tinv_views.cell])
    assert "  bufif0 (Z, ~A, ~EN);" in text
    assert "assign Z" not in text
    six = [enable["cell_rise"], enable["cell_fall"], disable["cell_rise"], enable["cell_rise"], disable["cell_fall"],
           enable["cell_fall"]]
    assert f"    (EN => Z) = ({', '.join(f'{rows[i][j]:.4f}' for rows in six)});" in text
    assert f"    (A => Z) = ({known_tables(0.0123)['cell_rise'][i][j]:.4f}, {known_tables(0.0123)['cell_fall'][i][j]:.4f});" in text
    assert "0-z, z-1, 1-z and z-0" in text


def test_verilog_without_three_state_keeps_its_header(tmp_path, typical):
    inverter = CellInfo("tc_inv", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], {"Y": Function("!A")}, 0.96, 5.04)
    result = Figures("tc_inv", typical.name, leakage={"!A": 1.0, "A": 2.0}, capacitance={"A": (0.003, 0.003)})
    result.tables[("Y", "A")] = known_tables(0.01)
    result.senses[("Y", "A")] = "negative_unate"
    path = tmp_path / "typ.lib"
    write_whole(path, library_text(typical, [inverter], {"tc_inv": result}))
    text = verilog_text(path, [inverter])
    assert "bufif0" not in text and "z-1" not in text and "three_state" not in path.read_text()
    assert text.splitlines()[3] == "`timescale 1ns/1ps"


def test_verilog_needs_three_state_in_liberty(tinv_views):
    path = tinv_views.path
    path.write_text(tinv_views.text.replace('      three_state : "!EN";\n', ""))
    assert path.read_text() != tinv_views.text
    with pytest.raises(CharacteriseError, match="tc_tristate/Z three_state does not match the recipe"):
        verilog_text(path, [tinv_views.cell])


def test_verilog_needs_both_three_state_arcs(tinv_views):
    path = tinv_views.path
    text = tinv_views.text
    start = text.index("      timing () {\n        related_pin : \"EN\";\n        timing_sense : negative_unate;")
    end = text.index("      internal_power () {\n        related_pin : \"EN\";")
    path.write_text(text[:start] + text[end:])
    with pytest.raises(CharacteriseError, match="EN -> Z has timing types three_state_enable, which make no specify path"):
        verilog_text(path, [tinv_views.cell])


# the deck of the real cell

def test_tinv_deck(tmp_path, typical):
    out = tmp_path / "out"
    (out / "lef").mkdir(parents=True)
    (out / "extracted").mkdir()
    # the schematic stands in for the extracted netlist, with the same subckt, and an inverter's LEF for the size
    shutil.copy(ROOT / "cells" / "rh_tinv_rsr_1.spice", out / "extracted")
    (out / "lef" / "rh_tinv_rsr_1.lef").write_text((ROOT / "views" / "lef" / "rh_inv_rsr_1.lef").read_text()
                                                   .replace("rh_inv_rsr_1", "rh_tinv_rsr_1"))
    cell = cell_info("rh_tinv_rsr_1", ROOT / "cells", out / "lef", out / "extracted")
    assert cell.three_state["Z"].text == "!EN"
    job = build_job(cell, typical, pdk_root())
    lines = job.lines
    control = lines.index(".control")
    # 49 grid points for A and for each state of A under EN, 7 slews of disable each, and 2 floating states
    assert sum(line.startswith("tran ") for line in lines) == 3 * 49 + 2 * 7 + 2
    assert sum(line.startswith(".lib ") for line in lines) == 6
    assert lines.index(".option method=gear") < control
    assert "s_hold_Z pre_Z Z hold_Z 0 sw_hold" in lines[:control]
    assert len(job.releases) == 14 and len(job.drives) == 4


def test_inverter_deck_has_no_hold_switch(typical):
    cell = CellInfo("tc_inv", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], {"Y": Function("!A")}, 0.96, 5.04,
                    CASES / "tc_switch_inv.spice")
    lines = build_job(cell, typical, pdk_root()).lines
    assert not [line for line in lines if "hold" in line or "gear" in line]


# planted bugs

# Each planted bug maps to the tests that must fail on it. The bug that drives the output while
# its driver is on is stopped by the limit on the output's capacitance inside the fixture, so there
# every test on the fixture fails, and each must name that cause.
PLANTED = {"characterise_output_capacitance_driver_on.patch": (None, "with its driver off"),
           "characterise_enable_disable_swap.patch": ({
               *(f"test_switch_tinv_liberty_hand_enable[{kind}-{i}-{j}]" for kind in ENABLE_KINDS[:4] for i, j in HAND_POINTS),
               "test_switch_tinv_liberty_hand_disable[cell_rise]", "test_switch_tinv_liberty_hand_disable[cell_fall]",
               "test_switch_tinv_liberty_pin"}, None)}


@pytest.mark.parametrize("patch_name", sorted(PLANTED))
def test_planted_bug_fails_hand_values(tmp_path, patch_name):
    failed, passed, texts = run_planted(tmp_path, patch_name, Path(__file__).name,
                                        "switch_tinv_hand or switch_tinv_liberty")
    expected, cause = PLANTED[patch_name]
    if expected is None:
        assert "test_switch_tinv_hand_output_capacitance" in failed
        assert not passed
        assert [name for name in failed if cause not in texts[name]] == []
    else:
        assert failed == expected
        assert "test_switch_tinv_hand_input_capacitance" in passed
