"""D-to-Q delay of a flip-flop: the least of setup plus CLK-to-Q over a sweep of the data time."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import CharacteriseError, write_whole
from .deck import SETTLED_SHARE, time_step
from .run import run_deck
from .setup import DELAY_THRESHOLD, SLEW_LOWER, SLEW_UPPER, netlist_ports, read_corners, workers
from ..schematic import SUPPLIES, SchematicError, read_schematic

# 20 to 80 % slew of CLK and D. It is a point of our own grid and within 4 % of the kit
# Liberty's second index (0.0966 ns), so either library's tables can be read at it.
SLEW_NS = 0.1
LOAD_PF = 0.004

# Setup times swept, CLK's 50 % crossing less D's, in ns. The least often sits next to the first
# setup that misses the edge, so it can lie up to one step below the figure, and the step is small.
FIRST_SETUP_NS = 0.06
LAST_SETUP_NS = 0.3
SETUP_STEP_NS = 0.002

START_NS = 0.1
HIGH_NS = 0.6
# The measured edge's high phase is long, and Q must hold D's new level to its end. The master of
# an RSR latch can sit near its trip point for nanoseconds while the slave already passes the new
# level to Q, and a falling edge that soon would reopen the master to D and hide a Q that was about
# to fall back.
HOLD_NS = 2.0
# time from the end of CLK's falling ramp to the earliest D ramp, for the clock inverters to settle
GAP_NS = 0.2
# the run goes a little past the final check, so that its time is inside the data
RUN_PAST_NS = 0.01

TARGET_RATIO = 1.25
OURS = ("rh_dff_rsrld_1", "cells/rh_dff_rsrld_1.spice")
KIT = "sg13g2_dfrbpq_1"
KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGES = (("r", True), ("f", False))
# printed values of each point: delay, Q before D moves, Q as the measured edge ends, Q at the end
KINDS = ("d", "b", "c", "v")


@dataclass(frozen=True)
class FlipFlop:
    name: str
    netlist: Path
    data: str = "D"
    clock: str = "CLK"
    output: str = "Q"
    tied: tuple = ()  # (pin, level) pairs, level 1 for VDD and 0 for VSS


@dataclass(frozen=True)
class Least:
    setup_ns: float
    delay_ns: float
    index: int


@dataclass
class DataToOutput:
    cell: str
    rise: Least
    fall: Least

    @property
    def worse(self):
        return max(self.rise.delay_ns, self.fall.delay_ns)

    @property
    def worse_edge(self):
        return "rise" if self.rise.delay_ns >= self.fall.delay_ns else "fall"


def setup_sweep(first=FIRST_SETUP_NS, last=LAST_SETUP_NS, step=SETUP_STEP_NS):
    if step <= 0 or last <= first:
        raise CharacteriseError(f"setup sweep {first:g} to {last:g} ns in steps of {step:g} ns is empty")
    count = round((last - first) / step) + 1
    if count < 3:
        raise CharacteriseError(f"setup sweep {first:g} to {last:g} ns in steps of {step:g} ns has fewer than three points")
    return [round(first + index * step, 6) for index in range(count)]


def _number(value):
    return f"{value:.6g}"


def ramp_ns():
    return SLEW_NS / (SLEW_UPPER - SLEW_LOWER)


def timeline(setups):
    """Start of each CLK rise (first, measured, catch-up) and the end of the run, in ns."""
    if min(setups) < -HIGH_NS / 2:
        raise CharacteriseError(f"a setup of {min(setups):g} ns moves D too far into the clock's high phase")
    first = START_NS
    measured = first + HIGH_NS + ramp_ns() + GAP_NS + max(max(setups), 0.0)
    catch_up = measured + HOLD_NS + ramp_ns() + GAP_NS
    return first, measured, catch_up, catch_up + HIGH_NS


def data_start(setup, setups):
    """Start of D's ramp for one setup time, in ns."""
    _, measured, _, _ = timeline(setups)
    return measured - setup


def ports(flipflop):
    found = netlist_ports(flipflop.netlist, flipflop.name)
    known = {flipflop.data, flipflop.clock, flipflop.output, *SUPPLIES, *(pin for pin, _ in flipflop.tied)}
    stray = [port for port in found if port not in known]
    if stray:
        raise CharacteriseError(f"{flipflop.netlist}: {flipflop.name} has port {', '.join(stray)}, which is neither"
                                f" D, CLK, Q, a supply nor a tied pin")
    absent = [pin for pin in known if pin not in found]
    if absent:
        raise CharacteriseError(f"{flipflop.netlist}: {flipflop.name} has no port {', '.join(sorted(absent))}")
    return found


def deck_text(flipflop, corner, pdk_root, setups, edges=EDGES):
    vdd = corner.vdd
    ramp = ramp_ns()
    first, measured, catch_up, stop = timeline(setups)
    clock = ["0 0"]
    for rise, high in ((first, HIGH_NS), (measured, HOLD_NS), (catch_up, HIGH_NS)):
        clock += [f"{_number(rise)}n 0", f"{_number(rise + ramp)}n {{vdd}}",
                  f"{_number(rise + high)}n {{vdd}}", f"{_number(rise + high + ramp)}n 0"]
    half = _number(DELAY_THRESHOLD * vdd)
    data, clock_pin, output = flipflop.data, flipflop.clock, flipflop.output

    # circuit
    moves = " and ".join("rising" if rising else "falling" for _, rising in edges)
    lines = [f"* {flipflop.name} at {corner.name}: D-to-Q over {len(setups)} setup times, D {moves}",
             *corner.model_lines(pdk_root),
             f".temp {_number(corner.temp)}",
             f".param vdd={_number(vdd)} p_from=0 p_to=0 p_start=1n p_end=2n",
             f".include {Path(flipflop.netlist).resolve()}",
             "vvdd VDD 0 {vdd}",
             "vvss VSS 0 0",
             f"v_{clock_pin} {clock_pin} 0 pwl({' '.join(clock)})",
             f"v_{data} {data} 0 dc {{p_from}} pwl(0 {{p_from}} {{p_start}} {{p_from}} {{p_end}} {{p_to}})",
             f"c_{output} {output} 0 {_number(LOAD_PF)}p"]
    for pin, level in flipflop.tied:
        lines.append(f"v_{pin} {pin} 0 {{vdd}}" if level else f"v_{pin} {pin} 0 0")
    lines += [f"xdut {' '.join(ports(flipflop))} {flipflop.name}", ".control"]

    # one transient for each setup time and edge of D
    step = _number(time_step(SLEW_NS, LOAD_PF))
    for edge, rising in edges:
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        lines += [f"alterparam p_from={_number(low)}", f"alterparam p_to={_number(high)}"]
        direction = "rise" if rising else "fall"
        for index, setup in enumerate(setups):
            start = data_start(setup, setups)
            key = f"{edge}_{index}"
            lines += [f"alterparam p_start={_number(start)}n", f"alterparam p_end={_number(start + ramp)}n", "reset",
                      f"tran {step}n {_number(stop + RUN_PAST_NS)}n 0 {step}n",
                      f"meas tran d_{key} trig v({data}) val={half} {direction}=1"
                      f" targ v({output}) val={half} td={_number(start)}n {direction}=last",
                      f"meas tran b_{key} find v({output}) at={_number(start)}n",
                      f"meas tran c_{key} find v({output}) at={_number(measured + HOLD_NS)}n",
                      f"meas tran v_{key} find v({output}) at={_number(stop)}n"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def least_delay(values, setups, rising, vdd, where):
    """The least D-to-Q of one edge of D over the sweep, from the printed values in s and V.

    A setup at which Q does not hold D's new level to the end of the measured edge's high phase
    missed that edge and is no candidate. Near that boundary Q can cross 50 % and fall back while the master
    resolves, so the delay is taken to Q's last crossing.
    """
    edge = "r" if rising else "f"
    moved = "rising" if rising else "falling"
    before, after = (0.0, vdd) if rising else (vdd, 0.0)
    if len(setups) < 3:
        raise CharacteriseError(f"{where}: a sweep of {len(setups)} setup times has no inner point")
    delays = []
    for index, setup in enumerate(setups):
        key = f"{edge}_{index}"
        missing = [f"{kind}_{key}" for kind in KINDS if f"{kind}_{key}" not in values]
        if missing:
            raise CharacteriseError(f"{where}: no value for {', '.join(missing)} (D {moved}, setup {setup:g} ns)")
        if abs(values[f"b_{key}"] - before) > SETTLED_SHARE * vdd:
            raise CharacteriseError(f"{where}: Q is at {values[f'b_{key}']:.4g} V, not {before:g} V, before D {moved}"
                                    f" at setup {setup:g} ns")
        if abs(values[f"v_{key}"] - after) > SETTLED_SHARE * vdd:
            raise CharacteriseError(f"{where}: Q ends at {values[f'v_{key}']:.4g} V, not {after:g} V, after D {moved}"
                                    f" at setup {setup:g} ns")
        delay = values[f"d_{key}"] * 1e9
        if delay <= 0:
            raise CharacteriseError(f"{where}: D-to-Q of {delay:g} ns with D {moved} at setup {setup:g} ns")
        captured = abs(values[f"c_{key}"] - after) <= SETTLED_SHARE * vdd
        delays.append(delay if captured else None)
    candidates = [index for index, delay in enumerate(delays) if delay is not None]
    if not candidates:
        raise CharacteriseError(f"{where}: Q missed the measured CLK edge at every setup time with D {moved}")
    index = min(candidates, key=delays.__getitem__)
    if index in (0, len(setups) - 1):
        end = "first" if index == 0 else "last"
        raise CharacteriseError(f"{where}: the least D-to-Q with D {moved} ({delays[index] * 1e3:.1f} ps) is at the"
                                f" sweep's {end} point, setup {setups[index]:g} ns, so it may lie outside the sweep")
    return Least(setups[index], delays[index], index)


def sweep(flipflop, corner, pdk_root, folder, setups, edges=EDGES):
    """Runs the deck in its own folder; returns the printed values and the deck's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text(flipflop, corner, pdk_root, setups, edges))
    values, _ = run_deck(deck, folder, pdk_root)
    return values, deck


def measure(flipflop, corner, pdk_root, folder, setups):
    values, deck = sweep(flipflop, corner, pdk_root, folder, setups)
    return DataToOutput(flipflop.name, least_delay(values, setups, True, corner.vdd, deck),
                        least_delay(values, setups, False, corner.vdd, deck))


# sizings of our flip-flop
GROUPS = {
    "clock": ("XMN1", "XMN2", "XMP1", "XMP2"),
    "input": ("XMN3", "XMN4", "XMP3", "XMP4"),
    "master": ("XMN5", "XMN6", "XMP5", "XMP6"),
    "master feedback": ("XMN7", "XMN8", "XMN9", "XMP7", "XMP8", "XMP9"),
    "transfer": ("XMN10", "XMN11", "XMP10", "XMP11"),
    "slave": ("XMN12", "XMN13", "XMP12", "XMP13"),
    "slave feedback": ("XMN14", "XMN15", "XMN16", "XMP14", "XMP15", "XMP16"),
    "output": ("XMN17", "XMP17"),
}
INV_1 = (0.74, 1.12)
NARROWEST_UM = 0.15
WIDEST_UM = 1.12
# (name, {group: (NMOS width, PMOS width) in um}); a group left out keeps inv_1's widths
NARROW_FEEDBACK = {"master feedback": (0.42, 0.42), "slave feedback": (0.42, 0.42)}
NARROW_SLAVE = {"slave": (0.42, 0.42), "slave feedback": (0.42, 0.42)}
WIDE_OUTPUT = {"output": (1.12, 1.12)}
SIZINGS = (
    ("inv_1", {}),
    ("clock 0.42/0.64", {"clock": (0.42, 0.64)}),
    ("slave RSR 0.42", {"slave": (0.42, 0.42)}),
    ("slave latch 0.42", NARROW_SLAVE),
    ("slave latch 0.42, output N 1.12", {**NARROW_SLAVE, **WIDE_OUTPUT}),
    ("feedback 0.42", NARROW_FEEDBACK),
    ("feedback, slave RSR 0.42", {**NARROW_FEEDBACK, **NARROW_SLAVE}),
    ("feedback, slave RSR 0.42, transfer N 1.12", {**NARROW_FEEDBACK, **NARROW_SLAVE, "transfer": (1.12, 1.12)}),
    ("feedback, slave RSR 0.42, output N 1.12", {**NARROW_FEEDBACK, **NARROW_SLAVE, **WIDE_OUTPUT}),
    ("feedback, slave RSR, input 0.42, output N 1.12", {**NARROW_FEEDBACK, **NARROW_SLAVE, **WIDE_OUTPUT, "input": (0.42, 0.42)}),
)


def sized_netlist(text, widths):
    """The netlist with each named device at its new width in um."""
    for width in widths.values():
        if not NARROWEST_UM <= width <= WIDEST_UM:
            raise CharacteriseError(f"width {width:g} um is outside {NARROWEST_UM:g} to {WIDEST_UM:g} um")
    done = set()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in widths:
            line, count = re.subn(r"\bw=\S+", f"w={widths[words[0]]:g}u", line)
            if count != 1:
                raise CharacteriseError(f"{words[0]}: no single w= on its line")
            done.add(words[0])
        lines.append(line)
    absent = sorted(set(widths) - done)
    if absent:
        raise CharacteriseError(f"no device {', '.join(absent)} in the netlist")
    return "\n".join(lines) + "\n"


def sizing_widths(groups):
    widths = {}
    for group, devices in GROUPS.items():
        nmos, pmos = groups.get(group, INV_1)
        for device in devices:
            widths[device] = nmos if device.startswith("XMN") else pmos
    return widths


def run_all(jobs, corner, pdk_root, setups, workers_count):
    """Measures each (label, flip-flop, folder) in a pool; returns {label: DataToOutput or error text}."""
    results = {}
    with ProcessPoolExecutor(max_workers=workers_count) as pool:
        futures = [(label, pool.submit(measure, flipflop, corner, pdk_root, folder, setups))
                   for label, flipflop, folder in jobs]
        for label, future in futures:
            try:
                results[label] = future.result()
            except CharacteriseError as error:
                results[label] = str(error)
    return results


def figure_line(label, result):
    return (f"{label:48} {result.rise.delay_ns * 1e3:7.1f} {result.rise.setup_ns * 1e3:6.0f}"
            f" {result.fall.delay_ns * 1e3:7.1f} {result.fall.setup_ns * 1e3:6.0f}"
            f" {result.worse * 1e3:7.1f} {result.worse_edge}")


def heading(corner):
    return [f"D-to-Q at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), CLK and D slew"
            f" {SLEW_NS * 1e3:g} ps (20 to 80 %), Q load {LOAD_PF * 1e3:g} fF, on the schematic netlists;"
            f" each least D-to-Q with the setup time at which it was found, in ps",
            f"{'cell':48} {'rise':>7} {'setup':>6} {'fall':>7} {'setup':>6} {'worse':>7}"]


def compare(out, corner, pdk_root, setups, workers_count):
    ours = FlipFlop(OURS[0], Path(OURS[1]))
    kit = FlipFlop(KIT, Path(pdk_root, KIT_NETLIST), tied=(("RESET_B", 1),))
    results = run_all([(item.name, item, out / item.name) for item in (ours, kit)], corner, pdk_root, setups,
                      workers_count)
    failed = [f"error: {text}" for text in results.values() if isinstance(text, str)]
    if failed:
        return failed, False
    ratio = results[ours.name].worse / results[kit.name].worse
    met = ratio <= TARGET_RATIO
    lines = heading(corner) + [figure_line(name, results[name]) for name in (ours.name, kit.name)]
    lines += [f"ratio of the worse D-to-Q, ours to the kit's: {ratio:.2f} (target at most {TARGET_RATIO:g},"
              f" {'met' if met else 'missed'})"]
    return lines, True


def sizings(out, corner, pdk_root, setups, workers_count):
    try:
        cell = read_schematic(OURS[1], OURS[0])
    except SchematicError as error:
        raise CharacteriseError(str(error)) from None
    own = {device.name: device.width / 1000 for device in cell.devices}
    text = Path(OURS[1]).read_text()
    jobs, labels = [], {}
    for number, (label, groups) in enumerate(SIZINGS):
        widths = sizing_widths(groups)
        folder = out / "sizing" / f"{number}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / f"{OURS[0]}.spice"
        netlist.write_text(sized_netlist(text, widths))
        jobs.append((label, FlipFlop(OURS[0], netlist), folder))
        labels[label] = f"{label} *" if widths == own else label
    results = run_all(jobs, corner, pdk_root, setups, workers_count)
    lines = heading(corner)
    for label, _, _ in jobs:
        result = results[label]
        lines.append(f"{labels[label]:48} error: {result}" if isinstance(result, str) else figure_line(labels[label], result))
    lines.append(f"* the widths of {OURS[1]}")
    return lines, all(not isinstance(result, str) for result in results.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhcells.characterise.flipflop")
    parser.add_argument("--out", default="build/dff-compare")
    parser.add_argument("--limits", default="signoff/central.limits.toml", help="the locked file that names the corners")
    parser.add_argument("--first", type=float, default=FIRST_SETUP_NS, help="shortest setup time swept, ns")
    parser.add_argument("--last", type=float, default=LAST_SETUP_NS, help="longest setup time swept, ns")
    parser.add_argument("--step", type=float, default=SETUP_STEP_NS, help="setup step, ns")
    parser.add_argument("--sizings", action="store_true", help="our flip-flop at each sizing of the study, no kit cell")
    parser.add_argument("--jobs", type=int, default=min(2, workers()))
    args = parser.parse_args(argv)

    began = time.time()
    out = Path(args.out)
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CharacteriseError("PDK_ROOT is not set")
        typical = [corner for corner in read_corners(args.limits) if corner.process == "tt"]
        if len(typical) != 1:
            raise CharacteriseError(f"{args.limits}: needs exactly one tt corner, has {len(typical)}")
        setups = setup_sweep(args.first, args.last, args.step)
        run = sizings if args.sizings else compare
        lines, passed = run(out, typical[0], pdk_root, setups, max(1, args.jobs))
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines.append(f"setup swept from {setups[0]:g} to {setups[-1]:g} ns in steps of {args.step:g} ns;"
                 f" {time.time() - began:.0f} s wall")
    text = "\n".join(lines) + "\n"
    print(text, end="", file=sys.stdout if passed else sys.stderr)
    if not passed:
        return 1
    report = out / ("sizings.txt" if args.sizings else "report.txt")
    write_whole(report, text)
    print(f"wrote {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
