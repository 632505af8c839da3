"""Shared fixtures for the rhcells tests."""

import contextlib
import io
from concurrent.futures import Future
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

# Deterministic counts for the test builds. They are far below the library's
# defaults and only big enough for the small test cells; each width keeps the
# library's count formula.
COUNTS = {"place-limit": 5.0, "route-limit": 5.0, "whole-limit": 5.0, "improve-limit": 0.1, "placements": 4}

SESSION_CELLS = ["tc_inv", "tc_wide_inv", "tc_stack", "tc_narrow", "tc_one_contact", "tc_tight", "tc_fill"]

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
          "Via1": (19, 0), "Metal2": (10, 0)}


class InlinePool:
    """Stands in for a process pool, running each submitted call at once in this process."""

    def __init__(self, max_workers=None):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def submit(self, function, *args):
        future = Future()
        future.set_result(function(*args))
        return future


def count_flags(**counts):
    flags = []
    for key, value in {**COUNTS, **{key.replace("_", "-"): value for key, value in counts.items()}}.items():
        flags += [f"--{key}", str(value)]
    return flags


def run_quietly(main, argv, out):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = main(argv)
    return SimpleNamespace(out=Path(out), code=code, stdout=stdout.getvalue(), stderr=stderr.getvalue())


def run_build(out, names, cells_dir=CASES, jobs=1, explore=False, **counts):
    from rhcells import build

    argv = ["--cells-dir", str(cells_dir), "--out", str(out), "--jobs", str(jobs)] + (["--explore"] if explore else [])
    return run_quietly(build.main, argv + count_flags(**counts) + list(names), out)


def run_exploration(out, names, cells_dir=CASES, **counts):
    """Searches the cells from their least widths under out and writes out/widths.toml."""
    from rhcells import explore

    argv = ["--cells-dir", str(cells_dir), "--out", str(out), "--table", str(Path(out) / "widths.toml"), "--jobs", "1"]
    return run_quietly(explore.main, argv + count_flags(**counts) + list(names), out)


def read_region(path, layer):
    """Every shape of one layer in a GDS file, merged; klayout raises on a missing or garbled file."""
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return kdb.Region()
    return kdb.Region(tops[0].begin_shapes_rec(index)).merged()


@pytest.fixture(scope="session")
def builder():
    return run_build


@pytest.fixture(scope="session")
def region():
    return read_region


@pytest.fixture(scope="session")
def explored(tmp_path_factory):
    """tc_wide_inv searched from its least width, as make explore does, with the tests' counts."""
    return run_exploration(tmp_path_factory.mktemp("explored"), ["tc_wide_inv"])


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The small test cells, built once for the whole session, two cells at a time."""
    return run_build(tmp_path_factory.mktemp("session_build"), SESSION_CELLS, jobs=2)
