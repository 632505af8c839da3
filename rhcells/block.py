"""Places and routes a block of our cells with OpenROAD-flow-scripts on the platform in build/platform."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from .platform import PlatformError, library_cells

INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+([A-Za-z_\\][^\s(]*)\s*\(")
FILL = "rh_fill_"
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "supply0", "supply1"}

# figures taken from the flow's metrics, by stage log
METRICS = {
    "core_area_um2": ("6_report.json", "finish__design__core__area"),
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "wire_length_um": ("5_2_route.json", "detailedroute__route__wirelength"),
    "vias": ("5_2_route.json", "detailedroute__route__vias"),
}

# pin access of the detailed router, by counter name in its log
ACCESS = {"access_points_generated": "#stdCellGenAp", "access_points_planar": "#stdCellValidPlanarAp",
          "access_points_via": "#stdCellValidViaAp", "pins_without_access": "#stdCellPinNoAp"}

# instances by master and the routed wire length, read from the final database
COUNT_SCRIPT = """\
import sys
import odb
database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
block = database.getChip().getBlock()
micron = block.getDbUnitsPerMicron()
masters = {}
for inst in block.getInsts():
    master = inst.getMaster()
    count, area = masters.get(master.getName(), (0, master.getWidth() * master.getHeight() / micron ** 2))
    masters[master.getName()] = (count + 1, area)
for name, (count, area) in sorted(masters.items()):
    print("master", name, count, area)
length = 0
for net in block.getNets():
    if net.getSigType() not in ("POWER", "GROUND") and net.getWire() is not None:
        length += net.getWire().getLength()
print("wire", length / micron)
"""
# the router's wire length and the database's may differ by patches and pin access, not by more
WIRE_AGREEMENT = 0.05


class BlockError(RuntimeError):
    pass


def netlist_cells(path):
    """Counts the instances of each master in a structural netlist."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{path}: no netlist")
    counts = Counter()
    text = re.sub(r"//.*", "", path.read_text())
    for statement in text.split(";"):
        match = INSTANCE.match(statement)
        if match and match.group(1) not in KEYWORDS:
            counts[match.group(1)] += 1
    if not counts:
        raise BlockError(f"{path}: no cell instances")
    return counts


def check_netlist(netlist, configuration):
    listed = set(library_cells(configuration))
    counts = netlist_cells(netlist)
    unknown = sorted(set(counts) - listed)
    if unknown:
        raise BlockError(f"{netlist}: uses {', '.join(unknown)}, which {configuration} does not list")
    return counts


def flow_environment(block, platform, work, jobs):
    environment = dict(os.environ)
    environment.update({"BLOCK_DIR": str(block.resolve()), "PLATFORM_DIR": str(platform.resolve()),
                        "WORK_HOME": str(work.resolve()), "NUM_CORES": str(jobs), "TMPDIR": "/tmp"})
    return environment


def run_flow(block, platform, work, jobs):
    flow = os.environ.get("FLOW_HOME")
    if not flow or not (Path(flow) / "Makefile").exists():
        raise BlockError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not (platform / "config.mk").exists():
        raise BlockError(f"{platform}: no platform; run python -m rhcells.platform first")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-f", str(Path(flow) / "Makefile"), f"DESIGN_CONFIG={(block / 'config.mk').resolve()}"]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, env=flow_environment(block, platform, work, jobs),
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise BlockError(f"the flow stopped (exit {result.returncode}), see {log}:\n" + "\n".join(tail))


def stage_folder(work, kind, design):
    folders = sorted((work / kind).glob(f"*/{design}/base"))
    if len(folders) != 1:
        raise BlockError(f"{work / kind}: expected one run of {design}, found {len(folders)}")
    return folders[0]


def read_metrics(logs):
    loaded = {}
    for file in sorted({file for file, _ in METRICS.values()}):
        path = logs / file
        try:
            loaded[file] = json.loads(path.read_text())
        except FileNotFoundError:
            raise BlockError(f"{path}: no metrics") from None
        except json.JSONDecodeError as error:
            raise BlockError(f"{path}: unreadable metrics ({error})") from None
        if not isinstance(loaded[file], dict):
            raise BlockError(f"{path}: unreadable metrics (not an object)")
    figures = {}
    for name, (file, key) in METRICS.items():
        value = loaded[file].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BlockError(f"{logs / file}: no figure {key}")
        figures[name] = value
    return figures


def read_access(log):
    """The detailed router's pin access counters, from the last time its log gives them."""
    log = Path(log)
    if not log.exists():
        raise BlockError(f"{log}: no detailed route log")
    figures = {}
    for line in log.read_text().splitlines():
        words = line.split()
        for name, counter in ACCESS.items():
            if len(words) == 3 and words[0] == counter and words[1] == "=":
                try:
                    figures[name] = int(words[2])
                except ValueError:
                    raise BlockError(f"{log}: cannot read '{line.strip()}'") from None
    missing = [counter for name, counter in ACCESS.items() if name not in figures]
    if missing:
        raise BlockError(f"{log}: no pin access counter {', '.join(missing)}")
    return figures


def read_database(odb, work):
    """Instances and area by master, and the signal wire length, of the final database."""
    if not odb.exists():
        raise BlockError(f"{odb}: no final database")
    script = work / "count_masters.py"
    script.write_text(COUNT_SCRIPT)
    result = subprocess.run(["openroad", "-python", "-no_init", "-no_splash", "-exit", str(script), str(odb.resolve())],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockError(f"openroad could not read {odb}:\n{result.stderr[-2000:]}")
    return parse_database(result.stdout, odb)


def parse_database(text, source):
    masters, length = {}, None
    for line in text.splitlines():
        words = line.split()
        try:
            if words[:1] == ["master"] and len(words) == 4:
                masters[words[1]] = (int(words[2]), float(words[3]))
            elif words[:1] == ["wire"] and len(words) == 2:
                length = float(words[1])
        except ValueError:
            raise BlockError(f"{source}: cannot read '{line.strip()}'") from None
    if not masters:
        raise BlockError(f"{source}: no instances")
    if length is None:
        raise BlockError(f"{source}: no wire length")
    return dict(sorted(masters.items())), length


def check_wire_length(router, database):
    if abs(router - database) > WIRE_AGREEMENT * max(router, database):
        raise BlockError(f"the router's wire length ({router:g} um) and the database's ({database:g} um) "
                         f"differ by more than {WIRE_AGREEMENT:.0%}")


def check_kept(netlist_counts, masters):
    """Every instance of the netlist must come through the flow; repair may only add."""
    lost = [f"{count - masters.get(name, (0, 0))[0]} of {count} {name}" for name, count in sorted(netlist_counts.items())
            if masters.get(name, (0, 0))[0] < count]
    if lost:
        raise BlockError(f"the flow removed {', '.join(lost)}")


def logic_figures(masters, core_area):
    """Instances and area of the logic, fill left out, and the core utilisation that they give."""
    instances = sum(count for name, (count, _) in masters.items() if not name.startswith(FILL))
    area = sum(count * unit for name, (count, unit) in masters.items() if not name.startswith(FILL))
    return {"logic_instances": instances, "logic_area_um2": round(area, 4),
            "utilisation": round(area / core_area, 4)}


def summary_text(design, figures, masters):
    """The block's figures as TOML, counts by cell last."""
    lines = [f"# Generated by rhcells.block from the flow's metrics and final database of {design}.",
             f'design = "{design}"']
    for name, value in figures.items():
        lines.append(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    lines.append("")
    lines.append("[instances_by_cell]")
    for master, (count, _) in masters.items():
        lines.append(f"{master} = {count}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", help="folder with config.mk, the netlist and the SDC")
    parser.add_argument("--configuration", default="signoff/central.toml")
    parser.add_argument("--platform", default="build/platform")
    parser.add_argument("--out", default=None, help="run folder (default: build/blocks/NAME)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    block = Path(args.block)
    design = block.name
    work = Path(args.out or f"build/blocks/{design}")
    try:
        counts = check_netlist(block / f"{design}.v", args.configuration)
        run_flow(block, Path(args.platform), work, args.jobs)
        results = stage_folder(work, "results", design)
        logs = stage_folder(work, "logs", design)
        figures = read_metrics(logs)
        figures.update(read_access(logs / "5_2_route.log"))
        masters, length = read_database(results / "6_final.odb", work)
        check_kept(counts, masters)
        check_wire_length(figures["wire_length_um"], length)
        figures["wire_length_database_um"] = round(length, 3)
        figures.update(logic_figures(masters, figures["core_area_um2"]))
    except (BlockError, PlatformError) as error:
        print(f"block {design}: {error}", file=sys.stderr)
        return 1
    summary = summary_text(design, figures, masters)
    (work / "summary.toml").write_text(summary)
    print(summary, end="")
    print(f"netlist instances: {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
