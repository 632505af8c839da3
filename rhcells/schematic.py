"""Reader for the hand-written cell schematics and their recipes."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    path: str = ""

    @property
    def nets(self):
        names = list(self.ports)
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in names:
                    names.append(net)
        return names


@dataclass
class Recipe:
    cell: str
    inputs: list
    outputs: list
    pairs: list = field(default_factory=list)
    widest_finger: float = 0.0
    max_sites: int = 8
    sites: int = 0
    functions: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    horizontal_metal2: bool | None = None


def _number(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in _SCALE:
        raise SchematicError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def _logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise SchematicError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + text.lstrip()[1:]
        else:
            lines.append([number, text.strip()])
    return lines


def read_schematic(path, name=None):
    path = str(path)
    cell = None
    ended = False
    for number, text in _logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise SchematicError(f"{where}: a second .subckt before .ends")
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            cell = Cell(words[1], words[2:], [], path)
        elif keyword == ".ends":
            if cell is None:
                raise SchematicError(f"{where}: .ends without .subckt")
            ended = True
            break
        elif keyword[0] in "xm":
            if cell is None:
                raise SchematicError(f"{where}: device outside a .subckt")
            cell.devices.append(_device(words, where))
        elif keyword.startswith("."):
            continue
        else:
            raise SchematicError(f"{where}: cannot read the line '{text}'")
    if cell is None:
        raise SchematicError(f"{path}: no .subckt")
    if not ended:
        raise SchematicError(f"{path}: .subckt {cell.name} has no .ends")
    if name and cell.name != name:
        raise SchematicError(f"{path}: holds {cell.name}, not {name}")
    for supply in SUPPLIES:
        if supply not in cell.ports:
            raise SchematicError(f"{path}: {cell.name} has no port {supply}")
    return cell


def _device(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5:
        raise SchematicError(f"{where}: a MOS line needs drain, gate, source, bulk and model")
    drain, gate, source, bulk, model = nodes
    if model not in MODELS:
        raise SchematicError(f"{where}: unknown device model '{model}'")
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{where}: {words[0]} has no {key}")
    for key, allowed in (("m", "1"), ("ng", "1")):
        if key in params and params[key] != allowed:
            raise SchematicError(f"{where}: {words[0]} has {key}={params[key]}; only single devices are drawn")
    kind = MODELS[model]
    expected_bulk = "VSS" if kind == "n" else "VDD"
    if bulk != expected_bulk:
        raise SchematicError(f"{where}: {words[0]} bulk is {bulk}, the row ties it to {expected_bulk}")
    width = round(_number(params["w"], where) * 1e9)
    length = round(_number(params["l"], where) * 1e9)
    return Device(words[0], kind, drain, gate, source, bulk, width, length)


def read_recipe(path):
    path = str(path)
    try:
        data = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise SchematicError(f"{path}: {error}") from None
    known = {"cell", "inputs", "outputs", "pair", "widest_finger", "max_sites", "sites", "function", "three_state",
             "horizontal_metal2"}
    unknown = set(data) - known
    if unknown:
        raise SchematicError(f"{path}: unknown keys {sorted(unknown)}")
    if "cell" not in data:
        raise SchematicError(f"{path}: no cell name")
    pairs = []
    for pair in data.get("pair", []):
        if set(pair) != {"devices", "d"} or len(pair["devices"]) != 2:
            raise SchematicError(f"{path}: a [[pair]] needs devices = [two names] and d")
        pairs.append((pair["devices"][0], pair["devices"][1], round(pair["d"] * 1000)))
    tables = {}
    for key in ("function", "three_state"):
        table = data.get(key, {})
        if not isinstance(table, dict) or not all(isinstance(text, str) for text in table.values()):
            raise SchematicError(f"{path}: [{key}] gives each output a Liberty function as a string")
        tables[key] = dict(table)
    widths = {}
    for key, default in (("max_sites", 8), ("sites", 0)):
        value = data.get(key, default)
        if isinstance(value, bool) or not isinstance(value, int) or value < (1 if key in data else 0):
            raise SchematicError(f"{path}: {key} must be a whole number of sites, at least 1, not {value!r}")
        widths[key] = value
    if widths["sites"] > widths["max_sites"] and "max_sites" in data:
        raise SchematicError(f"{path}: sites = {widths['sites']} is wider than max_sites = {widths['max_sites']}")
    horizontal = data.get("horizontal_metal2")
    if horizontal is not None and not isinstance(horizontal, bool):
        raise SchematicError(f"{path}: horizontal_metal2 must be true or false, not {horizontal!r}")
    return Recipe(data["cell"], list(data.get("inputs", [])), list(data.get("outputs", [])), pairs,
                  float(data.get("widest_finger", 0.0)), widths["max_sites"], widths["sites"],
                  tables["function"], tables["three_state"], horizontal)


def check_cell(cell, recipe):
    """Cross-checks a schematic against its recipe; raises SchematicError."""
    where = cell.path
    if recipe.cell != cell.name:
        raise SchematicError(f"{where}: the recipe names {recipe.cell}, the schematic {cell.name}")
    signal_ports = [port for port in cell.ports if port not in SUPPLIES]
    if sorted(signal_ports) != sorted(recipe.inputs + recipe.outputs):
        raise SchematicError(f"{where}: ports {signal_ports} differ from the recipe's pins")
    for key, table in (("function", recipe.functions), ("three_state", recipe.three_state)):
        for output in table:
            if output not in recipe.outputs:
                raise SchematicError(f"{where}: the recipe's [{key}] names {output}, which is no output")
    for output in recipe.three_state:
        if output not in recipe.functions:
            raise SchematicError(f"{where}: {output} has a three_state condition but no function")
    names = {device.name for device in cell.devices}
    for first, second, _ in recipe.pairs:
        if first not in names or second not in names:
            raise SchematicError(f"{where}: pair {first}, {second} names a missing device")
    for device in cell.devices:
        if recipe.widest_finger and device.width > round(recipe.widest_finger * 1000):
            raise SchematicError(f"{where}: {device.name} is wider than the widest finger; folding is not supported")
    if not cell.devices and recipe.sites <= 0:
        raise SchematicError(f"{where}: a cell without devices needs sites in its recipe")
