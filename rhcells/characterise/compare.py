"""Our cells beside the kit's inv_1, buf_1 and einvn_2, from the typical Liberty files."""

import argparse
import os
import sys
from pathlib import Path

from . import CharacteriseError
from ..libertyfile import LibertyError, interpolate, read_library

FANOUT = 4
# the fanout-of-4 slew is found by repeated look-up from the smallest index, a fixed number of times
SLEW_PASSES = 12


def _number(group, name):
    try:
        return float(group.attributes[name])
    except KeyError:
        raise CharacteriseError(f"{group.kind} {' '.join(group.args)}: no {name}") from None
    except ValueError:
        raise CharacteriseError(f"{group.kind} {' '.join(group.args)}: cannot read {name}") from None


def fanout_delay(library, cell_name, input_pin="A", output_pin="Y", fanout=FANOUT):
    """Delay of a cell driving `fanout` copies of its own input, with the slew that such a chain settles to.

    Returns (delay, slew, load) in the Liberty's units, with delay and slew the mean of rise and fall.
    """
    cell = library.one("cell", cell_name)
    load = fanout * _number(cell.one("pin", input_pin), "capacitance")
    timings = [timing for timing in cell.one("pin", output_pin).all("timing")
               if timing.attributes.get("related_pin") == input_pin]
    if len(timings) != 1:
        raise CharacteriseError(f"{cell_name}: {len(timings)} arcs from {input_pin} to {output_pin}, not one")
    timing = timings[0]
    first_slew = float(timing.one("rise_transition").attributes["index_1"][0].split(",")[0])
    slew = first_slew
    for _ in range(SLEW_PASSES):
        slew = (interpolate(timing.one("rise_transition"), slew, load) + interpolate(timing.one("fall_transition"), slew, load)) / 2
    delay = (interpolate(timing.one("cell_rise"), slew, load) + interpolate(timing.one("cell_fall"), slew, load)) / 2
    return delay, slew, load


def row(library, cell_name, output_pin="Y"):
    cell = library.one("cell", cell_name)
    delay, slew, load = fanout_delay(library, cell_name, output_pin=output_pin)
    return {"cell": cell_name, "area_um2": _number(cell, "area"), "fo4_ps": delay * 1e3, "slew_ps": slew * 1e3,
            "input_ff": _number(cell.one("pin", "A"), "capacitance") * 1e3,
            "output_ff": _number(cell.one("pin", output_pin), "capacitance") * 1e3 if output_pin == "Z" else None,
            "leakage_pw": _number(cell, "cell_leakage_power")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhcells.characterise.compare")
    parser.add_argument("--ours", default="build/lib/rh_sg13g2_typ_1p20V_25C.lib")
    parser.add_argument("--kit", default=None, help="the kit's typical Liberty (default: under $PDK_ROOT)")
    parser.add_argument("--tristate", action="store_true", help="three-state cells with output Z, beside sg13g2_einvn_2")
    parser.add_argument("--buffer", action="store_true", help="buffers with output X, beside sg13g2_buf_1")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    kit = args.kit or Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    if args.tristate:
        output, reference, names = "Z", "sg13g2_einvn_2", ["rh_tinv_rsr_1"]
    elif args.buffer:
        output, reference, names = "X", "sg13g2_buf_1", ["rh_buf_1"]
    else:
        output, reference, names = "Y", "sg13g2_inv_1", ["rh_inv_stack_1", "rh_inv_rsr_1"]
    names = args.cells or names
    try:
        rows = [row(read_library(args.ours), name, output) for name in names]
        rows.append(row(read_library(kit), reference, output))
    except (CharacteriseError, LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'cell':16} {'area um2':>9} {'FO4 ps':>8} {'slew ps':>8} {'A fF':>7} {'leak pW':>8}"
          + (f" {'Z fF':>7}" if args.tristate else ""))
    for item in rows:
        print(f"{item['cell']:16} {item['area_um2']:9.2f} {item['fo4_ps']:8.1f} {item['slew_ps']:8.1f} "
              f"{item['input_ff']:7.2f} {item['leakage_pw']:8.1f}"
              + (f" {item['output_ff']:7.2f}" if args.tristate else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
