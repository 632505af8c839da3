"""The ngspice deck of one job: one cell at one corner, every point of its grid."""

from dataclasses import dataclass, field

from . import CharacteriseError
from .logic import states
from .setup import CAPACITANCE_POINT, DELAY_THRESHOLD, LOADS_PF, SLEW_LOWER, SLEW_UPPER, SLEWS_NS

START_NS = 0.05
SETTLE_NS = 0.3
# Each window lasts long enough for a weak output to settle into the largest load: 80 kOhm
# is several time constants of our slowest _1 output at ss, and the settle check below
# fails the job if that ever stops being true.
SETTLE_OHMS = 80e3
SETTLED_SHARE = 0.01
OPPOSITE = {"rise": "fall", "fall": "rise"}

# A three-state output floats in the operating point, is held at the other rail through a switch
# from HOLD_NS and let go at RELEASE_NS, before the enabling input starts to move. Its floating inner
# nodes keep the state of that operating point, as in signoff's own runs. The disable delay ends when
# the current that the cell drives into the output, held at the other rail, has fallen to
# RELEASED_SHARE of its value before the edge.
HOLD_NS = START_NS / 10
# The extracted tinv's Z drifts back about 3 mV/ps once let go at 1 fF, so the switch opens only 4 ps
# before the ramp; released at half the start time, Z had moved 13 mV (1.1 %) by then.
RELEASE_NS = START_NS * 0.9
RELEASED_SHARE = 0.1
HOLD_MODEL = ".model sw_hold sw vt=0.5 vh=0 ron=1 roff=1e15"


@dataclass(frozen=True)
class Setup:
    """One input switching with the others held: the outputs that follow it and how."""
    related: str
    side: tuple
    edges: tuple  # (output, edge of the output while the input rises) pairs
    enables: tuple = ()  # (output, level it is driven to) pairs of three-state outputs that the input turns on
    first_rising: bool = True  # the enabling edge comes first, so the input may start high

    @property
    def side_state(self):
        return dict(self.side)


@dataclass
class Window:
    key: str
    setup: int
    point: tuple
    rising: bool
    start: float
    end: float
    first: bool = True


@dataclass
class Drive:
    """A ramp forced onto a three-state output while its driver is off."""
    key: str
    output: str
    state: dict
    rising: bool
    start: float
    end: float


@dataclass
class Job:
    cell: object
    corner: object
    setups: list
    leak_states: list
    windows: list = field(default_factory=list)
    releases: list = field(default_factory=list)
    drives: list = field(default_factory=list)
    lines: list = field(default_factory=list)


def arc_setups(cell):
    setups = []
    for related in cell.inputs:
        others = [pin for pin in cell.inputs if pin != related]
        for side in states(others):
            low_state, high_state = {**side, related: 0}, {**side, related: 1}
            edges, enables, rising_enables = [], [], set()
            for output in cell.outputs:
                function = cell.functions[output]
                on_low, on_high = cell.drives(output, low_state), cell.drives(output, high_state)
                if on_low and on_high:
                    low, high = function.value(low_state), function.value(high_state)
                    if low != high:
                        edges.append((output, "rise" if high else "fall"))
                elif on_low != on_high:
                    enables.append((output, function.value(high_state if on_high else low_state)))
                    rising_enables.add(on_high)
            if len(rising_enables) > 1:
                raise CharacteriseError(f"{cell.name}: {related} enables one output on the edge that disables another")
            if edges or enables:
                setups.append(Setup(related, tuple(side.items()), tuple(edges), tuple(enables),
                                    rising_enables != {False}))
    return setups


def window_edges(setup, rising, first):
    """(output, edge, timing type) of every output that makes an edge in a window."""
    found = [(output, edge if rising else OPPOSITE[edge], "combinational") for output, edge in setup.edges]
    if first:
        found += [(output, "rise" if level else "fall", "three_state_enable") for output, level in setup.enables]
    return found


def _number(value):
    return f"{value:.6g}"


def window_length(slew_ns, load_pf):
    ramp = slew_ns / (SLEW_UPPER - SLEW_LOWER)
    return ramp + SETTLE_NS + SETTLE_OHMS * load_pf * 1e-3


def time_step(slew_ns, load_pf):
    """Largest time step of a transient, in ns."""
    # A light load gives a fast output edge even under a slow ramp, and ngspice's own step control
    # let those slews come out 2 to 5 ps long, so the step shrinks with the load as well.
    ramp = slew_ns / (SLEW_UPPER - SLEW_LOWER)
    return min(ramp / 5, 0.02, 0.002 + 0.1 * load_pf)


def _transient(slew, load):
    """Parameter lines and run line of one transient, and its edge times in ns."""
    ramp = slew / (SLEW_UPPER - SLEW_LOWER)
    length = window_length(slew, load)
    t1 = START_NS
    t2 = t1 + length
    stop = t2 + length
    # the run goes a little past the last window, so that its end is inside the data
    run_to = stop + 0.01
    step = time_step(slew, load)
    lines = [f"alterparam p_load={_number(load)}p", f"alterparam p_t1={_number(t1)}n",
             f"alterparam p_t1r={_number(t1 + ramp)}n", f"alterparam p_t2={_number(t2)}n",
             f"alterparam p_t2r={_number(t2 + ramp)}n", "reset",
             f"tran {_number(step)}n {_number(run_to)}n 0 {_number(step)}n"]
    return lines, (t1, t2, stop, run_to)


def _hold_lines(cell, held, free_ns=RELEASE_NS):
    """Hold switch settings: `held` maps each held output to the (start, end) level of its source."""
    lines = []
    for index, output in enumerate(cell.three_state):
        low, high = held.get(output, (0.0, 0.0))
        lines += [f"alterparam p_hold{index}={1 if output in held else 0}",
                  f"alterparam p_free{index}={_number(free_ns)}n", f"alterparam p_freed{index}={_number(free_ns + 0.001)}n",
                  f"alterparam p_plo{index}={_number(low)}", f"alterparam p_phi{index}={_number(high)}"]
    return lines


def build_job(cell, corner, pdk_root):
    if not cell.has_logic:
        raise CharacteriseError(f"{cell.name} has no outputs to characterise")
    setups = arc_setups(cell)
    if not setups:
        raise CharacteriseError(f"{cell.name}: no input changes any output")
    job = Job(cell, corner, setups, list(states(cell.inputs)))
    vdd = corner.vdd
    inputs = {pin: index for index, pin in enumerate(cell.inputs)}
    held = list(cell.three_state)

    # circuit
    lines = [f"* {cell.name} at {corner.name}: leakage, arcs, energy and input charge",
             *corner.model_lines(pdk_root),
             f".temp {_number(corner.temp)}",
             f".param vdd={_number(vdd)} p_load=1e-15 p_t1=0 p_t1r=0 p_t2=0 p_t2r=0",
             ".param " + " ".join(f"p_dc{index}=0 p_lo{index}=0 p_hi{index}=0" for index in inputs.values())]
    if held:
        lines.append(".param " + " ".join(f"p_hold{index}=0 p_free{index}=1e-9 p_freed{index}=2e-9 p_plo{index}=0 p_phi{index}=0"
                                          for index in range(len(held))))
    lines += [f".include {cell.netlist.resolve()}",
              "vvdd VDD 0 {vdd}",
              "vvss VSS 0 0"]
    for pin, index in inputs.items():
        lines.append(f"v_{pin} {pin} 0 dc {{p_dc{index}}} pwl(0 {{p_lo{index}}} {{p_t1}} {{p_lo{index}}} {{p_t1r}} {{p_hi{index}}}"
                     f" {{p_t2}} {{p_hi{index}}} {{p_t2r}} {{p_lo{index}}})")
    for output in cell.outputs:
        lines.append(f"c_{output} {output} 0 {{p_load}}")
    # the hold switch of a three-state output: open for leakage, closed to precharge, clamp or drive it
    for index, output in enumerate(held):
        lines += [f"v_hold_{output} hold_{output} 0 dc 0 pwl(0 0 {_number(HOLD_NS)}n 0 {_number(HOLD_NS + 0.001)}n {{p_hold{index}}}"
                  f" {{p_free{index}}} {{p_hold{index}}} {{p_freed{index}}} 0)",
                  f"v_pre_{output} pre_{output} 0 dc {{p_plo{index}}} pwl(0 {{p_plo{index}}} {{p_t1}} {{p_plo{index}}} {{p_t1r}}"
                  f" {{p_phi{index}}} {{p_t2}} {{p_phi{index}}} {{p_t2r}} {{p_plo{index}}})",
                  f"s_hold_{output} pre_{output} {output} hold_{output} 0 sw_hold"]
    if held:
        # Trapezoidal integration rings on an output clamped through the hold switch, whose time
        # constant is far below any step; gear does not, and signoff's own re-simulation uses it too.
        lines += [HOLD_MODEL, ".option method=gear"]
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines.append(".control")

    # leakage in every input state
    for number, state in enumerate(job.leak_states):
        for pin, level in state.items():
            lines.append(f"alterparam p_dc{inputs[pin]}={_number(vdd * level)}")
        lines += ["reset", "op", f"let leak_{number}_vdd = -i(vvdd)", f"print leak_{number}_vdd"]
        for pin, index in inputs.items():
            lines += [f"let leak_{number}_{index} = -i(v_{pin})", f"print leak_{number}_{index}"]

    def input_lines(setup):
        found = []
        for pin, index in inputs.items():
            if pin == setup.related:
                low, high = (0.0, vdd) if setup.first_rising else (vdd, 0.0)
            else:
                low = high = vdd * setup.side_state[pin]
            # the DC value matches the start of the ramp, whichever one ngspice takes for the initial point
            found.append(f"alterparam p_dc{index}={_number(low)}")
            found.append(f"alterparam p_lo{index}={_number(low)}")
            found.append(f"alterparam p_hi{index}={_number(high)}")
        return found

    def other_rail(level):
        return vdd * (1 - level)

    # one transient for each setup and grid point: the input rises, then falls, or the other way
    # round where falling enables
    half = DELAY_THRESHOLD * vdd
    for number, setup in enumerate(setups):
        lines += input_lines(setup)
        if held:
            lines += _hold_lines(cell, {output: (other_rail(level),) * 2 for output, level in setup.enables})
        for i, slew in enumerate(SLEWS_NS):
            for j, load in enumerate(LOADS_PF):
                run, (t1, t2, stop, _) = _transient(slew, load)
                lines += run
                for rising, start, end, first in ((setup.first_rising, t1, t2, True),
                                                  (not setup.first_rising, t2, stop, False)):
                    key = f"{number}_{i}_{j}_{'r' if rising else 'f'}"
                    job.windows.append(Window(key, number, (i, j), rising, start * 1e-9, end * 1e-9, first))
                    at = f"td={_number(start)}n"
                    edge = "rise" if rising else "fall"
                    lines += [f"meas tran e_{key} integ i(vvdd) from={_number(start)}n to={_number(end)}n",
                              f"meas tran q_{key} integ i(v_{setup.related}) from={_number(start)}n to={_number(end)}n"]
                    for output, out_edge, timing_type in window_edges(setup, rising, first):
                        first_share, second_share = (SLEW_LOWER, SLEW_UPPER) if out_edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
                        lines += [f"meas tran d_{key}_{output} trig v({setup.related}) val={_number(half)} {at} {edge}=1"
                                  f" targ v({output}) val={_number(half)} {at} {out_edge}=1",
                                  f"meas tran s_{key}_{output} trig v({output}) val={_number(first_share * vdd)} {at} {out_edge}=1"
                                  f" targ v({output}) val={_number(second_share * vdd)} {at} {out_edge}=1",
                                  f"meas tran v_{key}_{output} find v({output}) at={_number(end)}n"]
                        if timing_type == "three_state_enable":
                            lines.append(f"meas tran b_{key}_{output} find v({output}) at={_number(start)}n")

    # disable delays: each enabled output is clamped at its other rail, and the load plays no part
    for number, setup in enumerate(setups):
        if not setup.enables:
            continue
        lines += input_lines(setup)
        for i, slew in enumerate(SLEWS_NS):
            load = LOADS_PF[0]
            run, (t1, t2, stop, run_to) = _transient(slew, load)
            lines += _hold_lines(cell, {output: (other_rail(level),) * 2 for output, level in setup.enables},
                                 free_ns=run_to + 1)
            lines += run
            rising = not setup.first_rising
            key = f"{number}_{i}_x"
            job.releases.append(Window(key, number, (i, 0), rising, t2 * 1e-9, stop * 1e-9, False))
            for output, _ in setup.enables:
                name = f"{key}_{output}"
                lines += [f"meas tran x_{name} find i(v_pre_{output}) at={_number(t2)}n",
                          f"let h_{name} = {_number(RELEASED_SHARE)} * x_{name}",
                          f"meas tran d_{name} trig v({setup.related}) val={_number(half)} td={_number(t2)}n"
                          f" {'rise' if rising else 'fall'}=1 targ i(v_pre_{output}) val=h_{name} td={_number(t2)}n cross=last",
                          f"meas tran y_{name} find i(v_pre_{output}) at={_number(stop)}n"]

    # output capacitance: a ramp forced onto each three-state output in every state that turns its driver off
    i, j = CAPACITANCE_POINT
    for index, output in enumerate(held):
        for number, state in enumerate(states(cell.inputs)):
            if cell.drives(output, state):
                continue
            for pin, pin_index in inputs.items():
                level = _number(vdd * state[pin])
                lines += [f"alterparam p_dc{pin_index}={level}", f"alterparam p_lo{pin_index}={level}",
                          f"alterparam p_hi{pin_index}={level}"]
            run, (t1, t2, stop, run_to) = _transient(SLEWS_NS[i], LOADS_PF[j])
            lines += _hold_lines(cell, {output: (0.0, vdd)}, free_ns=run_to + 1)
            lines += run
            for rising, start, end in ((True, t1, t2), (False, t2, stop)):
                key = f"z{index}_{number}_{'r' if rising else 'f'}"
                job.drives.append(Drive(key, output, state, rising, start * 1e-9, end * 1e-9))
                lines.append(f"meas tran {key} integ i(v_pre_{output}) from={_number(start)}n to={_number(end)}n")
    lines += [".endc", ".end", ""]
    job.lines = lines
    return job


def expected_keys(job):
    keys = []
    for number in range(len(job.leak_states)):
        keys += [f"leak_{number}_vdd"] + [f"leak_{number}_{index}" for index in range(len(job.cell.inputs))]
    for window in job.windows:
        keys += [f"e_{window.key}", f"q_{window.key}"]
        for output, _, timing_type in window_edges(job.setups[window.setup], window.rising, window.first):
            keys += [f"{kind}_{window.key}_{output}" for kind in ("d", "s", "v")]
            if timing_type == "three_state_enable":
                keys.append(f"b_{window.key}_{output}")
    for window in job.releases:
        for output, _ in job.setups[window.setup].enables:
            keys += [f"{kind}_{window.key}_{output}" for kind in ("x", "d", "y")]
    keys += [drive.key for drive in job.drives]
    return keys
