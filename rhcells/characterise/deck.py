"""The ngspice deck of one job: one cell at one corner, every point of its grid."""

from dataclasses import dataclass, field

from . import CharacteriseError
from .logic import states
from .setup import DELAY_THRESHOLD, LOADS_PF, SLEW_LOWER, SLEW_UPPER, SLEWS_NS

START_NS = 0.05
SETTLE_NS = 0.3
# Each window lasts long enough for a weak output to settle into the largest load: 80 kOhm
# is several time constants of our slowest _1 output at ss, and the settle check below
# fails the job if that ever stops being true.
SETTLE_OHMS = 80e3
SETTLED_SHARE = 0.01
OPPOSITE = {"rise": "fall", "fall": "rise"}


@dataclass(frozen=True)
class Setup:
    """One input switching with the others held: the outputs that follow it and how."""
    related: str
    side: tuple
    edges: tuple  # (output, edge of the output while the input rises) pairs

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


@dataclass
class Job:
    cell: object
    corner: object
    setups: list
    leak_states: list
    windows: list = field(default_factory=list)
    lines: list = field(default_factory=list)


def arc_setups(cell):
    setups = []
    for related in cell.inputs:
        others = [pin for pin in cell.inputs if pin != related]
        for side in states(others):
            edges = []
            for output in cell.outputs:
                function = cell.functions[output]
                low = function.value({**side, related: 0})
                high = function.value({**side, related: 1})
                if low != high:
                    edges.append((output, "rise" if high else "fall"))
            if edges:
                setups.append(Setup(related, tuple(side.items()), tuple(edges)))
    return setups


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


def build_job(cell, corner, pdk_root):
    if not cell.has_logic:
        raise CharacteriseError(f"{cell.name} has no outputs to characterise")
    setups = arc_setups(cell)
    if not setups:
        raise CharacteriseError(f"{cell.name}: no input changes any output")
    job = Job(cell, corner, setups, list(states(cell.inputs)))
    vdd = corner.vdd
    inputs = {pin: index for index, pin in enumerate(cell.inputs)}

    # circuit
    lines = [f"* {cell.name} at {corner.name}: leakage, arcs, energy and input charge",
             *corner.model_lines(pdk_root),
             f".temp {_number(corner.temp)}",
             f".param vdd={_number(vdd)} p_load=1e-15 p_t1=0 p_t1r=0 p_t2=0 p_t2r=0",
             ".param " + " ".join(f"p_dc{index}=0 p_lo{index}=0 p_hi{index}=0" for index in inputs.values()),
             f".include {cell.netlist.resolve()}",
             "vvdd VDD 0 {vdd}",
             "vvss VSS 0 0"]
    for pin, index in inputs.items():
        lines.append(f"v_{pin} {pin} 0 dc {{p_dc{index}}} pwl(0 {{p_lo{index}}} {{p_t1}} {{p_lo{index}}} {{p_t1r}} {{p_hi{index}}}"
                     f" {{p_t2}} {{p_hi{index}}} {{p_t2r}} {{p_lo{index}}})")
    for output in cell.outputs:
        lines.append(f"c_{output} {output} 0 {{p_load}}")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines.append(".control")

    # leakage in every input state
    for number, state in enumerate(job.leak_states):
        for pin, level in state.items():
            lines.append(f"alterparam p_dc{inputs[pin]}={_number(vdd * level)}")
        lines += ["reset", "op", f"let leak_{number}_vdd = -i(vvdd)", f"print leak_{number}_vdd"]
        for pin, index in inputs.items():
            lines += [f"let leak_{number}_{index} = -i(v_{pin})", f"print leak_{number}_{index}"]

    # one transient for each setup and grid point: the input rises, then falls
    half = DELAY_THRESHOLD * vdd
    for number, setup in enumerate(setups):
        for pin, index in inputs.items():
            if pin == setup.related:
                low, high = 0.0, vdd
            else:
                low = high = vdd * setup.side_state[pin]
            # the DC value matches the start of the ramp, whichever one ngspice takes for the initial point
            lines.append(f"alterparam p_dc{index}={_number(low)}")
            lines.append(f"alterparam p_lo{index}={_number(low)}")
            lines.append(f"alterparam p_hi{index}={_number(high)}")
        for i, slew in enumerate(SLEWS_NS):
            ramp = slew / (SLEW_UPPER - SLEW_LOWER)
            for j, load in enumerate(LOADS_PF):
                length = window_length(slew, load)
                t1 = START_NS
                t2 = t1 + length
                stop = t2 + length
                # the run goes a little past the last window, so that its end is inside the data
                run_to = stop + 0.01
                step = time_step(slew, load)
                lines += [f"alterparam p_load={_number(load)}p", f"alterparam p_t1={_number(t1)}n",
                          f"alterparam p_t1r={_number(t1 + ramp)}n", f"alterparam p_t2={_number(t2)}n",
                          f"alterparam p_t2r={_number(t2 + ramp)}n", "reset",
                          f"tran {_number(step)}n {_number(run_to)}n 0 {_number(step)}n"]
                for rising, start, end in ((True, t1, t2), (False, t2, stop)):
                    key = f"{number}_{i}_{j}_{'r' if rising else 'f'}"
                    job.windows.append(Window(key, number, (i, j), rising, start * 1e-9, end * 1e-9))
                    at = f"td={_number(start)}n"
                    edge = "rise" if rising else "fall"
                    lines += [f"meas tran e_{key} integ i(vvdd) from={_number(start)}n to={_number(end)}n",
                              f"meas tran q_{key} integ i(v_{setup.related}) from={_number(start)}n to={_number(end)}n"]
                    for output, edge_on_rise in setup.edges:
                        out_edge = edge_on_rise if rising else OPPOSITE[edge_on_rise]
                        first, second = (SLEW_LOWER, SLEW_UPPER) if out_edge == "rise" else (SLEW_UPPER, SLEW_LOWER)
                        lines += [f"meas tran d_{key}_{output} trig v({setup.related}) val={_number(half)} {at} {edge}=1"
                                  f" targ v({output}) val={_number(half)} {at} {out_edge}=1",
                                  f"meas tran s_{key}_{output} trig v({output}) val={_number(first * vdd)} {at} {out_edge}=1"
                                  f" targ v({output}) val={_number(second * vdd)} {at} {out_edge}=1",
                                  f"meas tran v_{key}_{output} find v({output}) at={_number(end)}n"]
    lines += [".endc", ".end", ""]
    job.lines = lines
    return job


def expected_keys(job):
    keys = []
    for number in range(len(job.leak_states)):
        keys += [f"leak_{number}_vdd"] + [f"leak_{number}_{index}" for index in range(len(job.cell.inputs))]
    for window in job.windows:
        keys += [f"e_{window.key}", f"q_{window.key}"]
        for output, _ in job.setups[window.setup].edges:
            keys += [f"{kind}_{window.key}_{output}" for kind in ("d", "s", "v")]
    return keys
