"""Corners, grid and the cells to characterise."""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import CharacteriseError
from .logic import Function
from ..schematic import SUPPLIES, SchematicError, read_recipe, read_schematic

# Index grid of every table, 20 to 80 % input slew in ns and output load in pF. A _1 cell of
# ours has 5 to 7 fF per input, so 0.16 pF is a fanout of about 20 with its wire, and our
# weakest output reaches about 2.0 ns of slew there at ss.
SLEWS_NS = (0.02, 0.05, 0.1, 0.2, 0.45, 1.0, 2.2)
LOADS_PF = (0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16)

# point of the grid whose input capacitance is reported, and whose delays go into the Verilog
CAPACITANCE_POINT = (3, 0)
VERILOG_POINT = (3, 3)

DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

MODEL_FILES = ("MOSlv", "MOShv", "RES", "CAP", "HBT", "DIO")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def model_lines(self, pdk_root):
        folder = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
        diode = self.process if self.process in ("ss", "ff") else "tt"
        sections = {"MOSlv": f"mos_{self.process}", "MOShv": f"mos_{self.process}", "RES": "res_typ",
                    "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
        lines = [f".lib {folder}/corner{name}.lib {sections[name]}" for name in MODEL_FILES]
        return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def read_corners(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        missing = {"name", "process", "vdd", "temp"} - set(entry)
        if missing:
            raise CharacteriseError(f"{path}: corner {entry.get('name', '?')} has no {', '.join(sorted(missing))}")
        for key in ("res", "cap", "hbt"):
            if entry.get(key, "typ") != "typ":
                raise CharacteriseError(f"{path}: corner {entry['name']} sets {key}, which the characteriser does not model")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return corners


@dataclass
class CellInfo:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)
    width_um: float = 0.0
    height_um: float = 0.0
    netlist: Path | None = None
    three_state: dict = field(default_factory=dict)  # output -> Function that is true while it floats

    @property
    def area(self):
        return self.width_um * self.height_um

    @property
    def has_logic(self):
        return bool(self.outputs)

    def drives(self, output, state):
        condition = self.three_state.get(output)
        return condition is None or not condition.value(state)


def lef_size(path, name):
    path = Path(path)
    if not path.exists():
        raise CharacteriseError(f"{path}: no LEF for {name}")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE line")
    return float(match[1]), float(match[2])


def netlist_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacteriseError(f"{path}: no .subckt {name}")


def cell_info(name, cells_dir, lef_dir, extracted_dir):
    cells_dir = Path(cells_dir)
    try:
        schematic = read_schematic(cells_dir / f"{name}.spice", name)
        recipe = read_recipe(cells_dir / f"{name}.toml")
    except (SchematicError, FileNotFoundError) as error:
        raise CharacteriseError(str(error)) from None
    functions = {}
    for output in recipe.outputs:
        if output not in recipe.functions:
            raise CharacteriseError(f"{cells_dir / name}.toml: output {output} has no function")
        functions[output] = Function(recipe.functions[output])
        stray = set(functions[output].inputs) - set(recipe.inputs)
        if stray:
            raise CharacteriseError(f"{cells_dir / name}.toml: the function of {output} names {', '.join(sorted(stray))}, which is no input")
    three_state = {}
    for output, text in recipe.three_state.items():
        if output not in recipe.outputs:
            raise CharacteriseError(f"{cells_dir / name}.toml: [three_state] names {output}, which is no output")
        three_state[output] = Function(text)
        stray = set(three_state[output].inputs) - set(recipe.inputs)
        if stray:
            raise CharacteriseError(f"{cells_dir / name}.toml: the three_state condition of {output} names {', '.join(sorted(stray))}, which is no input")
        if not three_state[output].inputs:
            raise CharacteriseError(f"{cells_dir / name}.toml: the three_state condition of {output} is a constant")
    width, height = lef_size(Path(lef_dir) / f"{name}.lef", name)
    info = CellInfo(name, schematic.ports, list(recipe.inputs), list(recipe.outputs), functions, width, height,
                    three_state=three_state)
    if info.has_logic:
        info.netlist = Path(extracted_dir) / f"{name}.spice"
        if not info.netlist.exists():
            raise CharacteriseError(f"{info.netlist}: no extracted netlist for {name}; run signoff extract first")
        ports = netlist_ports(info.netlist, name)
        if sorted(ports) != sorted(schematic.ports):
            raise CharacteriseError(f"{info.netlist}: ports {ports} differ from the schematic's {schematic.ports}")
        info.ports = ports
    for port in info.ports:
        if port not in SUPPLIES and port not in info.inputs + info.outputs:
            raise CharacteriseError(f"{name}: port {port} is neither input nor output")
    return info


def workers():
    return max(1, len(os.sched_getaffinity(0)))
