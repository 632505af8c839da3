"""The characteriser's leakage, internal energy and pin capacitance against hand figures and our own decks."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from rhcells.characterise.__main__ import run_job
from rhcells.characterise.deck import build_job, window_length
from rhcells.characterise.run import spice_init
from rhcells.characterise.setup import (CAPACITANCE_POINT, LOADS_PF, SLEW_LOWER, SLEW_UPPER, SLEWS_NS, VERILOG_POINT,
                                        cell_info, read_corners)
from rhcells.schematic import Device, read_schematic

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("rh_inv_rsr_1", "rh_inv_stack_1")
EPS_OX = 3.9 * 8.854e-12
MODEL_CARDS = {"n": "sg13g2_lv_nmos_psp", "p": "sg13g2_lv_pmos_psp"}
SUBCIRCUITS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

# node voltages of each input state as a share of VDD; None floats and is solved for
STATES = {
    "rh_inv_rsr_1": {"!A": {"A": 0, "Y": 1, "mid": 1}, "A": {"A": 1, "Y": 0, "mid": 0}},
    "rh_inv_stack_1": {"!A": {"A": 0, "Y": 1, "pmid": 1, "nmid": None}, "A": {"A": 1, "Y": 0, "nmid": 0, "pmid": None}},
}

# nets that swing against A, so that the overlap to them is charged twice
AGAINST_A = {"rh_inv_rsr_1": {"Y", "mid"}, "rh_inv_stack_1": {"Y"}}

# our decks take a 1 ps step, finer than the characteriser's
STEP = 1e-12
AC_HZ = 1e6
PATH_STEPS = 48

LEAKAGE_BAND = 0.01
CHARGE_BAND = 0.03
ENERGY_BAND = 0.03


NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?=$|[\s'*/+)-])", re.I)


class ModelError(ValueError):
    pass


def model_parameter(text, card, name):
    """Leading number of a parameter in one .model card. The corner factor after it is 1 at tt and is dropped."""
    match = re.search(rf"^\.model\s+{re.escape(card)}\s(.*?)(?=^\.model\s|\Z)", text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"no .model {card}")
    found = re.search(rf"(?<![\w.]){re.escape(name)}\s*=\s*'?\s*(\S*)", match[1], re.I)
    if not found:
        raise ModelError(f"no {name} in .model {card}")
    number = NUMBER.match(found[1])
    if not number:
        raise ModelError(f"{name} in .model {card} is '{found[1]}', not a number")
    return float(number[1])


# ngspice runs

VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s|$)", re.I)


def simulate(folder, lines, wanted, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init(pdk_root))
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(pdk_root), "SPICE_USERINIT_DIR": str(folder)}
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}; see {folder / 'ngspice.out'}"
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    missing = [name for name in wanted if name not in values]
    assert not missing, f"ngspice gave no {', '.join(missing)}; see {folder / 'ngspice.out'}"
    return values


def header(title, corner, pdk_root):
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    return [f"* {title}", f".lib {models}/cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}"]


def device_line(device, nodes):
    return (f"{device.name} {' '.join(nodes)} {SUBCIRCUITS[device.kind]}"
            f" w={device.width / 1000:g}u l={device.length / 1000:g}u")


def terminals(device):
    return dict(zip("dgsb", (device.drain, device.gate, device.source, device.bulk)))


def leakage_power(devices, bias, vdd, corner, pdk_root, folder):
    """Power in W of every source of single devices at one bias; a floating node sits where no current leaves it."""
    lines = header("single devices at one bias", corner, pdk_root)
    sources, floating = [], None
    for device in devices:
        nodes = []
        for terminal, net in terminals(device).items():
            if bias[net] is None:
                floating = net
                nodes.append("loose")
                continue
            name = f"v_{terminal}_{device.name}"
            lines.append(f"{name} {terminal}_{device.name} 0 {bias[net] * vdd:g}")
            sources.append((name, bias[net] * vdd))
            nodes.append(f"{terminal}_{device.name}")
        lines.append(device_line(device, nodes))
    power = " + ".join(f"{volts:g} * i({name})" for name, volts in sources if volts) or "0"
    if floating is None:
        lines += [".control", "op", f"let total_power = -({power})", "print total_power", ".endc", ".end"]
        return simulate(folder, lines, ["total_power"], pdk_root)["total_power"]
    lines += ["v_float loose 0 0", ".control", f"dc v_float 0 {vdd:g} {vdd / 2400:g}", f"let total_power = -({power})",
              "meas dc float_volts when i(v_float)=0", "meas dc float_power find total_power when i(v_float)=0",
              ".endc", ".end"]
    return simulate(folder, lines, ["float_power", "float_volts"], pdk_root)["float_power"]


def gate_charge(devices, start, end, corner, pdk_root, folder):
    """Charge into the gates on A along a straight path between two biases, from the small-signal capacitance."""
    nets = sorted({net for device in devices for net in terminals(device).values()})
    lines = header("gate charge from small-signal capacitance", corner, pdk_root)
    for net in nets:
        delta = end[net] - start[net]
        lines.append(f"v_{net} {net} 0 dc {start[net]:.6g} ac {abs(delta):.6g}{' 180' if delta < 0 else ''}")
    lines += [device_line(device, terminals(device).values()) for device in devices]

    # Each source's AC amplitude is its swing along the path, so the gate current at a point is jw dQ/ds there.
    lines.append(".control")
    for step in range(PATH_STEPS + 1):
        share = step / PATH_STEPS
        for net in nets:
            if end[net] != start[net]:
                lines.append(f"alter v_{net} dc={start[net] + share * (end[net] - start[net]):.6g}")
        lines += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let slope_{step} = -imag(i(v_A)) / (2 * pi * {AC_HZ:g})",
                  f"print slope_{step}"]
    lines += [".endc", ".end"]
    wanted = [f"slope_{step}" for step in range(PATH_STEPS + 1)]
    values = simulate(folder, lines, wanted, pdk_root)
    slopes = [values[name] for name in wanted]

    # Simpson over the path
    inner = 4 * sum(slopes[1:-1:2]) + 2 * sum(slopes[2:-1:2])
    return (slopes[0] + inner + slopes[-1]) / (3 * PATH_STEPS)


def cell_transient(cell, devices, point, corner, pdk_root, folder):
    """Our own run of the cell at one grid point: A rises, then falls, in windows as long as the characteriser's."""
    vdd = corner.vdd
    slew, load = SLEWS_NS[point[0]], LOADS_PF[point[1]]
    ramp = slew / (SLEW_UPPER - SLEW_LOWER) * 1e-9
    window = window_length(slew, load) * 1e-9
    rise_at = 0.1e-9
    fall_at = rise_at + window
    stop = fall_at + window
    nets = sorted({net for device in devices for net in terminals(device).values()} - {"VDD", "VSS"})
    lines = header(f"{cell} at point {point}", corner, pdk_root)
    lines += [f"v_VDD VDD 0 {vdd:g}", "v_VSS VSS 0 0",
              f"v_A A 0 pwl(0 0 {rise_at:.6g} 0 {rise_at + ramp:.6g} {vdd:g}"
              f" {fall_at:.6g} {vdd:g} {fall_at + ramp:.6g} 0)",
              f"c_Y Y 0 {load:g}p"]
    lines += [device_line(device, terminals(device).values()) for device in devices]
    lines += [".control", f"tran {STEP:g} {stop + 10e-12:.6g} 0 {STEP:g}",
              f"meas tran a_rises integ i(v_VDD) from={rise_at:.6g} to={fall_at:.6g}",
              f"meas tran a_falls integ i(v_VDD) from={fall_at:.6g} to={stop:.6g}"]
    wanted = ["a_rises", "a_falls"]
    for net in nets:
        for label, at in (("before", rise_at), ("risen", fall_at), ("fallen", stop)):
            lines.append(f"meas tran {label}_{net} find v({net}) at={at:.6g}")
            wanted.append(f"{label}_{net}".lower())
    lines += [".endc", ".end"]
    values = simulate(folder, lines, wanted, pdk_root)

    def bias(label):
        return {"VDD": vdd, "VSS": 0.0, **{net: values[f"{label}_{net}".lower()] for net in nets}}

    # supply energy in J, as drawn from VDD
    return {"a_rises": -vdd * values["a_rises"], "a_falls": -vdd * values["a_falls"],
            "window": window, "load": load * 1e-12, "before": bias("before"), "risen": bias("risen"),
            "fallen": bias("fallen")}


# fixtures

@pytest.fixture(scope="module")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


@pytest.fixture(scope="module")
def corner():
    return next(corner for corner in read_corners(ROOT / "signoff/central.limits.toml") if corner.process == "tt")


@pytest.fixture(scope="module")
def devices():
    return {name: read_schematic(ROOT / "cells" / f"{name}.spice", name).devices for name in CELLS}


@pytest.fixture(scope="module")
def figures(tmp_path_factory, corner, pdk_root):
    # The hand-written schematic has the extracted netlist's subckt without parasitics, so it stands in for it.
    result = {}
    for name in CELLS:
        cell = cell_info(name, ROOT / "cells", ROOT / "views/lef", ROOT / "cells")
        result[name] = run_job(build_job(cell, corner, pdk_root), tmp_path_factory.mktemp(name), pdk_root)
    return result


@pytest.fixture(scope="module")
def kit_models(pdk_root):
    path = pdk_root / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
    if not path.exists():
        pytest.fail(f"{path}: no model file")
    return path.read_text()


@pytest.fixture(scope="module")
def leakage(tmp_path_factory, devices, corner, pdk_root):
    """Our own leakage in W of each cell and state."""
    result = {}
    for name in CELLS:
        for when, bias in STATES[name].items():
            folder = tmp_path_factory.mktemp(f"leak_{name}")
            result[(name, when)] = leakage_power(devices[name], {"VDD": 1, "VSS": 0, **bias}, corner.vdd, corner,
                                                 pdk_root, folder)
    return result


@pytest.fixture(scope="module")
def transients(tmp_path_factory, devices, corner, pdk_root):
    result = {}
    for name in CELLS:
        for point in (CAPACITANCE_POINT, VERILOG_POINT):
            folder = tmp_path_factory.mktemp(f"tran_{name}")
            result[(name, point)] = cell_transient(name, devices[name], point, corner, pdk_root, folder)
    return result


@pytest.fixture(scope="module")
def one_nmos(tmp_path_factory, corner, pdk_root):
    device = Device("XMN", "n", "d", "g", "s", "b", 740, 130)
    return leakage_power([device], {"d": 1, "g": 0, "s": 0, "b": 0}, corner.vdd, corner, pdk_root,
                         tmp_path_factory.mktemp("one_nmos"))


# model parameters

def test_kit_oxide_thickness(kit_models):
    assert model_parameter(kit_models, MODEL_CARDS["n"], "toxo") == pytest.approx(2.2404e-9, abs=0)
    assert model_parameter(kit_models, MODEL_CARDS["p"], "toxo") == pytest.approx(1.9704e-9, abs=0)
    assert model_parameter(kit_models, MODEL_CARDS["n"], "lov") == pytest.approx(2.9423e-8, abs=0)


CARD = """\
.model first_psp psp103va type = +1
+ toxo = '2.1e-09*first_toxo' toxovo = 2.3e-09 lov = '2.9e-08 -((1-pre_layout)*9e-09 )'
.model second_psp psp103va type = -1
+ toxovo = 1.5e-09 toxo = garbled
"""


def test_model_parameter_on_a_small_card():
    assert model_parameter(CARD, "first_psp", "toxo") == pytest.approx(2.1e-9, abs=0)
    assert model_parameter(CARD, "first_psp", "toxovo") == pytest.approx(2.3e-9, abs=0)
    assert model_parameter(CARD, "first_psp", "lov") == pytest.approx(2.9e-8, abs=0)
    assert model_parameter(CARD, "second_psp", "toxovo") == pytest.approx(1.5e-9, abs=0)


@pytest.mark.parametrize("card, name, message", [
    ("second_psp", "lov", "no lov in .model second_psp"),
    ("second_psp", "toxo", "is 'garbled', not a number"),
    ("third_psp", "toxo", "no .model third_psp"),
])
def test_model_parameter_fails_clearly(card, name, message):
    with pytest.raises(ModelError, match=re.escape(message)):
        model_parameter(CARD, card, name)


def test_model_parameter_without_oxide():
    with pytest.raises(ModelError, match="no toxo"):
        model_parameter(".model sg13g2_lv_nmos_psp psp103va type = +1\n+ epsroxo = 3.9\n", "sg13g2_lv_nmos_psp", "toxo")


# pin capacitance

def oxide_capacitance(name, devices, kit_models):
    """Gate area times Cox on pin A, plus a second overlap to every net that swings against A, in F."""
    total = 0.0
    for device in devices:
        if device.gate != "A":
            continue
        card = MODEL_CARDS[device.kind]
        width, length = device.width * 1e-9, device.length * 1e-9
        total += EPS_OX / model_parameter(kit_models, card, "toxo") * width * length
        # The schematic leaves pre_layout at 1, where lov is the leading number of its expression.
        overlap_length = model_parameter(kit_models, card, "lov")
        overlap = EPS_OX / model_parameter(kit_models, card, "toxovo") * width * overlap_length
        total += overlap * sum(net in AGAINST_A[name] for net in (device.drain, device.source))
    return total


@pytest.mark.parametrize("name", CELLS)
def test_capacitance_against_oxide(name, figures, devices, kit_models):
    # Measured over hand (rise, fall): RSR 0.81 and 0.80 of 10.6 fF, stacked 0.72 and 0.70 of
    # 8.9 fF. The hand figure leaves out the threshold (the channel only fills above it),
    # PSP's poly depletion and quantum correction (both thin Cox) and the fringe, which adds.
    hand = oxide_capacitance(name, devices[name], kit_models) * 1e12
    for measured in figures[name].capacitance["A"]:
        assert 0.6 < measured / hand < 0.95, f"{name}: {measured * 1e3:.3f} fF against {hand * 1e3:.3f} fF by hand"


@pytest.mark.parametrize("name", CELLS)
def test_capacitance_against_small_signal(name, figures, devices, transients, corner, pdk_root, tmp_path):
    # The floating nmid and pmid of the stacked cell end where the edge coupled them (pmid
    # near 1.43 V after A rises, nmid near -0.24 V after it falls), and that moves about 3 %
    # of the charge, so the biases at the window ends come from our own transient.
    run = transients[(name, CAPACITANCE_POINT)]
    rise = gate_charge(devices[name], run["before"], run["risen"], corner, pdk_root, tmp_path / "rise") / corner.vdd
    fall = -gate_charge(devices[name], run["risen"], run["fallen"], corner, pdk_root, tmp_path / "fall") / corner.vdd

    measured_rise, measured_fall = figures[name].capacitance["A"]
    assert measured_rise * 1e-12 == pytest.approx(rise, rel=CHARGE_BAND, abs=0)
    assert measured_fall * 1e-12 == pytest.approx(fall, rel=CHARGE_BAND, abs=0)


# leakage

@pytest.mark.parametrize("name", CELLS)
def test_leakage_against_single_devices(name, figures, leakage):
    reported = figures[name].leakage
    assert set(reported) == set(STATES[name])
    for when in STATES[name]:
        assert reported[when] * 1e-12 == pytest.approx(leakage[(name, when)], rel=LEAKAGE_BAND, abs=0), when

    # a swapped state must fall outside the band: RSR 64 against 107 pW, stacked 47 against 64 pW
    low, high = sorted(reported.values())
    assert high > low * (1 + 3 * LEAKAGE_BAND)


def off_network_share(name, figures, devices, corner, pdk_root, folder):
    """Leakage in W of a cell with A low, less the power of its on PMOS (their gate tunnelling)."""
    bias = {"VDD": 1, "VSS": 0, **STATES[name]["!A"]}
    on = [device for device in devices[name] if device.kind == "p" and bias[device.gate] == 0]
    return figures[name].leakage["!A"] * 1e-12 - leakage_power(on, bias, corner.vdd, corner, pdk_root, folder)


def test_stack_effect(figures, devices, one_nmos, corner, pdk_root, tmp_path):
    # One 0.74/0.13 NMOS off with its drain at VDD leaks 19.5 pW. The RSR cell's off network
    # leaks 21.4 pW, that device plus 1.9 pW of junction leakage in MN2, whose ends both sit
    # at VDD. The stacked cell's leaks 4.8 pW, because nmid settles at 49 mV and holds MN2
    # further off.
    rsr = off_network_share("rh_inv_rsr_1", figures, devices, corner, pdk_root, tmp_path / "rsr")
    stack = off_network_share("rh_inv_stack_1", figures, devices, corner, pdk_root, tmp_path / "stack")
    assert 0.9 < rsr / one_nmos < 1.2
    assert stack < 0.5 * one_nmos


@pytest.mark.xfail(strict=True, reason="each cell's total with A low includes 42 pW of gate tunnelling in its two on"
                                       " PMOS, which is more than the single NMOS's 19.5 pW; test_stack_effect"
                                       " compares the off networks instead")
def test_total_leakage_against_one_device(figures, one_nmos):
    stack = figures["rh_inv_stack_1"].leakage["!A"] * 1e-12
    rsr = figures["rh_inv_rsr_1"].leakage["!A"] * 1e-12
    assert stack < one_nmos
    assert rsr == pytest.approx(one_nmos, rel=0.2, abs=0)


# internal energy

def own_energy(name, kind, transients, leakage, corner):
    """Internal energy in J at the Verilog point: supply energy less leakage and, for a rising Y, C_load VDD^2."""
    run = transients[(name, VERILOG_POINT)]
    if kind == "fall_power":
        return run["a_rises"] - leakage[(name, "A")] * run["window"]
    return run["a_falls"] - leakage[(name, "!A")] * run["window"] - run["load"] * corner.vdd ** 2


@pytest.mark.parametrize("name, kind", [
    ("rh_inv_rsr_1", "rise_power"),
    ("rh_inv_rsr_1", "fall_power"),
    ("rh_inv_stack_1", "rise_power"),
    ("rh_inv_stack_1", "fall_power"),
])
def test_internal_energy(name, kind, figures, transients, leakage, corner):
    # While A rises, the PMOS gate capacitance to VDD (the overlap and the emptying channel)
    # hands charge back to the supply, so fall_power is negative for both cells.
    i, j = VERILOG_POINT
    measured = figures[name].tables[("Y", "A")][kind][i][j] * 1e-12
    assert measured == pytest.approx(own_energy(name, kind, transients, leakage, corner), rel=ENERGY_BAND, abs=0)


@pytest.mark.parametrize("name", CELLS)
def test_rise_and_fall_energy_differ(name, figures):
    # RSR 11.0 against -1.0 fJ, stacked 6.9 against -2.5 fJ
    i, j = VERILOG_POINT
    tables = figures[name].tables[("Y", "A")]
    rise, fall = tables["rise_power"][i][j], tables["fall_power"][i][j]
    assert rise - fall > 2 * ENERGY_BAND * max(abs(rise), abs(fall))
    assert rise > 0 > fall
