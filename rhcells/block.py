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

COUNT_SCRIPT = """\
read_db {odb}
set counts [dict create]
set areas [dict create]
foreach inst [[ord::get_db_block] getInsts] {{
  set master [$inst getMaster]
  dict incr counts [$master getName]
  dict set areas [$master getName] [expr {{[$master getWidth] * [$master getHeight]}}]
}}
set micron [[ord::get_db_block] getDbUnitsPerMicron]
dict for {{master count}} $counts {{
  puts "master $master $count [expr {{[dict get $areas $master] / double($micron * $micron)}}]"
}}
"""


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
    figures = {}
    for name, (file, key) in METRICS.items():
        path = logs / file
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise BlockError(f"{path}: no metrics") from None
        except json.JSONDecodeError as error:
            raise BlockError(f"{path}: unreadable metrics ({error})") from None
        if key not in data or not isinstance(data[key], (int, float)):
            raise BlockError(f"{path}: no figure {key}")
        figures[name] = data[key]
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


def count_masters(odb, work):
    script = work / "count_masters.tcl"
    script.write_text(COUNT_SCRIPT.format(odb=odb.resolve()))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockError(f"openroad could not read {odb}:\n{result.stderr[-2000:]}")
    masters = {}
    for line in result.stdout.splitlines():
        if line.startswith("master "):
            _, master, count, area = line.split()
            masters[master] = (int(count), float(area))
    if not masters:
        raise BlockError(f"{odb}: no instances")
    return dict(sorted(masters.items()))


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
        masters = count_masters(results / "6_final.odb", work)
        check_kept(counts, masters)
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
