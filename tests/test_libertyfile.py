"""The Liberty reader on small hand-written files."""

import re

import pytest

from rhcells.libertyfile import LibertyError, read_library, table_values

SMALL = """/* two cells,
   one of them a filler */
library (tc_small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (tc_inv) {
    area : 4.5;
    pin (A) { direction : input; capacitance : 0.005; }
    pin (Y) {
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("1, 2", \\
                  "3, 4");
        }
      }
    }
  }
  cell (tc_fill) { area : 0.96; }
}
"""


def test_small_liberty_reads(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL)
    library = read_library(path)
    assert library.args == ["tc_small"]
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["capacitive_load_unit"] == ["1", "pf"]
    assert [cell.args[0] for cell in library.all("cell")] == ["tc_inv", "tc_fill"]

    inverter = library.one("cell", "tc_inv")
    assert inverter.one("pin", "A").attributes["capacitance"] == "0.005"
    output = inverter.one("pin", "Y")
    assert output.attributes["function"] == "!A"
    table = output.one("timing").one("cell_rise")
    assert table_values(table) == ([0.1, 0.2], [0.01, 0.02], [[1, 2], [3, 4]])

    with pytest.raises(LibertyError, match="cell tc_inv: no pin Z"):
        inverter.one("pin", "Z")


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", "a group is not closed"),
    ("library (x) {\n  cell (a) {\n  }\n}\n}\n", "a '}' too many"),
    ('library (x) {\n  cell (a) {\n    values ("1, 2"\n  }\n}\n', "'values \\(' is not closed"),
    ("library (x) {\n}\nlibrary (y) {\n}\n", "holds 2 library groups"),
    ("cell (a) {\n}\n", "holds 0 library groups"),
])
def test_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=f"{re.escape(str(path))}: {message}"):
        read_library(path)


def test_missing_liberty_fails(tmp_path):
    path = tmp_path / "nokit.lib"
    with pytest.raises(LibertyError, match=f"{re.escape(str(path))}: no Liberty file"):
        read_library(path)
