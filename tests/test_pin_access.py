import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "blocks" / "pin_access" / "pin_access.py"
CASES = Path("tests") / "cases"
OPEN = CASES / "lef_open" / "pin_probe_1.lef"
COMMITTED = sorted(path.relative_to(REPO) for path in (REPO / "lef").glob("*.lef"))

spec = importlib.util.spec_from_file_location("pin_access", SCRIPT)
pin_access = importlib.util.module_from_spec(spec)
sys.modules["pin_access"] = pin_access
spec.loader.exec_module(pin_access)


def check(work, *lefs, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), "--work", str(work), *map(str, lefs)], cwd=REPO,
                            capture_output=True, text=True, env=env, timeout=900)
    return result.returncode, result.stdout.splitlines(), result.stderr


def run_once(factory, name, *lefs):
    return check(factory.mktemp(name), *lefs)


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    assert COMMITTED, "lef/ holds no LEF"
    return run_once(tmp_path_factory, "committed", *COMMITTED)


@pytest.fixture(scope="module")
def open_probe(tmp_path_factory):
    return run_once(tmp_path_factory, "open", OPEN)


@pytest.fixture(scope="module")
def covered_probe(tmp_path_factory):
    return run_once(tmp_path_factory, "covered", CASES / "lef_covered" / "pin_probe_1.lef")


# Whole runs

def test_committed_lefs_pass(committed):
    returncode, lines, stderr = committed
    assert lines[-1:] == [pin_access.PASS], "\n".join(lines) + stderr
    assert returncode == 0
    for path in COMMITTED:
        assert f"lef {path}: read, macro {path.stem}" in lines
        assert any(line.startswith(f"cell {path.stem}: pins ") and line.endswith(", access pass") for line in lines)


def test_open_probe_passes(open_probe):
    returncode, lines, stderr = open_probe
    assert lines == [f"lef {OPEN}: read, macro pin_probe_1",
                     "cell pin_probe_1: pins A B Z, access pass",
                     pin_access.PASS], stderr
    assert returncode == 0


def test_covered_probe_lists_both_pins(covered_probe):
    returncode, lines, stderr = covered_probe
    assert "cell pin_probe_1: pins A B Z, no access point for A B" in lines, "\n".join(lines) + stderr
    assert lines[-1] == pin_access.FAIL
    assert returncode == 1


@pytest.mark.parametrize("lef, reason", [
    (CASES / "lef_macro_semicolon" / "domino_or4_fdl_1.lef", "[ERROR ODB-0292]"),
    (CASES / "lef_garbled" / "domino_or4_fdl_1.lef", "[ERROR ODB-0292]"),
    (CASES / "lef_unknown_site" / "pin_probe_1.lef", "[WARNING ODB-0186]"),
    (CASES / "lef_macro_name" / "pin_probe_1.lef", "does not define macro pin_probe_1 (it defines pin_probe_2)"),
    (CASES / "lef_open" / "domino_or4_fdl_1.lef", "does not exist"),
])
def test_bad_lef_fails_and_names_the_file(tmp_path, lef, reason):
    returncode, lines, stderr = check(tmp_path, lef)
    assert any(line.startswith(f"lef {lef}: FAIL") for line in lines), "\n".join(lines) + stderr
    assert any(reason in line for line in lines), "\n".join(lines)
    assert lines[-1] == pin_access.FAIL
    assert returncode == 1


# Planted Metal2 over a pin

FAULT = REPO / "tests" / "faults" / "metal2_over_pin.patch"


def test_metal2_strap_over_pin_is_caught(tmp_path):
    # The patch goes to a copy of the source, built in a folder of its own, so the product
    # binary in target/ is never the patched one.
    copy = tmp_path / "source"
    copy.mkdir()
    for name in ("src", "solve", "template", "cells"):
        shutil.copytree(REPO / name, copy / name)
    for name in ("Cargo.toml", "Cargo.lock"):
        shutil.copy(REPO / name, copy / name)
    applied = subprocess.run(["patch", "-p1", "--batch", "--input", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    built = subprocess.run(["cargo", "build", "--release", "--locked", "--target-dir", str(copy / "target")],
                           cwd=copy, capture_output=True, text=True, timeout=900)
    assert built.returncode == 0, built.stderr
    env = environment(DOMINO_PYTHON=sys.executable)
    cell = subprocess.run([str(copy / "target" / "release" / "domino"), "build", "domino_or4_fdl_1"],
                          cwd=copy, capture_output=True, text=True, env=env, timeout=900)
    assert cell.returncode == 0, cell.stderr

    returncode, lines, stderr = check(tmp_path / "work", copy / "build" / "lef" / "domino_or4_fdl_1.lef")
    assert "cell domino_or4_fdl_1: pins Z A B C D CLK, no access point for A" in lines, "\n".join(lines) + stderr
    assert lines[-1] == pin_access.FAIL
    assert returncode == 1


# Tools and kit

def environment(**changes):
    env = dict(os.environ)
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = str(value)
    return env


def test_missing_kit_root_fails(tmp_path):
    returncode, lines, _ = check(tmp_path, OPEN, env=environment(PDK_ROOT=None))
    assert lines == ["error: $PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2", pin_access.FAIL]
    assert returncode == 1


def test_wrong_kit_root_fails(tmp_path):
    returncode, lines, _ = check(tmp_path, OPEN, env=environment(PDK_ROOT=tmp_path / "nokit"))
    assert "sg13g2_tech.lef does not exist" in lines[0]
    assert lines[-1] == pin_access.FAIL
    assert returncode == 1


def test_missing_tool_fails(tmp_path):
    returncode, lines, _ = check(tmp_path, OPEN, env=environment(OPENROAD=tmp_path / "openroad"))
    assert "which is not an executable" in lines[0]
    assert lines[-1] == pin_access.FAIL
    assert returncode == 1


@pytest.mark.parametrize("tool, reason", [
    ("false", "OpenROAD exited with status 1"),
    ("true", "OpenROAD stopped before the closing marker"),
])
def test_tool_that_stops_early_fails(tmp_path, tool, reason):
    stand_in = shutil.which(tool)
    assert stand_in, f"{tool} is not on PATH"
    returncode, lines, _ = check(tmp_path, OPEN, env=environment(OPENROAD=stand_in))
    assert lines[0].startswith(f"error: {reason}")
    assert lines[-1] == pin_access.FAIL
    assert returncode == 1


# Log parsing on made-up logs

KIT = """\
pin_access: begin kit
pin_access: units 1000
pin_access: site CoreSite 480 3780
pin_access: layer Metal1 HORIZONTAL 420 160
pin_access: layer Metal2 VERTICAL 480 200
pin_access: layer Metal3 HORIZONTAL 420 200
pin_access: macro kit sg13g2_buf_1 1920 3780
pin_access: pin sg13g2_buf_1 A INPUT SIGNAL
pin_access: pin sg13g2_buf_1 X OUTPUT SIGNAL
pin_access: end kit
"""

READ = """\
pin_access: begin read 0
[INFO ODB-0227] LEF file: cell_x.lef, created 1 library cells
pin_access: end read 0 0
"""

MACROS = """\
pin_access: begin macros
pin_access: macro 0 cell_x 1920 3780
pin_access: pin cell_x A INPUT SIGNAL
pin_access: pin cell_x B INPUT CLOCK
pin_access: pin cell_x Z OUTPUT SIGNAL
pin_access: pin cell_x VDD INOUT POWER
pin_access: end macros
pin_access: done
"""


def test_read_log_gives_pins():
    result = pin_access.parse_read(KIT + READ + MACROS, 1)
    assert result.problems == {0: []}
    assert [pin.name for pin in result.macros[0][0].signal_pins()] == ["A", "B", "Z"]
    assert result.kit.buffer.width == 1920


def test_read_log_with_any_other_line_is_a_problem():
    odd = READ.replace("pin_access: end", "[WARNING ODB-0186] macro cell_x references unknown site\n"
                                          "a line of no known form\npin_access: end")
    result = pin_access.parse_read(KIT + odd + MACROS, 1)
    assert result.problems[0] == ["[WARNING ODB-0186] macro cell_x references unknown site", "a line of no known form"]


@pytest.mark.parametrize("log", [
    KIT + READ + MACROS.replace("pin_access: end macros", "stray\npin_access: end macros"),
    KIT + READ + MACROS.replace("pin cell_x Z OUTPUT SIGNAL", "pin cell_x Z OUTPUT"),
    KIT + READ + MACROS.replace("pin cell_x A", "pin cell_y A"),
    KIT.replace("units 1000", "units many") + READ + MACROS,
    KIT + READ + "pin_access: remark\n" + MACROS,
    KIT + READ.replace("end read 0 0", "end read 0 2") + MACROS,
    KIT + MACROS,
    KIT + READ,
])
def test_read_log_with_unparsed_line_fails(log):
    with pytest.raises(pin_access.CheckError):
        pin_access.parse_read(log, 1)


def test_run_without_closing_marker_fails(tmp_path):
    with pytest.raises(pin_access.CheckError, match="closing marker"):
        pin_access.check_finished(0, KIT + READ, tmp_path / "read.log")
    with pytest.raises(pin_access.CheckError, match="status 1"):
        pin_access.check_finished(1, KIT + READ + MACROS, tmp_path / "read.log")


def cell_x():
    cell = pin_access.Macro("0", "cell_x", 1920, 3780)
    cell.pins = [pin_access.Pin(*words.split()) for words in
                 ("A INPUT SIGNAL", "B INPUT CLOCK", "Z OUTPUT SIGNAL", "VDD INOUT POWER")]
    return cell


def access_log(error=None, points=None):
    if error:
        return f"pin_access: begin access\n{error}\npin_access: end access 1\npin_access: done\n"
    lines = ["pin_access: begin access", "[INFO DRT-0166] Complete pin access.", "pin_access: end access 0",
             "pin_access: begin points"]
    lines += [f"pin_access: points u_cell_x {pin} {count}" for pin, count in points.items()]
    return "\n".join(lines + ["pin_access: end points", "pin_access: done", ""])


def fake_pin_access(order, log_of=access_log):
    """Report the pins of order without access, the first one still connected, as pin_access does."""
    runs = []

    def run(disconnected):
        runs.append(set(disconnected))
        for pin in order:
            if ("cell_x", pin) not in disconnected:
                return log_of(f"[ERROR DRT-0073] No access point for u_cell_x/{pin} (cell_x).")
        return log_of(points={pin: 0 if pin in order else 1 for pin in ("A", "B", "Z")})

    return run, runs


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_two_pins_without_access_are_collected_in_either_order(order):
    run, runs = fake_pin_access(order)
    assert pin_access.find_missing_access([cell_x()], run) == {"cell_x": ["A", "B"]}
    assert runs == [set(), {("cell_x", order[0])}, {("cell_x", "A"), ("cell_x", "B")}]


def test_all_pins_with_access_pass():
    run, runs = fake_pin_access(())
    assert pin_access.find_missing_access([cell_x()], run) == {"cell_x": []}
    assert len(runs) == 1


@pytest.mark.parametrize("log", [
    access_log("[ERROR DRT-0074] No access point for PIN/p_cell_x_A."),
    access_log("[ERROR DRT-0073] No access point for d_cell_x_A/X (sg13g2_buf_1)."),
    access_log("[ERROR DRT-0073] No access point for u_cell_x/VDD (cell_x)."),
    access_log("[ERROR DRT-0073] No access point for u_cell_x/A (cell_y)."),
    access_log(points={"A": 1, "B": 0, "Z": 1}),
    access_log(points={"A": 1, "Z": 1}),
    access_log(points={"A": 1, "B": 1, "Z": 1}).replace("[INFO DRT-0166]", "[ERROR DRT-0001]"),
    access_log(points={"A": 1, "B": 1, "Z": 1}).replace("points u_cell_x Z 1", "points u_cell_x Z one"),
])
def test_access_log_with_any_other_outcome_fails(log):
    with pytest.raises(pin_access.CheckError):
        pin_access.find_missing_access([cell_x()], lambda disconnected: log)


def test_access_error_for_a_pin_already_left_open_fails():
    log = access_log("[ERROR DRT-0073] No access point for u_cell_x/A (cell_x).")
    with pytest.raises(pin_access.CheckError, match="again"):
        pin_access.find_missing_access([cell_x()], lambda disconnected: log)
