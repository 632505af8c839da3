"""Runs the jobs in ngspice and turns their printed values into figures."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import CharacteriseError
from .deck import OPPOSITE, SETTLED_SHARE, expected_keys
from .logic import when
from .setup import CAPACITANCE_POINT, LOADS_PF, SLEWS_NS

VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(?:\s|$)", re.I)
TROUBLE = re.compile(r"error|failed|not available|no such|aborted|singular|too small", re.I)


@dataclass
class Figures:
    """One cell at one corner, in Liberty units (ns, pF, pJ, pW)."""
    cell: str
    corner: str
    leakage: dict = field(default_factory=dict)       # when -> pW
    capacitance: dict = field(default_factory=dict)   # input -> (rise, fall) pF
    tables: dict = field(default_factory=dict)        # (output, related) -> {kind: 7x7 list}, energies included
    senses: dict = field(default_factory=dict)        # (output, related) -> sense
    cpu_seconds: float = 0.0


def spice_init(pdk_root):
    osdi = sorted(Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise CharacteriseError(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi: no compiled device models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def run_deck(deck_path, folder, pdk_root, ngspice="ngspice"):
    """Runs one deck in its own folder; returns the printed values by lower-case name and the CPU time."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spice_init(pdk_root))
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(pdk_root), "SPICE_USERINIT_DIR": str(folder),
                   "OMP_NUM_THREADS": "1"}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run([ngspice, "-b", str(Path(deck_path).resolve())], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError(f"{deck_path}: ngspice is not installed") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise CharacteriseError(f"{deck_path}: ngspice exited with {result.returncode}; see {folder / 'ngspice.out'}")
    return parse_output(result.stdout + result.stderr, deck_path), cpu


def parse_output(text, deck_path):
    values = {}
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise CharacteriseError(f"{deck_path}: ngspice says '{line.strip()}'")
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def figures(job, values, deck_path):
    """Checks that every expected value is there and settled, and builds the Liberty figures."""
    missing = [key for key in expected_keys(job) if key.lower() not in values]
    if missing:
        raise CharacteriseError(f"{deck_path}: no value for {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")

    def get(key):
        return values[key.lower()]

    cell, vdd = job.cell, job.corner.vdd
    result = Figures(cell.name, job.corner.name)
    leak_watts = []
    # leakage is the power of every source, the held inputs' gate current included
    for number, state in enumerate(job.leak_states):
        watts = vdd * get(f"leak_{number}_vdd")
        watts += sum(vdd * state[pin] * get(f"leak_{number}_{index}") for index, pin in enumerate(cell.inputs))
        leak_watts.append(watts)
        result.leakage[when(state)] = watts * 1e12

    collected, charges = {}, {}
    for window in job.windows:
        setup = job.setups[window.setup]
        load = LOADS_PF[window.point[1]] * 1e-12
        after = {**setup.side_state, setup.related: int(window.rising)}
        leak = leak_watts[job.leak_states.index(after)]
        supply = -vdd * get(f"e_{window.key}") - leak * (window.end - window.start)
        charge = -get(f"q_{window.key}") if window.rising else get(f"q_{window.key}")
        charges.setdefault((setup.related, window.rising), {}).setdefault(window.point, []).append(charge / vdd)

        edges = {output: (edge if window.rising else OPPOSITE[edge]) for output, edge in setup.edges}
        internal = supply - sum(load * vdd ** 2 for edge in edges.values() if edge == "rise")
        for output, edge in edges.items():
            final = get(f"v_{window.key}_{output}")
            target = vdd if edge == "rise" else 0.0
            if abs(final - target) > SETTLED_SHARE * vdd:
                raise CharacteriseError(f"{deck_path}: {output} ends at {final:.4g} V, not settled at {target:g} V"
                                        f" after {setup.related} {'rose' if window.rising else 'fell'}, point {window.point}")
            delay = get(f"d_{window.key}_{output}")
            slew = get(f"s_{window.key}_{output}")
            if delay <= 0 or slew <= 0:
                raise CharacteriseError(f"{deck_path}: {output} has delay {delay:g} s and slew {slew:g} s at point {window.point}")
            tables = collected.setdefault((output, setup.related), {})
            for kind, value in ((f"cell_{edge}", delay * 1e9), (f"{edge}_transition", slew * 1e9),
                                (f"{edge}_power", internal / len(edges) * 1e12)):
                tables.setdefault(kind, {}).setdefault(window.point, []).append(value)
            sense = "positive_unate" if dict(setup.edges)[output] == "rise" else "negative_unate"
            result.senses.setdefault((output, setup.related), set()).add(sense)

    # the slowest side state sets a delay or slew, and energies are averaged over them
    for arc, tables in collected.items():
        result.tables[arc] = {}
        for kind, points in tables.items():
            pick = mean if kind.endswith("_power") else max
            result.tables[arc][kind] = [[pick(points[(i, j)]) for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]
        senses = result.senses[arc]
        result.senses[arc] = senses.pop() if len(senses) == 1 else "non_unate"
    for pin in cell.inputs:
        rise = charges.get((pin, True), {}).get(CAPACITANCE_POINT)
        fall = charges.get((pin, False), {}).get(CAPACITANCE_POINT)
        if not rise or not fall:
            raise CharacteriseError(f"{deck_path}: no input charge for {pin} at point {CAPACITANCE_POINT}")
        result.capacitance[pin] = (mean(rise) * 1e12, mean(fall) * 1e12)
    return result



def mean(values):
    return sum(values) / len(values)
