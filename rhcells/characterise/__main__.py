"""Command line: python -m rhcells.characterise [CELL ...]"""

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import CharacteriseError, write_whole
from .deck import build_job
from .liberty import LIBRARY_PREFIX, library_name, library_text
from .run import figures, run_deck
from .setup import cell_info, read_corners, workers
from .verilog import verilog_text
from ..build import BuildError, SOLVED, cell_names, read_status
from ..libertyfile import LibertyError
from ..platform import PlatformError, library_cells

VERILOG_NAME = "rh_sg13g2.v"


def run_job(job, folder, pdk_root):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text("\n".join(job.lines))
    values, cpu = run_deck(deck, folder, pdk_root)
    result = figures(job, values, deck)
    result.cpu_seconds = cpu
    return result


def solved_cells(cells_dir, out, listed):
    """The listed cells that solved, the listed ones that did not, and the cells of cells_dir not listed."""
    known = cell_names(cells_dir)
    missing = [name for name in listed if name not in known]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)}: listed for characterisation but not in {cells_dir}")
    names, unsolved = [], []
    for name in known:
        if name not in listed:
            continue
        status = read_status(Path(out) / "gds" / f"{name}.status")
        (names if status["status"] in SOLVED else unsolved).append(name)
    return names, unsolved, [name for name in known if name not in listed]


def characterise(names, cells_dir, out, limits, pdk_root, jobs):
    # a stale view must not survive a failed run, whatever stops it
    out = Path(out)
    for path in (out / "lib").glob(f"{LIBRARY_PREFIX}*.lib"):
        path.unlink()
    (out / "verilog" / VERILOG_NAME).unlink(missing_ok=True)

    corners = read_corners(limits)
    typical = [corner for corner in corners if corner.process == "tt"]
    if len(typical) != 1:
        raise CharacteriseError(f"{limits}: needs exactly one tt corner for the Verilog, has {len(typical)}")
    cells = [cell_info(name, cells_dir, out / "lef", out / "extracted") for name in names]
    work = [(build_job(cell, corner, pdk_root), out / "characterise" / corner.name / cell.name)
            for corner in corners for cell in cells if cell.has_logic]

    results, failures = {}, []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [(job, pool.submit(run_job, job, folder, pdk_root)) for job, folder in work]
        for job, future in futures:
            try:
                result = future.result()
            except CharacteriseError as error:
                failures.append((job.corner.name, str(error)))
                continue
            results[(job.corner.name, job.cell.name)] = result
            print(f"{job.cell.name} at {job.corner.name}: {sum(line.startswith('tran ') for line in job.lines)} transients, "
                  f"{result.cpu_seconds:.1f} s CPU", flush=True)

    failed_corners = {corner for corner, _ in failures}
    for corner, message in failures:
        print(f"error: {message}", file=sys.stderr)
    for corner in corners:
        if corner.name in failed_corners:
            print(f"error: no Liberty for {corner.name}", file=sys.stderr)
            continue
        figures_by_cell = {name: result for (corner_name, name), result in results.items() if corner_name == corner.name}
        path = out / "lib" / f"{library_name(corner)}.lib"
        write_whole(path, library_text(corner, cells, figures_by_cell))
        print(f"wrote {path}")
    if typical[0].name in failed_corners:
        return 1
    path = out / "verilog" / VERILOG_NAME
    write_whole(path, verilog_text(out / "lib" / f"{library_name(typical[0])}.lib", cells))
    print(f"wrote {path}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhcells.characterise")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: the solved cells of --configuration)")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--out", default="build")
    parser.add_argument("--limits", default="signoff/central.limits.toml", help="the locked file that names the corners")
    parser.add_argument("--configuration", default="signoff/central.toml",
                        help="the sign-off configuration whose cells are characterised when none are named")
    parser.add_argument("--jobs", type=int, default=workers())
    args = parser.parse_args(argv)

    start = time.time()
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise CharacteriseError("PDK_ROOT is not set")
        names = args.cells
        if not names:
            try:
                listed = library_cells(args.configuration)
            except PlatformError as error:
                raise CharacteriseError(str(error)) from None
            names, unsolved, others = solved_cells(args.cells_dir, args.out, listed)
            if unsolved:
                print(f"unsolved, not characterised: {', '.join(unsolved)}")
            if others:
                print(f"not in {args.configuration}, not characterised: {', '.join(others)}")
        code = characterise(names, args.cells_dir, args.out, args.limits, pdk_root, max(1, args.jobs))
    except (CharacteriseError, LibertyError, BuildError) as error:
        print(f"error: {error}", file=sys.stderr)
        code = 1
    print(f"characterisation: {time.time() - start:.0f} s wall")
    return code


if __name__ == "__main__":
    sys.exit(main())
