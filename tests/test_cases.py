"""The ordinary gates among the generator's test cases read cleanly and hold the devices their titles give."""

import re
from pathlib import Path

import pytest

from rhcells.schematic import check_cell, read_recipe, read_schematic

CASES = Path(__file__).parent / "cases"
GATES = {"tc_aoi21": 6, "tc_oai21": 6, "tc_nor3": 6, "tc_and2": 6, "tc_aoi211": 8, "tc_oai22": 8, "tc_nand4": 8,
         "tc_maj3": 12, "tc_mux2": 12, "tc_xor2": 12, "tc_nand3_reordered": 6}


@pytest.mark.parametrize("name, devices", sorted(GATES.items()))
def test_gate_reads_with_its_recipe(name, devices):
    cell = read_schematic(CASES / f"{name}.spice")
    recipe = read_recipe(CASES / f"{name}.toml")
    check_cell(cell, recipe)
    title = (CASES / f"{name}.spice").read_text().splitlines()[0]

    assert len(cell.devices) == devices
    assert re.search(rf"\b{devices}[- ]devices?\b", title), title
    assert recipe.max_sites == 2 * devices
    assert recipe.sites == 0


def test_reordered_nand3_is_the_same_circuit():
    first = read_schematic(CASES / "tc_nand3.spice")
    second = read_schematic(CASES / "tc_nand3_reordered.spice")

    def devices(cell):
        return sorted((device.kind, device.gate, tuple(sorted((device.drain, device.source))), device.width)
                      for device in cell.devices)

    assert first.ports == second.ports
    assert devices(first) == devices(second)
    assert [device.name for device in first.devices] != [device.name for device in second.devices]
