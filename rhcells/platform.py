"""Writes the ORFS platform of our cells to build/platform."""

import argparse
import re
import shutil
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from .libertyfile import LibertyError, read_library

SITE = "RhCoreSite"
LIBRARY = "rh_sg13g2"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SOURCES = ("config.mk", "make_tracks.tcl", "pdn.tcl", "setRC.tcl", "fastroute.tcl")
# statements of our LEF and their least and most values
STATEMENTS = {"VERSION": (1, 1), "BUSBITCHARS": (1, 1), "DIVIDERCHAR": (1, 1), "CLASS": (1, 2), "ORIGIN": (2, 2),
              "FOREIGN": (1, 3), "SIZE": (3, 3), "SYMMETRY": (1, 3), "SITE": (1, 1), "DIRECTION": (1, 1),
              "USE": (1, 1), "SHAPE": (1, 1), "LAYER": (1, 1), "RECT": (4, 4), "POLYGON": (6, None)}
NUMERIC = {"ORIGIN", "RECT", "POLYGON"}
# block lines and their word counts
BLOCKS = {"MACRO": 2, "SITE": 2, "PIN": 2, "PORT": 1, "OBS": 1, "END": 2}
# cell names end in their drive, which keeps the library name rh_sg13g2 out
CELL_NAME = re.compile(r"\brh_[a-z0-9_]*_[0-9]+\b")


class PlatformError(RuntimeError):
    pass


def library_cells(configuration):
    path = Path(configuration)
    if not path.exists():
        raise PlatformError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
        cells = data["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlatformError(f"{path}: no [library] cells list ({error})") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(name, str) for name in cells):
        raise PlatformError(f"{path}: [library] cells must be a list of names")
    return list(cells)


def lef_statements(path):
    """Splits a LEF file into statements, each a list of words and whether it opens, closes or is
    plain, and checks that every block is closed."""
    path = Path(path)
    if not path.exists():
        raise PlatformError(f"{path}: no such LEF file")
    statements = []
    words = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split("#", 1)[0].replace(";", " ; ").split()
        if not tokens:
            continue
        if not words and tokens[0] in BLOCKS and ";" not in tokens:
            kind = "close" if tokens[0] == "END" else "open"
            if len(tokens) > 2 or (kind == "open" and len(tokens) != BLOCKS[tokens[0]]):
                raise PlatformError(f"{path}:{number}: cannot read '{line.strip()}'")
            statements.append((tokens, kind))
            continue
        for token in tokens:
            if token != ";":
                words.append(token)
            elif words:
                statements.append((words, "plain"))
                words = []
            else:
                raise PlatformError(f"{path}:{number}: empty statement")
    if words:
        raise PlatformError(f"{path}: statement not ended: {' '.join(words)}")
    for words, kind in statements:
        if kind == "plain":
            check_statement(path, words)

    open_blocks = []
    for words, kind in statements:
        if kind == "open":
            open_blocks.append(words[-1])
        elif kind == "close":
            if words[1:] == ["LIBRARY"]:
                if open_blocks:
                    raise PlatformError(f"{path}: END LIBRARY inside {open_blocks[-1]}")
                continue
            expected = open_blocks[-1] if open_blocks else None
            closes = words[1] if len(words) == 2 else None
            if expected is None or (closes or expected) != expected or (closes is None) != (expected in ("PORT", "OBS")):
                raise PlatformError(f"{path}: '{' '.join(words)}' does not close {expected or 'any block'}")
            open_blocks.pop()
    if open_blocks:
        raise PlatformError(f"{path}: {open_blocks[-1]} is not closed")
    if not statements or statements[-1][0] != ["END", "LIBRARY"]:
        raise PlatformError(f"{path}: no END LIBRARY")
    return [words for words, kind in statements if kind != "close"]


def check_statement(path, words):
    """A statement must have a keyword that our LEF uses, with its count of values."""
    keyword, values = words[0], words[1:]
    if keyword not in STATEMENTS:
        raise PlatformError(f"{path}: unknown statement '{' '.join(words)}'")
    least, most = STATEMENTS[keyword]
    if len(values) < least or (most is not None and len(values) > most):
        raise PlatformError(f"{path}: cannot read '{' '.join(words)}'")
    if keyword in NUMERIC:
        try:
            [float(value) for value in values]
        except ValueError:
            raise PlatformError(f"{path}: not a number in '{' '.join(words)}'") from None


def check_cell_lef(path, name):
    statements = lef_statements(path)
    macros = [words[1] for words in statements if words[0] == "MACRO"]
    if macros != [name]:
        raise PlatformError(f"{path}: holds macros {macros}, expected {name}")
    sizes = [words for words in statements if words[0] == "SIZE"]
    sites = [words for words in statements if words[0] == "SITE" and len(words) == 2]
    if len(sizes) != 1 or len(sizes[0]) != 4 or sizes[0][2] != "BY":
        raise PlatformError(f"{path}: no SIZE w BY h")
    try:
        width, height = float(sizes[0][1]), float(sizes[0][3])
    except ValueError:
        raise PlatformError(f"{path}: SIZE is not a number: {' '.join(sizes[0])}") from None
    if abs(height - 5.04) > 1e-6 or abs(width / 0.48 - round(width / 0.48)) > 1e-6 or width <= 0:
        raise PlatformError(f"{path}: {width} x {height} um is not a whole number of {SITE} sites")
    if [words[1] for words in sites] != [SITE]:
        raise PlatformError(f"{path}: not on {SITE}")
    pins = {words[1] for words in statements if words[0] == "PIN"}
    if not {"VDD", "VSS"} <= pins:
        raise PlatformError(f"{path}: VDD or VSS pin missing")
    return macro_text(path, name)


def macro_text(path, name):
    lines = Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == ["MACRO", name]]
    ends = [index for index, line in enumerate(lines) if line.split() == ["END", name]]
    return "\n".join(lines[starts[0]:ends[-1] + 1])


def site_text(path):
    statements = lef_statements(path)
    if not any(words == ["SITE", SITE] for words in statements):
        raise PlatformError(f"{path}: no SITE {SITE}")
    lines = Path(path).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split() == ["SITE", SITE])
    end = next(index for index, line in enumerate(lines) if line.split() == ["END", SITE])
    return "\n".join(lines[start:end + 1])


def check_liberty(path, cells):
    try:
        library = read_library(path)
    except LibertyError as error:
        raise PlatformError(str(error)) from None
    found = {cell.args[0] for cell in library.all("cell") if cell.args}
    missing = [name for name in cells if name not in found]
    if missing:
        raise PlatformError(f"{path}: no Liberty for {', '.join(missing)}")


def merge_layouts(folder, cells):
    """One layout of every cell's GDS, each of which must hold its cell; no other top cell."""
    merged = kdb.Layout()
    for name in cells:
        path = folder / f"{name}.gds"
        if not path.exists():
            raise PlatformError(f"{path}: no layout for {name}")
        try:
            merged.read(str(path))
        except RuntimeError as error:
            raise PlatformError(f"{path}: unreadable ({error})") from None
        if merged.cell(name) is None:
            raise PlatformError(f"{path}: no cell {name}")
    for top in merged.top_cells():
        if top.name not in cells:
            raise PlatformError(f"{folder}: stray top cell {top.name}")
    return merged


def named_cells(text):
    return set(CELL_NAME.findall(text))


def write(build, sources, configuration, out):
    build, sources, out = Path(build), Path(sources), Path(out)
    # a platform of older views must not outlive a failed write
    shutil.rmtree(out, ignore_errors=True)
    cells = library_cells(configuration)

    # every view of every listed cell, before anything is written
    macros = [check_cell_lef(build / "lef" / f"{name}.lef", name) for name in cells]
    site = build / "lef" / "rh_site.lef"
    if not site.exists():
        raise PlatformError(f"{site}: no site LEF")
    site_block = site_text(site)
    libraries = [build / "lib" / f"{LIBRARY}_{corner}.lib" for corner in CORNERS]
    for path in libraries:
        check_liberty(path, cells)

    # one GDS of every cell, as the flow's merge reads it
    merged = merge_layouts(build / "gds", cells)
    for source in SOURCES:
        if not (sources / source).exists():
            raise PlatformError(f"{sources / source}: platform source missing")
        unknown = sorted(named_cells((sources / source).read_text()) - set(cells))
        if unknown:
            raise PlatformError(f"{sources / source}: names {', '.join(unknown)}, "
                                f"which {configuration} does not list")

    # written aside and moved in whole
    part = out.with_name(out.name + ".part")
    shutil.rmtree(part, ignore_errors=True)
    for folder in ("lef", "lib", "gds"):
        (part / folder).mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(sources / source, part / source)
    lef = [f"# Generated by rhcells.platform from the LEF of {', '.join(cells)}.",
           "VERSION 5.8 ;", site_block, *macros, "END LIBRARY", ""]
    (part / "lef" / f"{LIBRARY}.lef").write_text("\n".join(lef))
    for path in libraries:
        shutil.copy(path, part / "lib" / path.name)
    merged.write(str(part / "gds" / f"{LIBRARY}.gds"))

    part.rename(out)
    return cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--sources", default="platform")
    parser.add_argument("--configuration", default="signoff/central.toml")
    parser.add_argument("--out", default="build/platform")
    args = parser.parse_args()
    try:
        cells = write(args.build, args.sources, args.configuration, args.out)
    except PlatformError as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    print(f"platform: {args.out} with {len(cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
