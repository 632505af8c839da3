"""Characteriser tests on an ideal-switch inverter and on hand-made values."""

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import Future
from pathlib import Path
from types import SimpleNamespace

import pytest
from conftest import InlinePool

import rhcells.characterise.__main__ as command
from rhcells.characterise import CharacteriseError, write_whole
from rhcells.characterise import verilog as verilog_module
from rhcells.characterise.deck import SETTLED_SHARE, build_job, expected_keys, window_length
from rhcells.characterise.liberty import library_name, library_text
from rhcells.characterise.logic import Function
from rhcells.characterise.run import Figures, figures, parse_output
from rhcells.characterise.setup import (LOADS_PF, SLEW_LOWER, SLEW_UPPER, SLEWS_NS, CellInfo, cell_info,
                                        netlist_ports, read_corners)
from rhcells.characterise.verilog import verilog_text
from rhcells.libertyfile import Group, LibertyError, interpolate, read_library, table_values

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
LIMITS = ROOT / "signoff" / "central.limits.toml"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# tc_switch_inv
PULL_DOWN_OHMS = 1e3
PULL_UP_OHMS = 4e3
INPUT_PF = 3e-3
INTERNAL_PF = 2e-3
OFF_OHMS = 1e12

# Off-diagonal points, so that a transposed table fails too. There the switch inverter meets its hand
# values within 0.7 % for delays and slews and 1 % for energy. At the smallest loads its time
# constants are shorter than the 20 ps step, and it is off by up to 8 %.
HAND_POINTS = [(3, 5), (4, 6)]
HAND_KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power"]
TOLERANCE = {"cell_rise": 0.02, "cell_fall": 0.02, "rise_transition": 0.02, "fall_transition": 0.02,
             "rise_power": 0.03}

CENTRAL_CELLS = ["rh_buf_1", "rh_inv_rsr_1", "rh_inv_stack_1", "rh_tinv_rsr_1", "rh_fill_1", "rh_fill_2", "rh_fill_4", "rh_fill_8"]
# transients in one deck: the 7 x 7 grid for each arc table; the tinv has its data arc, an enable arc
# for each level of A, a disable per slew for each level of A (the load plays no part), and Z's
# capacitance with the driver off, rising and falling
TRANSIENTS = {"rh_buf_1": 49, "rh_inv_rsr_1": 49, "rh_inv_stack_1": 49, "rh_tinv_rsr_1": 49 + 2 * 49 + 2 * 7 + 2}


def pdk_root():
    return os.environ["PDK_ROOT"]


def hand_value(kind, load_pf, vdd):
    """The switch inverter's figure in Liberty units (ns, pJ) from its resistors and capacitors."""
    farads = (load_pf + INTERNAL_PF) * 1e-12
    values = {"cell_rise": math.log(2) * PULL_UP_OHMS * farads * 1e9,
              "cell_fall": math.log(2) * PULL_DOWN_OHMS * farads * 1e9,
              "rise_transition": math.log(4) * PULL_UP_OHMS * farads * 1e9,
              "fall_transition": math.log(4) * PULL_DOWN_OHMS * farads * 1e9,
              "rise_power": INTERNAL_PF * 1e-12 * vdd ** 2 * 1e12}
    return values[kind]


def stage(folder, names):
    """Lays out switch fixtures as the build and extract leave a cell: recipe, LEF, netlist and status."""
    cells, out = folder / "cells", folder / "out"
    for path in (cells, out / "lef", out / "extracted", out / "gds"):
        path.mkdir(parents=True, exist_ok=True)
    for name in names:
        netlist = CASES / f"{name}.spice"
        # The schematic reader takes MOS lines only, so the switch netlist goes to extracted/ and the
        # schematic is a stand-in that holds its ports.
        ports = " ".join(netlist_ports(netlist, name))
        (cells / f"{name}.spice").write_text(f"* {name}: the ports of the switch netlist, in place of a schematic\n"
                                             f".subckt {name} {ports}\n.ends {name}\n")
        shutil.copy(CASES / f"{name}.toml", cells)
        shutil.copy(CASES / f"{name}.lef", out / "lef")
        shutil.copy(netlist, out / "extracted")
        (out / "gds" / f"{name}.status").write_text(f'cell = "{name}"\nstatus = "FEASIBLE"\nsites = 4\nbuilds = 3\n'
                                                    'searched = "recipe width"\nsolves = 4\nplacements = 1\n'
                                                    'least_width_proved = true\n')
    listed = ", ".join(f'"{name}"' for name in names)
    (folder / "configuration.toml").write_text(f"[library]\ncells = [{listed}]\n")
    return cells, out


def characterise_fixture(folder, name, corner):
    cells, out = stage(folder, [name])
    cell = cell_info(name, cells, out / "lef", out / "extracted")
    job = build_job(cell, corner, pdk_root())
    return job, command.run_job(job, folder / "job", pdk_root())


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in read_corners(LIMITS) if corner.process == "tt")


@pytest.fixture(scope="module")
def switch_inverter(tmp_path_factory, typical):
    folder = tmp_path_factory.mktemp("switch_inverter")
    job, result = characterise_fixture(folder, "tc_switch_inv", typical)
    return SimpleNamespace(job=job, figures=result, deck=folder / "job" / "deck.sp",
                           output=(folder / "job" / "ngspice.out").read_text())


# switch inverter against hand values

def test_switch_netlist_is_no_schematic():
    with pytest.raises(CharacteriseError, match=r"tc_switch_inv\.spice:\d+: cannot read the line"):
        cell_info("tc_switch_inv", CASES, CASES, CASES)


@pytest.mark.parametrize("kind, i, j", [(kind, i, j) for kind in HAND_KINDS for i, j in HAND_POINTS],
                         ids=[f"{kind}-{i}-{j}" for kind in HAND_KINDS for i, j in HAND_POINTS])
def test_switch_inverter_hand_value(switch_inverter, typical, kind, i, j):
    value = switch_inverter.figures.tables[("Y", "A")][kind][i][j]
    assert value == pytest.approx(hand_value(kind, LOADS_PF[j], typical.vdd), rel=TOLERANCE[kind])


def test_switch_inverter_hand_fall_power(switch_inverter, typical):
    # the pull-up is off while Y falls, so VDD delivers nothing but leakage
    rows = switch_inverter.figures.tables[("Y", "A")]["fall_power"]
    limit = 0.01 * hand_value("rise_power", 0, typical.vdd)
    assert max(abs(value) for row in rows for value in row) < limit


def test_switch_inverter_hand_capacitance(switch_inverter):
    rise, fall = switch_inverter.figures.capacitance["A"]
    assert rise == pytest.approx(INPUT_PF, rel=0.01)
    assert fall == pytest.approx(INPUT_PF, rel=0.01)


def test_switch_inverter_hand_leakage(switch_inverter, typical):
    # one switch is off in each state, and A draws nothing at DC
    picowatts = typical.vdd ** 2 / (OFF_OHMS + PULL_DOWN_OHMS) * 1e12
    assert switch_inverter.figures.leakage == {"!A": pytest.approx(picowatts, rel=0.01),
                                               "A": pytest.approx(picowatts, rel=0.01)}


def test_switch_inverter_hand_sense(switch_inverter):
    assert switch_inverter.figures.senses == {("Y", "A"): "negative_unate"}


# planted bugs

PLANTED = {"characterise_rise_fall_swap.patch": {"cell_rise", "cell_fall"},
           "characterise_slew_10_90.patch": {"rise_transition", "fall_transition"},
           "characterise_delay_in_ps.patch": {"cell_rise", "cell_fall"}}


def run_planted(tmp_path, patch_name, test_file, keyword):
    """Runs the named tests on a patched copy of the package; returns the failed and passed names and the messages."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rhcells", copy / "rhcells", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(CASES, copy / "tests" / "cases")
    for name in {"conftest.py", "test_characterise.py", test_file}:
        shutil.copy(ROOT / "tests" / name, copy / "tests")
    (copy / "signoff").mkdir()
    shutil.copy(LIMITS, copy / "signoff")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch_name)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    report = tmp_path / "report.xml"
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-k", keyword,
                          f"--basetemp={tmp_path / 'base'}", f"--junitxml={report}", str(copy / "tests" / test_file)],
                         cwd=copy, env={**os.environ, "PYTHONPATH": str(copy)}, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr

    failed, passed, texts = set(), set(), {}
    for case in ElementTree.parse(report).iter("testcase"):
        problems = [*case.iter("failure"), *case.iter("error")]
        (failed if problems else passed).add(case.get("name"))
        texts[case.get("name")] = " ".join(problem.get("message", "") + (problem.text or "") for problem in problems)
    return failed, passed, texts


@pytest.mark.parametrize("patch_name", sorted(PLANTED))
def test_planted_bug_fails_hand_values(tmp_path, patch_name):
    failed, passed, _ = run_planted(tmp_path, patch_name, Path(__file__).name, "switch_inverter_hand")
    assert failed == {f"test_switch_inverter_hand_value[{kind}-{i}-{j}]"
                      for kind in PLANTED[patch_name] for i, j in HAND_POINTS}
    assert "test_switch_inverter_hand_capacitance" in passed


# failures that name their cause

def test_missing_extracted_netlist_is_named(tmp_path):
    cells, out = stage(tmp_path, ["tc_switch_inv"])
    (out / "extracted" / "tc_switch_inv.spice").unlink()
    missing = re.escape(str(out / "extracted" / "tc_switch_inv.spice"))
    with pytest.raises(CharacteriseError, match=f"{missing}: no extracted netlist for tc_switch_inv"):
        cell_info("tc_switch_inv", cells, out / "lef", out / "extracted")


def test_ngspice_result_reads_back(switch_inverter):
    values = parse_output(switch_inverter.output, switch_inverter.deck)
    again = figures(switch_inverter.job, values, switch_inverter.deck)
    assert again.tables == switch_inverter.figures.tables


def test_missing_value_is_named(switch_inverter):
    text, count = re.subn(r"^d_0_3_3_r_y\s*=.*\n", "", switch_inverter.output, flags=re.M)
    assert count == 1
    values = parse_output(text, switch_inverter.deck)
    with pytest.raises(CharacteriseError, match=rf"{re.escape(str(switch_inverter.deck))}: no value for d_0_3_3_r_Y$"):
        figures(switch_inverter.job, values, switch_inverter.deck)


@pytest.mark.parametrize("garbled", ["1.2.3e-11", "nan", "-inf", "2,5e-11", ""])
def test_unparsable_value_is_named(switch_inverter, garbled):
    text, count = re.subn(r"^(s_0_3_3_f_y\s*=\s*)\S+", rf"\g<1>{garbled}", switch_inverter.output, flags=re.M)
    assert count == 1
    values = parse_output(text, switch_inverter.deck)
    with pytest.raises(CharacteriseError, match=r"no value for s_0_3_3_f_Y$"):
        figures(switch_inverter.job, values, switch_inverter.deck)


@pytest.mark.parametrize("line", ["Error: no such vector v(y)", "doAnalyses: TRAN:  Timestep too small"])
def test_error_line_stops_the_job(switch_inverter, line):
    text = switch_inverter.output.replace("\n", f"\n{line}\n", 1)
    deck = re.escape(str(switch_inverter.deck))
    with pytest.raises(CharacteriseError, match=f"{deck}: ngspice says '{re.escape(line)}'"):
        parse_output(text, switch_inverter.deck)


def test_failed_measure_names_the_deck(tmp_path, typical):
    deck = re.escape(str(tmp_path / "job" / "deck.sp"))
    with pytest.raises(CharacteriseError, match=f"{deck}: ngspice says 'meas tran d_0_0_0_r_y .* failed!'"):
        characterise_fixture(tmp_path, "tc_switch_stuck", typical)


def worst_settle_share(pull_up_ohms):
    """The largest share of VDD that Y still lacks at the end of a rising window, from its RC alone."""
    worst = 0.0
    for slew in SLEWS_NS:
        for load in LOADS_PF:
            # the pull-up closes when the falling ramp is half way down
            closed_ns = window_length(slew, load) - slew / (SLEW_UPPER - SLEW_LOWER) / 2
            worst = max(worst, math.exp(-closed_ns * 1e-9 / (pull_up_ohms * (load + INTERNAL_PF) * 1e-12)))
    return worst


def test_settle_fixtures_straddle_the_limit():
    assert 0.85 * SETTLED_SHARE < worst_settle_share(17.2e3) < SETTLED_SHARE
    assert SETTLED_SHARE < worst_settle_share(18e3) < 1.15 * SETTLED_SHARE


def test_output_just_inside_settle_limit_passes(tmp_path, typical):
    _, result = characterise_fixture(tmp_path, "tc_switch_settles", typical)
    cell_rise = result.tables[("Y", "A")]["cell_rise"][0][-1]
    assert cell_rise == pytest.approx(math.log(2) * 17.2e3 * (LOADS_PF[-1] + INTERNAL_PF) * 1e-3, rel=0.02)


def test_output_just_outside_settle_limit_fails(tmp_path, typical):
    deck = re.escape(str(tmp_path / "job" / "deck.sp"))
    with pytest.raises(CharacteriseError, match=rf"{deck}: Y ends at 1\.18\d* V, not settled at 1\.2 V after A fell"):
        characterise_fixture(tmp_path, "tc_switch_unsettled", typical)


def test_command_line_failing_cell_leaves_no_views(tmp_path):
    cells, out = stage(tmp_path, ["tc_switch_inv", "tc_switch_stuck"])
    stale = [out / "lib" / "rh_sg13g2_typ_1p20V_25C.lib", out / "lib" / "rh_sg13g2_slow_1p08V_125C.lib",
             out / "verilog" / "rh_sg13g2.v"]
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")

    run = subprocess.run([sys.executable, "-m", "rhcells.characterise", "--cells-dir", str(cells), "--out", str(out),
                          "--limits", str(LIMITS), "--jobs", "4", "--configuration", "configuration.toml"],
                         cwd=tmp_path, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert sorted(path for path in (out / "lib").rglob("*")) == []
    assert sorted(path for path in (out / "verilog").rglob("*")) == []
    assert str(out / "characterise" / "typ_1p20V_25C" / "tc_switch_stuck" / "deck.sp") in run.stderr
    assert "error: no Liberty for typ_1p20V_25C" in run.stderr


def test_command_line_missing_netlist_leaves_no_views(tmp_path, capsys):
    cells, out = stage(tmp_path, ["tc_switch_inv"])
    (out / "extracted" / "tc_switch_inv.spice").unlink()
    stale = [out / "lib" / "rh_sg13g2_typ_1p20V_25C.lib", out / "verilog" / "rh_sg13g2.v"]
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")

    code = command.main(["--cells-dir", str(cells), "--out", str(out), "--limits", str(LIMITS), "--jobs", "1",
                         "--configuration", str(tmp_path / "configuration.toml")])
    assert code == 1
    assert "no extracted netlist for tc_switch_inv" in capsys.readouterr().err
    assert [path for path in stale if path.exists()] == []


def test_command_line_takes_the_configuration_cells_only(tmp_path, capsys, monkeypatch):
    cells, out = stage(tmp_path, ["tc_switch_inv", "tc_switch_tinv"])
    (tmp_path / "configuration.toml").write_text('[library]\ncells = ["tc_switch_tinv"]\n')
    taken = []
    monkeypatch.setattr(command, "characterise", lambda names, *rest: taken.append(names) or 0)

    code = command.main(["--cells-dir", str(cells), "--out", str(out), "--limits", str(LIMITS),
                         "--configuration", str(tmp_path / "configuration.toml")])
    assert code == 0
    assert taken == [["tc_switch_tinv"]]
    assert f"not in {tmp_path / 'configuration.toml'}, not characterised: tc_switch_inv" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ('[library]\ncells = ["tc_switch_inv", "tc_nokit_cell"]\n', "tc_nokit_cell: listed for characterisation but not in"),
    ('[library]\ncells = "tc_switch_inv"\n', "cells must be a list of names"),
    ("cells = [\n", "no \\[library\\] cells list"),
    (None, "no such configuration"),
])
def test_command_line_bad_configuration_fails(tmp_path, capsys, text, message):
    cells, out = stage(tmp_path, ["tc_switch_inv"])
    configuration = tmp_path / "configuration.toml"
    if text is None:
        configuration.unlink()
    else:
        configuration.write_text(text)

    code = command.main(["--cells-dir", str(cells), "--out", str(out), "--limits", str(LIMITS),
                         "--configuration", str(configuration)])
    assert code == 1
    assert re.search(message, capsys.readouterr().err)


# worst and mean over side states

def logic_cell(name, functions, inputs):
    outputs = list(functions)
    return CellInfo(name, [*inputs, *outputs, "VDD", "VSS"], list(inputs), outputs,
                    {output: Function(text) for output, text in functions.items()}, 0.96, 5.04,
                    CASES / "tc_switch_inv.spice")


def synthetic_values(job, delays=None, slews=None, energies=None, capacitances=None):
    """What ngspice would print for a job without leakage; each dict maps (setup, rising) to SI units."""
    delays, slews = delays or {}, slews or {}
    energies, capacitances = energies or {}, capacitances or {}
    vdd = job.corner.vdd
    values = {key.lower(): 0.0 for key in expected_keys(job) if key.startswith("leak_")}
    for window in job.windows:
        index = (window.setup, window.rising)
        load = LOADS_PF[window.point[1]] * 1e-12
        rising_outputs = 0
        for output, edge in job.setups[window.setup].edges:
            rises = (edge == "rise") == window.rising
            rising_outputs += rises
            values[f"d_{window.key}_{output}".lower()] = delays.get(index, 1e-10)
            values[f"s_{window.key}_{output}".lower()] = slews.get(index, 1e-10)
            values[f"v_{window.key}_{output}".lower()] = vdd if rises else 0.0
        values[f"e_{window.key}"] = -(energies.get(index, 0.0) + rising_outputs * load * vdd ** 2) / vdd
        charge = capacitances.get(index, 1e-15) * vdd
        values[f"q_{window.key}"] = -charge if window.rising else charge
    return values


def setup_number(job, related, **side):
    return next(number for number, setup in enumerate(job.setups)
                if setup.related == related and setup.side_state == side)


def every(table, value):
    return all(entry == pytest.approx(value, rel=1e-9) for row in table for entry in row)


@pytest.mark.parametrize("slower", ["B=0", "B=1"])
def test_delay_and_slew_take_the_slowest_side_state(typical, slower):
    job = build_job(logic_cell("tc_xor", {"Y": "A^B"}, ["A", "B"]), typical, pdk_root())
    low, high = setup_number(job, "A", B=0), setup_number(job, "A", B=1)
    slow, fast = (low, high) if slower == "B=0" else (high, low)
    # Y rises when A rises with B low and when A falls with B high
    delays = {(slow, True): 0.3e-9, (slow, False): 0.4e-9, (fast, True): 0.1e-9, (fast, False): 0.2e-9}
    # the slews take the other side state as the slower one
    slews = {(fast, True): 0.7e-9, (fast, False): 0.8e-9, (slow, True): 0.5e-9, (slow, False): 0.6e-9}
    result = figures(job, synthetic_values(job, delays, slews), "synthetic")
    tables = result.tables[("Y", "A")]
    assert every(tables["cell_rise"], 1e9 * max(delays[(low, True)], delays[(high, False)]))
    assert every(tables["cell_fall"], 1e9 * max(delays[(low, False)], delays[(high, True)]))
    assert every(tables["rise_transition"], 1e9 * max(slews[(low, True)], slews[(high, False)]))
    assert every(tables["fall_transition"], 1e9 * max(slews[(low, False)], slews[(high, True)]))


@pytest.mark.parametrize("larger", ["B=0", "B=1"])
def test_energy_and_capacitance_take_the_mean_of_side_states(typical, larger):
    job = build_job(logic_cell("tc_xor", {"Y": "A^B"}, ["A", "B"]), typical, pdk_root())
    low, high = setup_number(job, "A", B=0), setup_number(job, "A", B=1)
    big, small = (low, high) if larger == "B=0" else (high, low)
    energies = {(big, True): 6e-15, (big, False): 8e-15, (small, True): 2e-15, (small, False): 1e-15}
    capacitances = {(big, True): 4e-15, (big, False): 5e-15, (small, True): 2e-15, (small, False): 1e-15}
    result = figures(job, synthetic_values(job, energies=energies, capacitances=capacitances), "synthetic")
    tables = result.tables[("Y", "A")]
    assert every(tables["rise_power"], 1e12 * (energies[(low, True)] + energies[(high, False)]) / 2)
    assert every(tables["fall_power"], 1e12 * (energies[(low, False)] + energies[(high, True)]) / 2)
    assert result.capacitance["A"] == (pytest.approx(3e-3), pytest.approx(3e-3))


@pytest.mark.parametrize("functions, senses", [
    ({"Y": "A^B"}, {("Y", "A"): "non_unate", ("Y", "B"): "non_unate"}),
    ({"Y": "!A"}, {("Y", "A"): "negative_unate"}),
    ({"Y": "A&!B"}, {("Y", "A"): "positive_unate", ("Y", "B"): "negative_unate"}),
])
def test_timing_sense(typical, functions, senses):
    inputs = sorted({name for text in functions.values() for name in Function(text).inputs})
    job = build_job(logic_cell("tc_logic", functions, inputs), typical, pdk_root())
    assert figures(job, synthetic_values(job), "synthetic").senses == senses


def test_leakage_counts_held_inputs(typical):
    job = build_job(logic_cell("tc_inv", {"Y": "!A"}, ["A"]), typical, pdk_root())
    values = synthetic_values(job)
    values.update({"leak_0_vdd": 1e-12, "leak_0_0": 5e-12, "leak_1_vdd": 2e-12, "leak_1_0": 3e-12})
    leakage = figures(job, values, "synthetic").leakage
    # A held at 0 V delivers no power whatever its current
    assert leakage == {"!A": pytest.approx(typical.vdd * 1.0), "A": pytest.approx(typical.vdd * 5.0)}


@pytest.mark.parametrize("value, fails", [(0.0, True), (-1e-12, True), (1e-15, False)])
@pytest.mark.parametrize("kind", ["delays", "slews"])
def test_delay_and_slew_must_be_positive(typical, kind, value, fails):
    job = build_job(logic_cell("tc_inv", {"Y": "!A"}, ["A"]), typical, pdk_root())
    values = synthetic_values(job, **{kind: {(0, True): value}})
    if fails:
        with pytest.raises(CharacteriseError, match=r"synthetic: Y has delay .* at point \(0, 0\)"):
            figures(job, values, "synthetic")
    else:
        figures(job, values, "synthetic")


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("rising", [True, False])
def test_settle_share_limit(typical, rising, share, fails):
    job = build_job(logic_cell("tc_inv", {"Y": "!A"}, ["A"]), typical, pdk_root())
    values = synthetic_values(job)
    vdd = typical.vdd
    # Y falls while A rises
    key = f"v_0_6_6_{'r' if rising else 'f'}_y"
    values[key] = share * SETTLED_SHARE * vdd if rising else vdd * (1 - share * SETTLED_SHARE)
    if fails:
        with pytest.raises(CharacteriseError, match=r"not settled .* point \(6, 6\)"):
            figures(job, values, "synthetic")
    else:
        figures(job, values, "synthetic")


# logic functions

@pytest.mark.parametrize("text, reference", [
    ("!A&B", lambda a, b, c: (1 - a) & b),
    ("A&B|C", lambda a, b, c: (a & b) | c),
    ("A|B&C", lambda a, b, c: a | (b & c)),
    ("A^B&C", lambda a, b, c: a ^ (b & c)),
    ("A&B^C", lambda a, b, c: (a & b) ^ c),
    ("A|B^C", lambda a, b, c: a | (b ^ c)),
    ("A^B|C", lambda a, b, c: (a ^ b) | c),
    ("!(A|B)&C", lambda a, b, c: (1 - (a | b)) & c),
    ("A*B+C", lambda a, b, c: (a & b) | c),
    ("!!A", lambda a, b, c: a),
])
def test_function_precedence(text, reference):
    function = Function(text)
    for number in range(8):
        a, b, c = number & 1, (number >> 1) & 1, (number >> 2) & 1
        assert function.value({"A": a, "B": b, "C": c}) == reference(a, b, c), (text, a, b, c)


@pytest.mark.parametrize("text, state, value", [
    ("1", {}, 1), ("0", {}, 0), ("!0", {}, 1), ("A&1", {"A": 0}, 0), ("A&1", {"A": 1}, 1),
    ("A|1", {"A": 0}, 1), ("A^1", {"A": 1}, 0),
])
def test_function_constants(text, state, value):
    assert Function(text).value(state) == value


@pytest.mark.parametrize("text, verilog", [
    ("!A", "~A"), ("!(A)", "~A"), ("!(A&B)", "~(A & B)"), ("A&B|C", "(A & B) | C"), ("A|B&C", "A | (B & C)"),
    ("A^B", "A ^ B"), ("A*B+C", "(A & B) | C"), ("(A|B)&(C|D)", "(A | B) & (C | D)"), ("A&0", "A & 1'b0"),
    ("!1", "~1'b1"),
])
def test_function_verilog(text, verilog):
    assert Function(text).verilog() == verilog


def test_function_inputs_in_order():
    assert Function("B&A|!C&B&1").inputs == ["B", "A", "C"]


@pytest.mark.parametrize("text, message", [
    ("A &", "ends early"), ("(A", "missing '\\)'"), ("A $ B", "cannot read '\\$'"), ("", "empty function"),
    ("A)", "unexpected '\\)'"), ("&A", "unexpected '&'"), ("10", "unexpected '0'"),
])
def test_garbled_function_fails(text, message):
    with pytest.raises(CharacteriseError, match=message):
        Function(text)


def test_function_without_a_value_fails():
    with pytest.raises(CharacteriseError, match="no value for B"):
        Function("A&B").value({"A": 1})


# Liberty reader

@pytest.fixture(scope="module")
def kit_library():
    return read_library(Path(pdk_root()) / KIT_LIBERTY)


def test_kit_liberty_inverter(kit_library):
    inverter = kit_library.one("cell", "sg13g2_inv_1")
    assert float(inverter.attributes["area"]) == 5.4432
    pin = inverter.one("pin", "Y")
    assert Function(pin.attributes["function"]).verilog() == "~A"
    first, second, rows = table_values(pin.one("timing").one("cell_rise"))
    assert first == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert second == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert [len(row) for row in rows] == [7] * 7
    assert rows[0][0] == 0.0205647 and rows[3][2] == 0.276414 and rows[6][6] == 2.05537


def test_kit_liberty_interpolation(kit_library):
    table = kit_library.one("cell", "sg13g2_inv_1").one("pin", "Y").one("timing").one("cell_rise")
    assert interpolate(table, 0.3294, 0.039) == pytest.approx(0.276414, rel=1e-12)
    # half way between slews 0.174 and 0.3294 and loads 0.039 and 0.0648
    corners = (0.211237, 0.285953, 0.276414, 0.363301)
    assert interpolate(table, 0.2517, 0.0519) == pytest.approx(sum(corners) / 4, rel=1e-9)


def synthetic_table():
    """A table whose entry at (i, j) is 1 + i^2 + 10 j^2 + 5 i j, as the reader returns it."""
    rows = [", ".join(f"{1 + i * i + 10 * j * j + 5 * i * j:g}" for j in range(len(LOADS_PF)))
            for i in range(len(SLEWS_NS))]
    return Group("cell_rise", ["delay_7x7"], {"index_1": [", ".join(f"{value:g}" for value in SLEWS_NS)],
                                       "index_2": [", ".join(f"{value:g}" for value in LOADS_PF)], "values": rows})


@pytest.mark.parametrize("i, j", [(0, 0), (2, 5), (6, 6), (6, 0)])
def test_interpolation_at_grid_point(i, j):
    assert interpolate(synthetic_table(), SLEWS_NS[i], LOADS_PF[j]) == 1 + i * i + 10 * j * j + 5 * i * j


def test_interpolation_between_points():
    table = synthetic_table()
    slew = (SLEWS_NS[1] + SLEWS_NS[2]) / 2
    load = (LOADS_PF[2] + LOADS_PF[3]) / 2
    # corners 52 and 107 at slew point 1, 65 and 125 at slew point 2
    assert interpolate(table, slew, load) == pytest.approx(87.25)
    slew = 0.75 * SLEWS_NS[1] + 0.25 * SLEWS_NS[2]
    load = 0.25 * LOADS_PF[2] + 0.75 * LOADS_PF[3]
    assert interpolate(table, slew, load) == pytest.approx(97.4375)
    # past the last slew, on from 26 and 37
    assert interpolate(table, SLEWS_NS[6] + (SLEWS_NS[6] - SLEWS_NS[5]) / 2, LOADS_PF[0]) == pytest.approx(42.5)


def written_library(corner, cells, tables):
    figures_by_cell = {}
    for cell in cells:
        if not cell.has_logic:
            continue
        result = Figures(cell.name, corner.name, leakage={"!A": 1.5, "A": 2.5}, capacitance={"A": (0.003, 0.004)})
        for output in cell.outputs:
            for related in cell.inputs:
                result.tables[(output, related)] = tables
                result.senses[(output, related)] = "negative_unate"
        figures_by_cell[cell.name] = result
    return library_text(corner, cells, figures_by_cell)


def known_tables():
    """Every entry different, so that a wrong kind, row or column shows."""
    tables = {}
    for number, kind in enumerate(["cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power",
                                   "fall_power"]):
        tables[kind] = [[round(0.001 * (100 * number + 10 * i + j) + 0.0123, 6) for j in range(len(LOADS_PF))]
                        for i in range(len(SLEWS_NS))]
    return tables


def test_own_liberty_reads_back(tmp_path, typical):
    inverter = logic_cell("tc_switch_inv", {"Y": "!A"}, ["A"])
    fill = CellInfo("tc_fill", ["VDD", "VSS"], [], [], {}, 0.48, 5.04)
    tables = known_tables()
    path = tmp_path / f"{library_name(typical)}.lib"
    write_whole(path, written_library(typical, [inverter, fill], tables))

    library = read_library(path)
    assert library.args == [library_name(typical)]
    assert library.attributes["time_unit"] == "1ns"
    cell = library.one("cell", "tc_switch_inv")
    assert float(cell.attributes["area"]) == pytest.approx(0.96 * 5.04)
    timing = cell.one("pin", "Y").one("timing")
    assert timing.attributes["related_pin"] == "A"
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        first, second, rows = table_values(timing.one(kind))
        assert (first, second, rows) == (list(SLEWS_NS), list(LOADS_PF), tables[kind])
    power = cell.one("pin", "Y").one("internal_power")
    assert table_values(power.one("fall_power"))[2] == tables["fall_power"]
    assert cell.one("pin", "A").attributes["rise_capacitance"] == "0.003"
    assert library.one("cell", "tc_fill").attributes["is_filler_cell"] == "true"


def test_table_that_does_not_fit_its_indices_fails():
    table = synthetic_table()
    table.attributes["values"] = table.attributes["values"][:-1]
    with pytest.raises(LibertyError, match="values do not fit the indices"):
        table_values(table)


# Verilog

@pytest.mark.parametrize("point", [None, (2, 5)])
def test_verilog_delays_from_liberty(tmp_path, typical, monkeypatch, point):
    if point:
        monkeypatch.setattr(verilog_module, "VERILOG_POINT", point)
    i, j = point or verilog_module.VERILOG_POINT
    inverter = logic_cell("tc_switch_inv", {"Y": "!A"}, ["A"])
    tables = known_tables()
    path = tmp_path / "typ.lib"
    write_whole(path, written_library(typical, [inverter], tables))

    text = verilog_text(path, [inverter])
    assert "module tc_switch_inv (A, Y);" in text
    assert "assign Y = ~A;" in text
    assert f"(A => Y) = ({tables['cell_rise'][i][j]:.4f}, {tables['cell_fall'][i][j]:.4f});" in text


def test_verilog_pin_without_function_fails(tmp_path, typical):
    inverter = logic_cell("tc_switch_inv", {"Y": "!A"}, ["A"])
    text = written_library(typical, [inverter], known_tables())
    path = tmp_path / "typ.lib"
    path.write_text(text.replace('      function : "!A";\n', ""))
    assert path.read_text() != text
    with pytest.raises(CharacteriseError, match="tc_switch_inv/Y has no function"):
        verilog_text(path, [inverter])


# jobs and model loads

def test_central_set_jobs_and_model_loads(tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    (out / "lef").mkdir(parents=True)
    (out / "extracted").mkdir()
    # the schematic stands in for the extracted netlist, with the same subckt
    for name in CENTRAL_CELLS:
        shutil.copy(ROOT / "views" / "lef" / f"{name}.lef", out / "lef")
        shutil.copy(ROOT / "cells" / f"{name}.spice", out / "extracted")

    submitted = []

    class RecordingPool(InlinePool):
        def submit(self, function, job, folder, root):
            submitted.append((job, folder))
            future = Future()
            future.set_exception(CharacteriseError("not run in this test"))
            return future

    monkeypatch.setattr(command, "ProcessPoolExecutor", RecordingPool)
    assert command.characterise(CENTRAL_CELLS, ROOT / "cells", out, LIMITS, pdk_root(), 1) == 1
    capsys.readouterr()

    corners = read_corners(LIMITS)
    assert sorted((job.cell.name, job.corner.name) for job, _ in submitted) == sorted(
        (cell, corner.name) for cell in TRANSIENTS for corner in corners)
    assert len({folder for _, folder in submitted}) == 2 * len(TRANSIENTS)
    for job, _ in submitted:
        lines = job.lines
        control = lines.index(".control")
        for line in job.corner.model_lines(pdk_root()):
            assert lines.count(line) == 1, line
            assert lines.index(line) < control
            assert Path(line.split()[1]).exists(), line
        assert sum(line.startswith(".lib ") for line in lines) == 6
        assert sum("sg13g2_bondpad.lib" in line for line in lines) == 1
        assert not [line for line in lines[control:] if line.startswith((".lib", ".include"))]
        assert sum(line.startswith("tran ") for line in lines) == TRANSIENTS[job.cell.name]
        # one operating point for each input state
        assert sum(line == "op" for line in lines) == 2 ** len(job.cell.inputs)
