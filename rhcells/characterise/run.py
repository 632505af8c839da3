"""Runs the jobs in ngspice and turns their printed values into figures."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import CharacteriseError
from .deck import SETTLED_SHARE, expected_keys, window_edges
from .logic import when
from .setup import CAPACITANCE_POINT, LOADS_PF, SLEW_LOWER, SLEW_UPPER, SLEWS_NS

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
    enable: dict = field(default_factory=dict)        # (output, related) -> {kind: 7x7 list} of three_state_enable
    disable: dict = field(default_factory=dict)       # (output, related) -> {kind: 7x7 list} of three_state_disable
    enable_senses: dict = field(default_factory=dict)  # (output, related) -> sense of the enabling edge
    output_capacitance: dict = field(default_factory=dict)  # three-state output -> (rise, fall) pF, driver off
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

    spent, charges = {}, {}
    for window in job.windows:
        setup = job.setups[window.setup]
        after = {**setup.side_state, setup.related: int(window.rising)}
        leak = leak_watts[job.leak_states.index(after)]
        spent[(window.setup, window.point, window.first)] = -vdd * get(f"e_{window.key}") - leak * (window.end - window.start)
        charge = -get(f"q_{window.key}") if window.rising else get(f"q_{window.key}")
        charges.setdefault((setup.related, window.rising), {}).setdefault(window.point, []).append(charge / vdd)

    collected, enabled = {}, {}
    for window in job.windows:
        setup = job.setups[window.setup]
        load = LOADS_PF[window.point[1]] * 1e-12
        found = window_edges(setup, window.rising, window.first)
        edges = {output: edge for output, edge, _ in found}
        internal = spent[(window.setup, window.point, window.first)] - sum(load * vdd ** 2 for edge in edges.values() if edge == "rise")
        if window.first and setup.enables:
            # A released output makes no edge that a power tool could charge the disable to, so the
            # enabling edge carries the energy of the whole cycle, disable included.
            internal += spent[(window.setup, window.point, False)]
        moved = f"{setup.related} {'rose' if window.rising else 'fell'}"
        for output, edge, timing_type in found:
            target = vdd if edge == "rise" else 0.0
            if timing_type == "three_state_enable":
                before = get(f"b_{window.key}_{output}")
                if abs(before - (vdd - target)) > SETTLED_SHARE * vdd:
                    raise CharacteriseError(f"{deck_path}: {output} starts at {before:.4g} V, not at the other rail {vdd - target:g} V,"
                                            f" before {moved}, point {window.point}")
            final = get(f"v_{window.key}_{output}")
            if abs(final - target) > SETTLED_SHARE * vdd:
                raise CharacteriseError(f"{deck_path}: {output} ends at {final:.4g} V, not settled at {target:g} V"
                                        f" after {moved}, point {window.point}")
            delay = get(f"d_{window.key}_{output}")
            slew = get(f"s_{window.key}_{output}")
            # An enable input may turn the driver on below its own 50 % point, so under a slow ramp and a
            # light load the output can lead it. Only an output that moved before the ramp began is wrong.
            earliest = 0.0 if timing_type == "combinational" else -ramp_seconds(window.point[0]) / 2
            if delay <= earliest or slew <= 0:
                raise CharacteriseError(f"{deck_path}: {output} has delay {delay:g} s and slew {slew:g} s at point {window.point}")
            tables = (collected if timing_type == "combinational" else enabled).setdefault((output, setup.related), {})
            for kind, value in ((f"cell_{edge}", delay * 1e9), (f"{edge}_transition", slew * 1e9),
                                (f"{edge}_power", internal / len(edges) * 1e12)):
                tables.setdefault(kind, {}).setdefault(window.point, []).append(value)
            if timing_type == "combinational":
                sense = "positive_unate" if dict(setup.edges)[output] == "rise" else "negative_unate"
                result.senses.setdefault((output, setup.related), set()).add(sense)
            else:
                sense = "positive_unate" if window.rising else "negative_unate"
                result.enable_senses.setdefault((output, setup.related), set()).add(sense)

    # the slowest side state sets a delay or slew, and energies are averaged over them
    for arcs, into in ((collected, result.tables), (enabled, result.enable)):
        for arc, tables in arcs.items():
            into[arc] = {}
            for kind, points in tables.items():
                pick = mean if kind.endswith("_power") else max
                into[arc][kind] = [[pick(points[(i, j)]) for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]
    for senses in (result.senses, result.enable_senses):
        for arc, found in senses.items():
            senses[arc] = found.pop() if len(found) == 1 else "non_unate"
    for pin in cell.inputs:
        rise = charges.get((pin, True), {}).get(CAPACITANCE_POINT)
        fall = charges.get((pin, False), {}).get(CAPACITANCE_POINT)
        if not rise or not fall:
            raise CharacteriseError(f"{deck_path}: no input charge for {pin} at point {CAPACITANCE_POINT}")
        result.capacitance[pin] = (mean(rise) * 1e12, mean(fall) * 1e12)

    # disable delays, one per slew, repeated over the loads
    released = {}
    for window in job.releases:
        setup = job.setups[window.setup]
        moved = f"{setup.related} {'rose' if window.rising else 'fell'}"
        for output, level in setup.enables:
            name = f"{window.key}_{output}"
            before, delay, after = get(f"x_{name}"), get(f"d_{name}"), get(f"y_{name}")
            # a driven-high output pushes current into its clamp at 0 V, a driven-low one draws it from VDD
            if (before <= 0) if level else (before >= 0):
                raise CharacteriseError(f"{deck_path}: {output} drives {before:.4g} A into its clamp before {moved},"
                                        f" slew point {window.point[0]}; it should drive {'out' if level else 'in'}")
            if abs(after) > SETTLED_SHARE * abs(before):
                raise CharacteriseError(f"{deck_path}: {output} still drives {after / before:.3g} of its current at the end"
                                        f" of the window after {moved}, slew point {window.point[0]}; not released")
            if delay <= -ramp_seconds(window.point[0]) / 2:
                raise CharacteriseError(f"{deck_path}: {output} has disable delay {delay:g} s, from before {setup.related} began to move,"
                                        f" at slew point {window.point[0]}")
            kind = "cell_fall" if level else "cell_rise"
            released.setdefault((output, setup.related), {}).setdefault(kind, {}).setdefault(window.point[0], []).append(delay * 1e9)
    for arc, kinds in released.items():
        result.disable[arc] = {}
        for kind, points in kinds.items():
            rows = [[max(points[i])] * len(LOADS_PF) for i in range(len(SLEWS_NS))]
            # a released output makes no edge of its own, so the transition repeats the delay, as in the kit
            result.disable[arc][kind] = rows
            result.disable[arc][kind.replace("cell_", "") + "_transition"] = [list(row) for row in rows]

    # three-state outputs with their driver off
    forced = {}
    load = LOADS_PF[CAPACITANCE_POINT[1]] * 1e-12
    for drive in job.drives:
        value = get(drive.key)
        charge = -value if drive.rising else value
        forced.setdefault((drive.output, drive.rising), []).append(charge / vdd - load)
    for output in cell.three_state:
        rise, fall = forced.get((output, True)), forced.get((output, False))
        if not rise or not fall:
            raise CharacteriseError(f"{deck_path}: no charge forced onto {output} with its driver off")
        rise, fall = mean(rise) * 1e12, mean(fall) * 1e12
        if rise <= 0 or fall <= 0:
            raise CharacteriseError(f"{deck_path}: {output} takes {rise:.4g} pF rising and {fall:.4g} pF falling with its driver off")
        result.output_capacitance[output] = (rise, fall)
    return result


def ramp_seconds(slew_index):
    return SLEWS_NS[slew_index] / (SLEW_UPPER - SLEW_LOWER) * 1e-9


def mean(values):
    return sum(values) / len(values)
