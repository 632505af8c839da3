"""LEF abstracts written from a drawn layout: pins, their own Metal2 and the obstructions."""

import klayout.db as kdb
import pytest

from rhcells import lef
from rhcells import template as tp
from rhcells.draw import LAYERS
from rhcells.schematic import Cell, Recipe


def layout_with(pin_via=True, other_via=True):
    """A one-site-wide frame with pin A on Metal1, a Metal2 strip joined to it by Via1, and a second
    Metal2 strip of another net."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tc_lef")
    layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    width = 4 * tp.SITE_WIDTH
    top.shapes(layer["prBoundary"]).insert(kdb.Box(0, 0, width, tp.ROW_HEIGHT))
    for net, x, y in (("A", 720, 2520), ("VDD", 240, tp.ROW_HEIGHT), ("VSS", 240, 0)):
        top.shapes(layer["Metal1"]).insert(kdb.Box(x - 200, y - 80, x + 200, y + 80))
        top.shapes(layer["Metal1.pin"]).insert(kdb.Box(x - 200, y - 80, x + 200, y + 80))
        top.shapes(layer["Metal1.text"]).insert(kdb.Text(net, kdb.Trans(kdb.Point(x, y))))
    # the pin's own Metal2 on the 0.72 track, and another net's on the 1.68 track
    top.shapes(layer["Metal2"]).insert(kdb.Box(620, 685, 820, 2675))
    top.shapes(layer["Metal1"]).insert(kdb.Box(1480, 760, 1880, 920))
    top.shapes(layer["Metal2"]).insert(kdb.Box(1580, 685, 1780, 2675))
    if pin_via:
        top.shapes(layer["Via1"]).insert(kdb.Box(625, 2425, 815, 2615))
    if other_via:
        top.shapes(layer["Via1"]).insert(kdb.Box(1585, 745, 1775, 935))
    return layout


def pin_and_obstruction(text):
    pin = text[text.index("PIN A"):text.index("END A")]
    obstruction = text[text.index("  OBS"):text.index("  END\nEND tc_lef")]
    return pin, obstruction


CELL = Cell("tc_lef", ["A", "VDD", "VSS"], [])
RECIPE = Recipe("tc_lef", ["A"], [])


def test_pin_takes_its_own_metal2_and_leaves_the_others_as_obstruction():
    pin, obstruction = pin_and_obstruction(lef.cell_lef(layout_with(), CELL, RECIPE))

    assert "LAYER Metal2 ;" in pin and "RECT 0.62 0.685 0.82 2.675 ;" in pin
    assert "RECT 1.58 0.685 1.78 2.675 ;" in obstruction
    assert "0.62 0.685" not in obstruction


def test_metal2_without_a_via_to_the_pin_stays_an_obstruction():
    pin, obstruction = pin_and_obstruction(lef.cell_lef(layout_with(pin_via=False), CELL, RECIPE))

    assert "Metal2" not in pin
    assert "RECT 0.62 0.685 0.82 2.675 ;" in obstruction


@pytest.mark.parametrize("port", ["VDD", "VSS"])
def test_supply_pins_take_no_metal2(port):
    text = lef.cell_lef(layout_with(), CELL, RECIPE)
    supply = text[text.index(f"PIN {port}"):text.index(f"END {port}")]

    assert "Metal2" not in supply
