import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BLOCK = REPO / "blocks" / "every_cell"
NETLIST = BLOCK / "every_cell.v"
CONFIG = BLOCK / "config.mk"
RESULTS = REPO / "build" / "block" / "results" / "ihp-sg13g2" / "every_cell" / "base"
OR4 = "domino_or4_fdl_1"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BLOCK / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


block = load("block")
netlist = load("netlist")


def library_cells():
    return tomllib.loads((REPO / "signoff" / "domino.toml").read_text())["library"]["cells"]


def orfs(work, *arguments):
    return subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
                           f"WORK_HOME={work}", "NUM_CORES=1", *arguments],
                          capture_output=True, text=True, timeout=600)


# The netlist

def test_netlist_is_the_generators(tmp_path):
    written = tmp_path / "every_cell.v"
    result = subprocess.run([sys.executable, str(BLOCK / "netlist.py"), "--output", str(written)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert written.read_text() == NETLIST.read_text()


def test_netlist_holds_every_row_cell_eight_times():
    counts = block.cell_counts(NETLIST)
    for cell in library_cells():
        assert counts[cell] >= 8, cell


def test_cell_without_clock_is_refused(tmp_path):
    model = tmp_path / "probe.v"
    model.write_text("module probe (Z, A);\n  output Z;\n  input A;\nendmodule\n")
    with pytest.raises(netlist.NetlistError, match="probe has no CLK input"):
        netlist.cell_ports(model, "probe")


# Views that ORFS reads

def values(**changes):
    """What ORFS resolves for the block."""
    result = {
        "VERILOG_FILES": [str(NETLIST)],
        "SC_LEF": [os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "lef", "sg13g2_stdcell.lef")],
        "ADDITIONAL_LEFS": [str(REPO / "lef" / f"{OR4}.lef")],
        "ADDITIONAL_GDS": [str(REPO / "build" / "gds" / f"{OR4}.gds")],
        "ADDITIONAL_TYP_LIBS": [str(REPO / "lib" / "domino_typ_1p20V_25C.lib")],
        "ADDITIONAL_SLOW_LIBS": [str(REPO / "lib" / "domino_slow_1p08V_125C.lib")],
        "DONT_USE_CELLS": [OR4, "sg13g2_lgcp_1"],
    }
    result.update(changes)
    return result


def test_views_pass():
    domino, counts = block.check_views(values())
    assert domino == [OR4]
    assert counts[OR4] == 8


@pytest.mark.parametrize("name, message", [
    ("ADDITIONAL_LEFS", f"{OR4} has no LEF in ADDITIONAL_LEFS"),
    ("ADDITIONAL_TYP_LIBS", f"{OR4} has no Liberty in ADDITIONAL_TYP_LIBS"),
    ("ADDITIONAL_SLOW_LIBS", f"{OR4} has no Liberty in ADDITIONAL_SLOW_LIBS"),
    ("ADDITIONAL_GDS", f"{OR4} has no layout in ADDITIONAL_GDS"),
    ("DONT_USE_CELLS", f"{OR4} is not in DONT_USE_CELLS"),
])
def test_missing_view_is_named(name, message):
    with pytest.raises(block.BlockError, match=message):
        block.check_views(values(**{name: []}))


@pytest.mark.parametrize("name, file, text, message", [
    ("ADDITIONAL_GDS", "nosuch.gds", None, "ADDITIONAL_GDS names {path}, which does not exist"),
    ("ADDITIONAL_GDS", "garbled.gds", b"not a stream file", "GDS {path} does not read"),
    ("ADDITIONAL_LEFS", "nosuch.lef", None, "LEF {path}: No such file"),
    ("ADDITIONAL_TYP_LIBS", "nosuch.lib", None, "Liberty {path} does not read"),
    ("ADDITIONAL_SLOW_LIBS", "garbled.lib", b"library (garbled) {\n  cell (", "Liberty {path} does not read"),
], ids=["missing GDS", "garbled GDS", "missing LEF", "missing Liberty", "garbled Liberty"])
def test_bad_view_file_is_named(tmp_path, name, file, text, message):
    path = tmp_path / file
    if text is not None:
        path.write_bytes(text)
    with pytest.raises(block.BlockError, match=message.format(path=path)):
        block.check_views(values(**{name: [str(path)]}))


def test_missing_lef_stops_make_block(tmp_path):
    work = tmp_path / "block"
    result = subprocess.run(["make", "-s", "block", f"BLOCK_WORK={work}", "ADDITIONAL_LEFS="], cwd=REPO,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert f"block: {OR4} has no LEF in ADDITIONAL_LEFS" in result.stderr
    assert not work.exists()


def test_flow_home_unset_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(BLOCK / "block.py"), "--work", str(tmp_path / "block")],
                            capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert "block: FLOW_HOME is not set" in result.stderr


# Domino instances through synthesis (R7)

def test_one_domino_cell_fewer_fails(tmp_path):
    lines = NETLIST.read_text().splitlines(keepends=True)
    dropped = next(index for index, line in enumerate(lines) if line.lstrip().startswith(f"{OR4} "))
    synthesised = tmp_path / "1_2_yosys.v"
    synthesised.write_text("".join(lines[:dropped] + lines[dropped + 1:]))
    with pytest.raises(block.BlockError, match=f"{OR4}: 8 in .*, 7 after synthesis"):
        block.check_synthesis(NETLIST, synthesised, [OR4])


def test_synthesis_kept_every_domino_instance():
    synthesised = RESULTS / "1_2_yosys.v"
    assert synthesised.is_file(), f"{synthesised} is missing; run make block first"
    kept = block.check_synthesis(NETLIST, synthesised, library_cells())
    assert all(count >= 8 for count in kept.values())


def test_abc_maps_the_static_cone_onto_the_or4_when_allowed(tmp_path):
    # Without the domino cells in DONT_USE_CELLS, ABC maps e & (a | b | c | d) onto a ninth OR4 with a
    # launch flop on its CLK pin, which the count after synthesis must catch.
    result = orfs(tmp_path, "DONT_USE_CELLS=", "synth")
    assert result.returncode == 0, result.stderr[-2000:]
    synthesised = tmp_path / "results" / "ihp-sg13g2" / "every_cell" / "base" / "1_2_yosys.v"
    with pytest.raises(block.BlockError, match=f"{OR4}: 8 in .*, 9 after synthesis"):
        block.check_synthesis(NETLIST, synthesised, [OR4])


# Reports of the routed block

def test_route_log_without_iterations_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(block.BlockError, match=f"{log}: no detailed-route iteration"):
        block.route_summary(log)


def test_route_log_gives_iterations_and_violations(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n"
                   "[INFO DRT-0199]   Number of violations = 45.\n"
                   "[INFO DRT-0195] Start 1st optimization iteration.\n"
                   "[INFO DRT-0199]   Number of violations = 3.\n")
    assert block.route_summary(log) == (2, 3)


@pytest.mark.parametrize("text", ['{"finish__design__core__area": 5806.08}', '{"finish__design__core__area": '],
                         ids=["without area", "garbled"])
def test_bad_final_report_fails(tmp_path, text):
    report = tmp_path / "6_report.json"
    report.write_text(text)
    with pytest.raises(block.BlockError, match=f"{report}: no area or utilisation"):
        block.final_summary(report)
