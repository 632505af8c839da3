"""D-to-Q measurement of the flip-flops, on hand-made values and on two short ngspice runs."""

import os
from pathlib import Path

import pytest

from rhcells.characterise import CharacteriseError
from rhcells.characterise.flipflop import (HOLD_NS, KIT, KIT_NETLIST, LOAD_PF, DataToOutput, FlipFlop, Least,
                                           deck_text, least_delay, measure, ramp_ns, setup_sweep, sized_netlist, sweep)
from rhcells.characterise.run import parse_output, run_deck
from rhcells.characterise.setup import read_corners

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "central.limits.toml"
OURS = FlipFlop("rh_dff_rsrld_1", ROOT / "cells" / "rh_dff_rsrld_1.spice")
VDD = 1.2
SETUPS = [0.10, 0.11, 0.12, 0.13, 0.14]


def printed(delays_ps, rising=True, missed=()):
    """ngspice's values for one edge of D, Q settled before and after every point."""
    edge = "r" if rising else "f"
    before, after = (0.0, VDD) if rising else (VDD, 0.0)
    values = {}
    for index, delay in enumerate(delays_ps):
        values[f"d_{edge}_{index}"] = delay * 1e-12
        values[f"b_{edge}_{index}"] = before
        values[f"c_{edge}_{index}"] = before if index in missed else after
        values[f"v_{edge}_{index}"] = after
    return values


def least(values, rising=True):
    return least_delay(values, SETUPS, rising, VDD, "deck.sp")


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in read_corners(LIMITS) if corner.process == "tt")


# ends of the sweep

@pytest.mark.parametrize("rising", [True, False])
def test_least_at_first_point_fails(rising):
    with pytest.raises(CharacteriseError, match="sweep's first point"):
        least(printed([350, 360, 370, 380, 390], rising), rising)


@pytest.mark.parametrize("rising", [True, False])
def test_least_one_step_after_first_point_passes(rising):
    found = least(printed([360, 350, 370, 380, 390], rising), rising)
    assert (found.index, found.setup_ns, found.delay_ns) == (1, 0.11, pytest.approx(0.35))


@pytest.mark.parametrize("rising", [True, False])
def test_least_at_last_point_fails(rising):
    with pytest.raises(CharacteriseError, match="sweep's last point"):
        least(printed([390, 380, 370, 360, 350], rising), rising)


@pytest.mark.parametrize("rising", [True, False])
def test_least_one_step_before_last_point_passes(rising):
    found = least(printed([390, 380, 370, 350, 360], rising), rising)
    assert (found.index, found.setup_ns, found.delay_ns) == (3, 0.13, pytest.approx(0.35))


def test_missed_edge_is_no_candidate():
    # the first two setups are caught by the catch-up edge, which a low first crossing must not hide
    found = least(printed([1500, 300, 370, 360, 380], missed={0, 1}))
    assert found.index == 3


def test_every_edge_missed_fails():
    with pytest.raises(CharacteriseError, match="missed the measured CLK edge at every setup"):
        least(printed([1500, 1510, 1520, 1530, 1540], missed=set(range(5))))


def test_unsettled_q_fails():
    values = printed([390, 380, 370, 350, 360])
    values["v_r_2"] = 0.7
    with pytest.raises(CharacteriseError, match="Q ends at 0.7 V"):
        least(values)


# worse of the two edges

@pytest.mark.parametrize("rise, fall, worse, edge", [(0.36, 0.34, 0.36, "rise"), (0.34, 0.36, 0.36, "fall")])
def test_worse_edge(rise, fall, worse, edge):
    result = DataToOutput("ff", Least(0.12, rise, 2), Least(0.11, fall, 1))
    assert (result.worse, result.worse_edge) == (worse, edge)


# missing and garbled values

def ngspice_text(values):
    return "\n".join(f"{key:20}=  {value:e} targ=  1.0e-09 trig=  0.6e-09" for key, value in values.items())


def test_missing_measure_fails():
    values = printed([390, 380, 370, 350, 360])
    del values["d_r_2"]
    with pytest.raises(CharacteriseError, match=r"no value for d_r_2 \(D rising, setup 0.12 ns\)"):
        least(parse_output(ngspice_text(values), "deck.sp"))


def test_garbled_measure_fails():
    text = ngspice_text(printed([390, 380, 370, 350, 360], rising=False)).replace("3.500000e-10", "3.5OOOOOe-1O")
    with pytest.raises(CharacteriseError, match="no value for d_f_3"):
        least(parse_output(text, "deck.sp"), rising=False)


def test_failed_measure_fails():
    text = ngspice_text(printed([390, 380, 370, 350, 360])) + "\n meas tran d_r_5 trig v(d) val=0.6 rise=1 failed!"
    with pytest.raises(CharacteriseError, match="ngspice says"):
        parse_output(text, "deck.sp")


# netlists

def test_stray_port_fails(tmp_path, typical):
    netlist = tmp_path / "ff.spice"
    netlist.write_text(".subckt ff D CLK SET Q VDD VSS\n.ends ff\n")
    with pytest.raises(CharacteriseError, match="port SET, which is neither"):
        deck_text(FlipFlop("ff", netlist), typical, os.environ["PDK_ROOT"], SETUPS)


def test_sizing_keeps_the_row_limits():
    text = OURS.netlist.read_text()
    assert "XMN7 m1fmid m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u" in sized_netlist(text, {"XMN7": 0.42})
    with pytest.raises(CharacteriseError, match="outside 0.15 to 1.12 um"):
        sized_netlist(text, {"XMP7": 1.5})
    with pytest.raises(CharacteriseError, match="no device XMN99"):
        sized_netlist(text, {"XMN99": 0.5})


# ngspice

def test_kit_flipflop(tmp_path, typical):
    # dfrbpq_1's least lies near 0.12 ns of setup for both edges of D, about 20 ps past the
    # point where it starts to miss the edge
    kit = FlipFlop(KIT, Path(os.environ["PDK_ROOT"], KIT_NETLIST), tied=(("RESET_B", 1),))
    result = measure(kit, typical, os.environ["PDK_ROOT"], tmp_path, setup_sweep(0.11, 0.14, 0.01))
    assert 0.25 < result.fall.delay_ns < result.rise.delay_ns < 0.45
    assert result.worse == result.rise.delay_ns


def plain_deck(corner, pdk_root, setup):
    """One transient written out in full: CLK rises at 0.2 and 2.0 ns and then stays high, and D rises
    `setup` ns before the second edge. Q must still hold D's level at the end of the sweep's high phase."""
    ramp = ramp_ns()
    edge = 2.0
    start = edge - setup
    half = corner.vdd / 2
    return "\n".join([
        f"* {OURS.name}: one transient, D rising {setup:g} ns before CLK",
        *corner.model_lines(pdk_root),
        f".temp {corner.temp:g}",
        f".include {OURS.netlist}",
        f"vvdd VDD 0 {corner.vdd:g}",
        "vvss VSS 0 0",
        f"vclk CLK 0 pwl(0 0 0.2n 0 {0.2 + ramp:.6g}n {corner.vdd:g} 1.0n {corner.vdd:g} {1.0 + ramp:.6g}n 0"
        f" {edge:g}n 0 {edge + ramp:.6g}n {corner.vdd:g})",
        f"vd D 0 pwl(0 0 {start:.6g}n 0 {start + ramp:.6g}n {corner.vdd:g})",
        f"cq Q 0 {LOAD_PF * 1e3:g}f",
        f"xdut CLK D Q VDD VSS {OURS.name}",
        f".tran 1p {edge + HOLD_NS + 0.05:g}n 0 1p",
        f".meas tran dq trig v(D) val={half:g} rise=1 targ v(Q) val={half:g} rise=last",
        f".meas tran cq trig v(CLK) val={half:g} rise=2 targ v(Q) val={half:g} rise=last",
        f".meas tran qend find v(Q) at={edge + HOLD_NS:g}n",
        ".end", ""])


def test_plain_transients_repeat_the_sweep(tmp_path, typical):
    # The sweep's least with D rising, against transients written out in full with a 1 ps step:
    # one at the setup that the sweep found, and one 30 % earlier, which must be slower.
    pdk_root = os.environ["PDK_ROOT"]
    setups = setup_sweep(0.095, 0.115, 0.005)
    values, deck = sweep(OURS, typical, pdk_root, tmp_path / "sweep", setups, edges=(("r", True),))
    found = least_delay(values, setups, True, typical.vdd, deck)
    plain = {}
    for name, setup in (("found", found.setup_ns), ("earlier", 1.3 * found.setup_ns)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "plain.sp").write_text(plain_deck(typical, pdk_root, setup))
        plain[name], _ = run_deck(folder / "plain.sp", folder, pdk_root)
        assert plain[name]["qend"] == pytest.approx(typical.vdd, abs=0.01)
        assert plain[name]["dq"] == pytest.approx(setup * 1e-9 + plain[name]["cq"], abs=0.5e-12)
    assert plain["found"]["dq"] * 1e9 == pytest.approx(found.delay_ns, abs=0.003)
    assert plain["earlier"]["dq"] > plain["found"]["dq"]
