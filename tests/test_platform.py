"""The platform writer and the block scripts, on the committed views."""

import json
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from rhcells import block, platform
from rhcells.platform import PlatformError

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
CONFIGURATION = ROOT / "signoff" / "central.toml"
CELLS = platform.library_cells(CONFIGURATION)


def stage(folder, cells=CELLS):
    """A build folder as the build leaves it: the committed LEF and Liberty, and one box per GDS."""
    build = folder / "build"
    for name in ("lef", "lib", "gds"):
        (build / name).mkdir(parents=True)
    for name in cells + ["rh_site"]:
        shutil.copy(VIEWS / "lef" / f"{name}.lef", build / "lef")
    for path in (VIEWS / "lib").glob("*.lib"):
        shutil.copy(path, build / "lib")
    for name in cells:
        layout = kdb.Layout()
        layout.dbu = 0.001
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 480, 5040))
        layout.write(str(build / "gds" / f"{name}.gds"))
    configuration = folder / "central.toml"
    configuration.write_text("[library]\ncells = [" + ", ".join(f'"{name}"' for name in cells) + "]\n")
    return build, configuration


def write(folder, build, configuration, sources=ROOT / "platform"):
    return platform.write(build, sources, configuration, folder / "platform")


def test_platform_holds_every_cell(tmp_path):
    build, configuration = stage(tmp_path)
    cells = write(tmp_path, build, configuration)
    out = tmp_path / "platform"
    statements = platform.lef_statements(out / "lef" / "rh_sg13g2.lef")
    assert sorted(words[1] for words in statements if words[0] == "MACRO") == sorted(cells)
    assert ["SITE", "RhCoreSite"] in statements
    layout = kdb.Layout()
    layout.read(str(out / "gds" / "rh_sg13g2.gds"))
    assert sorted(cell.name for cell in layout.top_cells()) == sorted(cells)
    for source in platform.SOURCES:
        assert (out / source).read_text() == (ROOT / "platform" / source).read_text()
    assert sorted(path.name for path in (out / "lib").iterdir()) == sorted(path.name for path in (VIEWS / "lib").glob("*.lib"))


@pytest.mark.parametrize("view", ["lef/rh_tinv_rsr_1.lef", "gds/rh_buf_1.gds", "lef/rh_site.lef",
                                  "lib/rh_sg13g2_slow_1p08V_125C.lib"])
def test_missing_view_fails_and_leaves_nothing(tmp_path, view):
    build, configuration = stage(tmp_path)
    write(tmp_path, build, configuration)
    (build / view).unlink()
    with pytest.raises(PlatformError, match=Path(view).name.replace(".", r"\.")):
        write(tmp_path, build, configuration)
    assert not (tmp_path / "platform").exists()
    assert not (tmp_path / "platform.part").exists()


def test_liberty_without_a_cell_fails(tmp_path):
    build, configuration = stage(tmp_path)
    path = build / "lib" / "rh_sg13g2_typ_1p20V_25C.lib"
    path.write_text(path.read_text().replace("cell (rh_buf_1)", "cell (rh_buf_9)"))
    with pytest.raises(PlatformError, match="no Liberty for rh_buf_1"):
        write(tmp_path, build, configuration)


def test_unbalanced_liberty_fails(tmp_path):
    build, configuration = stage(tmp_path)
    path = build / "lib" / "rh_sg13g2_slow_1p08V_125C.lib"
    path.write_text(path.read_text().rstrip().rstrip("}"))
    with pytest.raises(PlatformError, match="slow_1p08V_125C.lib: a group is not closed"):
        write(tmp_path, build, configuration)


GARBLED = {
    "cut short": lambda text: text[: text.index("END VDD")],
    "pin not closed": lambda text: text.replace("  END A\n", "", 1),
    "wrong END name": lambda text: text.replace("END rh_inv_rsr_1", "END rh_inv_rsr_2"),
    "statement not ended": lambda text: text.replace("CLASS CORE ;", "CLASS CORE"),
    "size off the site": lambda text: text.replace("SIZE 1.92 BY 5.04", "SIZE 1.93 BY 5.04"),
    "height off the row": lambda text: text.replace("SIZE 1.92 BY 5.04", "SIZE 1.92 BY 5.07"),
    "size not a number": lambda text: text.replace("SIZE 1.92 BY 5.04", "SIZE 1.92x BY 5.04"),
    "rect not a number": lambda text: text.replace("RECT 0", "RECT O", 1),
    "rect short": lambda text: re.sub(r"(RECT \S+ \S+ \S+) \S+ ;", r"\1 ;", text, count=1),
    "unknown statement": lambda text: text.replace("USE SIGNAL ;", "USES SIGNAL ;", 1),
    "other site": lambda text: text.replace("SITE RhCoreSite ;", "SITE CoreSite ;"),
    "other macro": lambda text: text.replace("rh_inv_rsr_1", "rh_inv_rsr_2"),
    "no VSS": lambda text: text.replace("PIN VSS", "PIN GND").replace("END VSS", "END GND"),
}


@pytest.mark.parametrize("garble", GARBLED, ids=list(GARBLED))
def test_garbled_lef_fails(tmp_path, garble):
    build, configuration = stage(tmp_path)
    path = build / "lef" / "rh_inv_rsr_1.lef"
    text = path.read_text()
    assert "SIZE 1.92 BY 5.04" in text
    path.write_text(GARBLED[garble](text))
    with pytest.raises(PlatformError, match="rh_inv_rsr_1.lef"):
        write(tmp_path, build, configuration)
    assert not (tmp_path / "platform").exists()


def test_size_just_inside_the_grid_passes(tmp_path):
    build, configuration = stage(tmp_path)
    path = build / "lef" / "rh_inv_rsr_1.lef"
    path.write_text(path.read_text().replace("SIZE 1.92 BY 5.04", "SIZE 1.9200000001 BY 5.04"))
    write(tmp_path, build, configuration)


def test_source_naming_an_unlisted_cell_fails(tmp_path):
    build, configuration = stage(tmp_path, [name for name in CELLS if name != "rh_buf_1"])
    with pytest.raises(PlatformError, match="config.mk: names rh_buf_1"):
        write(tmp_path, build, configuration)


def test_missing_source_fails(tmp_path):
    build, configuration = stage(tmp_path)
    sources = tmp_path / "sources"
    shutil.copytree(ROOT / "platform", sources)
    (sources / "pdn.tcl").unlink()
    with pytest.raises(PlatformError, match="pdn.tcl"):
        write(tmp_path, build, configuration, sources)


@pytest.mark.parametrize("text", ["", "[library]\n", "[library]\ncells = []\n", "[library\ncells = 1\n"])
def test_configuration_without_cells_fails(tmp_path, text):
    path = tmp_path / "central.toml"
    path.write_text(text)
    with pytest.raises(PlatformError, match="central.toml"):
        platform.library_cells(path)


# block scripts

def test_committed_netlist_is_the_generators(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("netlist", ROOT / "blocks" / "central" / "netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.netlist() == (ROOT / "blocks" / "central" / "central.v").read_text()


def test_netlist_uses_listed_cells_tens_of_times():
    counts = block.check_netlist(ROOT / "blocks" / "central" / "central.v", CONFIGURATION)
    row_cells = [name for name in CELLS if not name.startswith("rh_fill_")]
    assert sorted(counts) == sorted(row_cells)
    assert min(counts.values()) >= 20


def test_netlist_with_an_unlisted_cell_fails(tmp_path):
    netlist = tmp_path / "central.v"
    netlist.write_text((ROOT / "blocks" / "central" / "central.v").read_text()
                       .replace("rh_buf_1 output_0_0", "rh_buf_4 output_0_0"))
    with pytest.raises(block.BlockError, match="uses rh_buf_4, which .* does not list"):
        block.check_netlist(netlist, CONFIGURATION)


@pytest.mark.parametrize("text", [None, "module central (a);\n  input a;\nendmodule\n"])
def test_missing_or_empty_netlist_fails(tmp_path, text):
    netlist = tmp_path / "central.v"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(block.BlockError, match="central.v"):
        block.check_netlist(netlist, CONFIGURATION)


def metrics(folder, route=None, report=None):
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__route__wirelength": 5000,
             "detailedroute__route__vias": 900} if route is None else route
    report = {"finish__design__instance__count__stdcell": 400, "finish__design__instance__area__stdcell": 2700.5,
              "finish__design__core__area": 4978.7, "finish__design__instance__utilization__stdcell": 0.54} \
        if report is None else report
    for name, data in (("5_2_route.json", route), ("6_report.json", report)):
        (folder / name).write_text(data if isinstance(data, str) else json.dumps(data))


def test_metrics_are_read(tmp_path):
    metrics(tmp_path)
    figures = block.read_metrics(tmp_path)
    assert figures["route_violations"] == 0 and figures["core_area_um2"] == 4978.7


@pytest.mark.parametrize("case", ["missing file", "missing key", "garbled", "not a number", "not an object"])
def test_bad_metrics_fail(tmp_path, case):
    if case == "missing file":
        metrics(tmp_path)
        (tmp_path / "5_2_route.json").unlink()
    elif case == "missing key":
        metrics(tmp_path, route={"detailedroute__route__wirelength": 5000, "detailedroute__route__vias": 900})
    elif case == "garbled":
        metrics(tmp_path, report='{"finish__design__core__area": 4978')
    elif case == "not an object":
        metrics(tmp_path, route="[0, 5000, 900]")
    else:
        metrics(tmp_path, route={"detailedroute__route__drc_errors": "ERR", "detailedroute__route__wirelength": 5000,
                                 "detailedroute__route__vias": 900})
    with pytest.raises(block.BlockError):
        block.read_metrics(tmp_path)


def test_flow_without_platform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("all:\n")
    with pytest.raises(block.BlockError, match="no platform"):
        block.run_flow(ROOT / "blocks" / "central", tmp_path / "platform", tmp_path / "work", 1)


ACCESS_LOG = """[INFO DRT-0165] Start pin access.
#stdCellGenAp          = 306
#stdCellValidPlanarAp  = 0
#stdCellValidViaAp     = 68
#stdCellPinNoAp        = 0
#stdCellPinCnt         = 392
[INFO DRT-0166] Complete pin access.
"""


def test_pin_access_is_read(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ACCESS_LOG + ACCESS_LOG.replace("= 0\n#stdCellPinCnt", "= 3\n#stdCellPinCnt"))
    figures = block.read_access(log)
    assert figures["access_points_via"] == 68 and figures["access_points_generated"] == 306
    assert figures["pins_without_access"] == 3


@pytest.mark.parametrize("text", [None, ACCESS_LOG.replace("#stdCellValidViaAp     = 68\n", ""),
                                  ACCESS_LOG.replace("= 68", "= many")])
def test_bad_pin_access_log_fails(tmp_path, text):
    log = tmp_path / "5_2_route.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(block.BlockError, match="5_2_route.log"):
        block.read_access(log)


def test_removed_instance_fails():
    masters = {"rh_buf_1": (19, 19.35), "rh_inv_rsr_1": (64, 12.1)}
    with pytest.raises(block.BlockError, match="removed 1 of 20 rh_buf_1"):
        block.check_kept({"rh_buf_1": 20, "rh_inv_rsr_1": 64}, masters)
    block.check_kept({"rh_buf_1": 19, "rh_inv_rsr_1": 64}, masters)
    block.check_kept({"rh_buf_1": 18, "rh_inv_rsr_1": 63}, masters)


def test_logic_figures_leave_fill_out():
    masters = {"rh_fill_8": (10, 19.35), "rh_inv_rsr_1": (4, 12.5), "rh_buf_1": (2, 20.0)}
    figures = block.logic_figures(masters, 200.0)
    assert figures == {"logic_instances": 6, "logic_area_um2": 90.0, "utilisation": 0.45}


DATABASE = "master rh_buf_1 20 19.3536\nmaster rh_fill_1 54 2.4192\nwire 2766.705\n"


def test_database_figures_are_read():
    masters, length = block.parse_database(DATABASE, "6_final.odb")
    assert masters == {"rh_buf_1": (20, 19.3536), "rh_fill_1": (54, 2.4192)}
    assert length == 2766.705


@pytest.mark.parametrize("text", ["", DATABASE.replace("wire 2766.705\n", ""), DATABASE.replace(" 20 ", " twenty "),
                                  "wire 12\n"])
def test_bad_database_figures_fail(text):
    with pytest.raises(block.BlockError, match="6_final.odb"):
        block.parse_database(text, "6_final.odb")


@pytest.mark.parametrize("router, database", [(1000.0, 1052.7), (1052.7, 1000.0)])
def test_wire_lengths_apart_fail(router, database):
    with pytest.raises(block.BlockError, match="differ"):
        block.check_wire_length(router, database)


@pytest.mark.parametrize("router, database", [(1000.0, 1052.0), (1052.0, 1000.0)])
def test_wire_lengths_within_five_percent_pass(router, database):
    block.check_wire_length(router, database)


def test_gds_with_a_stray_top_cell_fails(tmp_path):
    build, configuration = stage(tmp_path)
    layout = kdb.Layout()
    layout.read(str(build / "gds" / "rh_buf_1.gds"))
    layout.create_cell("rh_stray_1")
    layout.write(str(build / "gds" / "rh_buf_1.gds"))
    with pytest.raises(PlatformError, match="stray top cell rh_stray_1"):
        write(tmp_path, build, configuration)
    assert not (tmp_path / "platform").exists()
    assert not (tmp_path / "platform.part").exists()


def test_flow_that_stops_fails_with_its_log(tmp_path, monkeypatch):
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text("all:\n\t@echo floorplan went wrong\n\t@false\n")
    (tmp_path / "platform").mkdir()
    (tmp_path / "platform" / "config.mk").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(flow))
    with pytest.raises(block.BlockError, match="(?s)the flow stopped.*floorplan went wrong"):
        block.run_flow(ROOT / "blocks" / "central", tmp_path / "platform", tmp_path / "work", 1)


def test_flow_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(block.BlockError, match="FLOW_HOME"):
        block.run_flow(ROOT / "blocks" / "central", tmp_path / "platform", tmp_path / "work", 1)
