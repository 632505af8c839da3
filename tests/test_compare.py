"""Fanout-of-4 figures read from Liberty tables."""

import os
from pathlib import Path

import pytest

from rhcells.characterise import CharacteriseError
from rhcells.characterise.compare import fanout_delay, main, row
from rhcells.libertyfile import LibertyError, read_library

CASES = Path(__file__).parent / "cases"
KIT_TYPICAL = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def test_fanout_of_four_by_hand():
    # load 4 x 5 fF = 0.02 pF; both slews are flat in the input slew, so the chain's slew is
    # the mean of 0.12 + 12 x 0.02 and 0.08 + 8 x 0.02, 0.3 ns; delays 0.18 and 0.13 ns
    delay, slew, load = fanout_delay(read_library(CASES / "tc_linear.lib"), "tc_inv")
    assert load == pytest.approx(0.02)
    assert slew == pytest.approx(0.3)
    assert delay == pytest.approx((0.18 + 0.13) / 2)


def test_row_units():
    item = row(read_library(CASES / "tc_linear.lib"), "tc_inv")
    assert item["fo4_ps"] == pytest.approx(155)
    assert item["input_ff"] == pytest.approx(5)
    assert item["area_um2"] == 4.5
    assert item["leakage_pw"] == 12


def test_kit_inverter_in_place():
    # a fanout-of-4 delay of an inverter in this process is tens of ps, not ns or fs
    delay, slew, load = fanout_delay(read_library(KIT_TYPICAL), "sg13g2_inv_1")
    assert 0.03 < delay < 0.12
    assert load == pytest.approx(4 * 0.00286745)


def test_missing_pin_fails():
    with pytest.raises(LibertyError, match="no pin B"):
        fanout_delay(read_library(CASES / "tc_linear.lib"), "tc_inv", input_pin="B")


def test_garbled_capacitance_fails(tmp_path):
    text = (CASES / "tc_linear.lib").read_text().replace("capacitance : 0.005;", "capacitance : five;")
    (tmp_path / "garbled.lib").write_text(text)
    with pytest.raises(CharacteriseError, match="cannot read capacitance"):
        fanout_delay(read_library(tmp_path / "garbled.lib"), "tc_inv")


def test_missing_liberty_fails(tmp_path, capsys):
    assert main(["--ours", str(tmp_path / "none.lib"), "--kit", str(KIT_TYPICAL)]) == 1
    assert "no Liberty file" in capsys.readouterr().err


def test_kit_tristate_in_place():
    # einvn_2 has the data arc A -> Z among its enable arcs, and a Z capacitance with the driver off
    library = read_library(KIT_TYPICAL)
    item = row(library, "sg13g2_einvn_2", "Z")
    assert 20 < item["fo4_ps"] < 150
    assert 0.5 < item["output_ff"] < 10
    assert item["area_um2"] == pytest.approx(float(library.one("cell", "sg13g2_einvn_2").attributes["area"]))


def test_tristate_without_z_fails():
    with pytest.raises(LibertyError, match="no pin Z"):
        row(read_library(CASES / "tc_linear.lib"), "tc_inv", "Z")


def test_kit_buffer_in_place():
    # buf_1 is two stages, so its fanout-of-4 delay lies above inv_1's
    library = read_library(KIT_TYPICAL)
    buffer = row(library, "sg13g2_buf_1", "X")
    inverter = row(library, "sg13g2_inv_1")
    assert inverter["fo4_ps"] < buffer["fo4_ps"] < 300
    assert buffer["output_ff"] is None


def test_buffer_mode_prints_the_kit_buffer(capsys):
    assert main(["--buffer", "--ours", str(KIT_TYPICAL), "--kit", str(KIT_TYPICAL), "sg13g2_buf_2"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in printed[1:]] == ["sg13g2_buf_2", "sg13g2_buf_1"]
