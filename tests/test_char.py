import os
import re
import shutil
import signal
import string
import subprocess
import time
from pathlib import Path

import pytest

from liberty_file import read_liberty

REPO = Path(__file__).resolve().parents[1]
BINARY = REPO / "target" / "release" / "domino"
CASE = REPO / "tests" / "cases" / "char_step"
OR4 = "domino_or4_fdl_1"
EXTRACTED = REPO / "build" / "extracted" / f"{OR4}.spice"
LEF = REPO / "build" / "lef" / f"{OR4}.lef"
SLOW = "slow_1p08V_125C"
TYPICAL = "typ_1p20V_25C"
INPUTS = ("A", "B", "C", "D")

# A guard of the test harness, not a limit of the characteriser: a run that waits on ngspice for
# ever must still end the test. A whole slow corner with two jobs takes about 3 min on an idle
# machine, and the suite runs it beside other simulations.
GUARD_SECONDS = 1200

# A clock.sp measure that cannot succeed, since CLK never passes VDD.
IMPOSSIBLE_MEASURE = ".meas tran clock_overshoot when v(clk)={2*vdd} rise=1\n"


def require(path, hint):
    if not path.is_file():
        pytest.fail(f"{path} is missing; {hint}")
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; it must name the folder that holds the kit")
    return Path(root)


def require_simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk_root()


@pytest.fixture(scope="module")
def built():
    result = subprocess.run(["cargo", "build", "--release"], cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    require(BINARY, "cargo build --release wrote no binary")


def characterise(*args, cwd=REPO, env=None):
    """Runs `domino char` on the OR4 and returns its exit code and its messages."""
    process = subprocess.Popen([str(BINARY), "char", OR4, *map(str, args)], cwd=cwd, env=env, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        pytest.fail(f"domino char was still running after {GUARD_SECONDS} s")
    return process.returncode, stdout + stderr


@pytest.fixture
def project(tmp_path, built):
    """A throw-away project root holding what `domino char` reads for the OR4."""
    root = tmp_path / "project"
    (root / "template").mkdir(parents=True)
    shutil.copy(REPO / "template" / "sg13g2.toml", root / "template")
    shutil.copytree(REPO / "char" / "decks", root / "char" / "decks")
    shutil.copytree(REPO / "cells" / OR4, root / "cells" / OR4)
    for source, folder in ((EXTRACTED, "extracted"), (LEF, "lef")):
        require(source, "run make cells and make extract first")
        (root / "build" / folder).mkdir(parents=True)
        shutil.copy(source, root / "build" / folder)
    return root


def arguments(root, *extra):
    return ["--corner", SLOW, "--root", root, "--cells", root / "cells", "--build", root / "build", "--jobs", "2", *extra]


def libraries(root):
    return sorted(path.name for path in (root / "build" / "lib").glob("*.lib"))


def edit_deck(root, deck, old, new):
    path = root / "char" / "decks" / deck
    text = path.read_text()
    assert old in text, f"{deck} no longer holds {old!r}"
    path.write_text(text.replace(old, new, 1))


# Runs that must fail

def test_an_undefined_parameter_stops_the_run_at_the_hold_deck(project):
    require_simulator()
    edit_deck(project, "hold.sp", "CLOAD z 0 {load}", "CLOAD z 0 {load*nosuch_factor}")

    # A library of an earlier run must not outlive a failed one.
    stale = project / "build" / "lib" / f"domino_{SLOW}.lib"
    stale.parent.mkdir()
    stale.write_text("/* an earlier library */\n")

    started = time.monotonic()
    code, messages = characterise(*arguments(project))
    print(f"failed after {time.monotonic() - started:.1f} s: {messages.strip()}")
    assert code != 0
    assert f"domino: {OR4}, {SLOW}, deck hold (A, 0.3 pF): " in messages, messages
    assert libraries(project) == []


def test_a_failing_measure_stops_the_run_at_the_clock_deck(project):
    require_simulator()
    edit_deck(project, "clock.sp", ".meas tran slew_rise", IMPOSSIBLE_MEASURE + ".meas tran slew_rise")

    code, messages = characterise(*arguments(project))
    assert code != 0
    assert f"domino: {OR4}, {SLOW}, deck clock: " in messages, messages
    assert "clock_overshoot" in messages, messages
    assert libraries(project) == []

    # The clock deck goes out first, so with two jobs only the job beside it has started.
    started = sorted(path.name for path in (project / "build" / "char" / OR4 / SLOW).iterdir() if path.is_dir())
    assert started == ["clock", "hold_A_0.3pF"], started


def test_relative_folders_reach_the_deck_error(project):
    require_simulator()
    edit_deck(project, "clock.sp", ".meas tran slew_rise", IMPOSSIBLE_MEASURE + ".meas tran slew_rise")
    relative = Path(project.name)

    code, messages = characterise(*arguments(relative), cwd=project.parent)
    assert code != 0
    assert f"domino: {OR4}, {SLOW}, deck clock: " in messages, messages
    assert "clock_overshoot" in messages, messages


def test_a_missing_netlist_is_named(project):
    netlist = project / "build" / "extracted" / f"{OR4}.spice"
    netlist.unlink()

    code, messages = characterise(*arguments(project))
    assert code != 0
    assert f"{netlist}: " in messages and "run signoff extract first" in messages, messages
    assert libraries(project) == []


def test_an_unknown_corner_names_the_known_ones(project):
    code, messages = characterise(*arguments(project, "--corner", "nokit_corner"))
    assert code != 0
    assert f"unknown corner 'nokit_corner'; the corners are {TYPICAL}, {SLOW}" in messages, messages
    assert not (project / "build" / "char").exists()
    assert libraries(project) == []


def test_an_unset_pdk_root_fails_clearly(project):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    code, messages = characterise(*arguments(project), env=env)
    assert code != 0
    assert "PDK_ROOT is not set" in messages, messages
    assert not (project / "build" / "char").exists()
    assert libraries(project) == []


# Liberty

def library(corner):
    lib = read_liberty(require(REPO / "lib" / f"domino_{corner}.lib", "run make lib first"))
    assert lib.attributes["time_unit"] == "1ns"
    assert lib.attributes["capacitive_load_unit"] == ["1", "pf"]
    assert lib.attributes["leakage_power_unit"] == "1pW"
    return lib


def output_pin(lib):
    return lib.child("cell", OR4).child("pin", "Z")


def clock_arc(lib, timing_type):
    return output_pin(lib).child("timing", related_pin="CLK", timing_type=timing_type)


def side_state(arc):
    """The input levels that an arc's comment names, as 0 or 1 by pin."""
    for comment in arc.comments:
        if match := re.fullmatch(r"inputs ((?:\w+=[01] ?)+), the slowest of \d+ states", comment):
            return {pin: int(level) for pin, level in (word.split("=") for word in match[1].split())}
    pytest.fail(f"the {arc.attributes['timing_type']} arc names no input state: {arc.comments}")


def when_state(when):
    """The levels of a leakage state such as "!CLK&!A&!B&!C&!D", as 0 or 1 by pin."""
    return {term.lstrip("!"): int(not term.startswith("!")) for term in when.split("&")}


# Decks of our own

def spice_init():
    models = sorted((pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not models:
        pytest.fail(f"{pdk_root()} holds no OSDI models")
    return "set num_threads=1\n" + "".join(f"osdi '{model}'\n" for model in models)


def start_deck(folder, deck, state, **fields):
    """Starts ngspice on a case deck filled with the kit, the extracted OR4 and the input levels."""
    require_simulator()
    netlist = require(EXTRACTED, "run make extract first")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spice_init())
    levels = {f"high_{pin.lower()}": level for pin, level in state.items()}
    text = string.Template((CASE / deck).read_text()).substitute(PDK_ROOT=pdk_root(), netlist=netlist, **levels, **fields)
    (folder / deck).write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "ngspice.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)


def figures(process, folder, names):
    """Waits for a deck and reads each named figure from its log, once and as a number."""
    try:
        code = process.wait(timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        process.kill()
        pytest.fail(f"ngspice was still running after {GUARD_SECONDS} s; see {folder}")
    text = (folder / "ngspice.log").read_text()
    assert code == 0, f"ngspice failed; see {folder / 'ngspice.log'}"
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        assert len(found) == 1, f"{name} is printed {len(found)} times; see {folder / 'ngspice.log'}"
        values[name] = float(found[0])
    return values


# The step cap

def test_clock_arcs_match_a_one_picosecond_deck(tmp_path):
    lib = library(SLOW)
    slew, load = 0.3294, 0.0648
    rise, fall = clock_arc(lib, "rising_edge"), clock_arc(lib, "falling_edge")
    runs = {}
    for name, arc in (("rise", rise), ("fall", fall)):
        folder = tmp_path / name
        runs[name] = (start_deck(folder, "clock.sp", side_state(arc), slew=f"{slew}n", load=f"{load}p"), folder)
    measured = {name: figures(process, folder, ["clk_z_rise", "clk_z_fall"]) for name, (process, folder) in runs.items()}

    cell_rise = rise.child("cell_rise").entry(slew, load)
    cell_fall = fall.child("cell_fall").entry(slew, load)
    deck_rise = measured["rise"]["clk_z_rise"] * 1e9
    deck_fall = measured["fall"]["clk_z_fall"] * 1e9
    print(f"CLK to Z rise: Liberty {cell_rise:.4f} ns, 1 ps deck {deck_rise:.5f} ns")
    print(f"CLK to Z fall: Liberty {cell_fall:.4f} ns, 1 ps deck {deck_fall:.5f} ns")
    assert abs(cell_rise - deck_rise) <= 0.001
    assert abs(cell_fall - deck_fall) <= 0.001


# The largest load

def test_max_capacitance_is_the_last_load_of_every_z_table():
    for corner in (TYPICAL, SLOW):
        pin = output_pin(library(corner))
        limit = float(pin.attributes["max_capacitance"])
        tables = [table for group in pin.groups for table in group.groups if "index_2" in table.attributes]
        # Delay and slew of both CLK edges and of each input's rise, and the energy of the same edges
        assert len(tables) == 2 * (2 + len(INPUTS)) + 2 + len(INPUTS), corner
        for table in tables:
            assert table.index(2)[-1] == limit, (corner, table.kind)


def test_z_rises_fully_at_max_capacitance(tmp_path):
    lib = library(SLOW)
    rise = clock_arc(lib, "rising_edge")
    slew, load = 0.0186, float(output_pin(lib).attributes["max_capacitance"])
    process = start_deck(tmp_path / "max_load", "clock.sp", side_state(rise), slew=f"{slew}n", load=f"{load}p")
    measured = figures(process, tmp_path / "max_load", ["z_rise_slew", "z_high_after", "z_before_precharge"])

    vdd = float(lib.attributes["nom_voltage"])
    transition = rise.child("rise_transition").entry(slew, load)
    deck_transition = measured["z_rise_slew"] * 1e9
    print(f"at {load} pF: Z reaches 90 % of VDD {measured['z_high_after'] * 1e9:.3f} ns after the CLK rise, "
          f"and is at {measured['z_before_precharge']:.4f} V as CLK starts to fall")
    print(f"rise_transition: Liberty {transition:.4f} ns, 1 ps deck {deck_transition:.5f} ns")
    assert measured["z_before_precharge"] >= 0.9 * vdd
    assert deck_transition == pytest.approx(transition, rel=0.05)


# Byte stability

def test_a_fresh_run_writes_the_committed_bytes(tmp_path, built):
    require_simulator()
    build = tmp_path / "build"
    for source, folder in ((EXTRACTED, "extracted"), (LEF, "lef")):
        require(source, "run make cells and make extract first")
        (build / folder).mkdir(parents=True)
        shutil.copy(source, build / folder)
    committed = REPO / "lib" / f"domino_{TYPICAL}.lib"
    require(committed, "run make lib first")

    started = time.monotonic()
    code, messages = characterise("--corner", TYPICAL, "--build", build, "--jobs", "4")
    assert code == 0, messages
    print(f"one corner in {time.monotonic() - started:.1f} s")
    assert (build / "lib" / committed.name).read_bytes() == committed.read_bytes()


# Leakage

def test_precharge_leakage_matches_an_operating_point(tmp_path):
    when = "!CLK&!A&!B&!C&!D"
    lib = library(TYPICAL)
    leakage = lib.child("cell", OR4).child("leakage_power", when=when)
    state = when_state(when)
    process = start_deck(tmp_path / "leakage", "leakage.sp", state)
    measured = figures(process, tmp_path / "leakage", ["leakage_power", "z_level"])

    value = float(leakage.attributes["value"])
    deck_value = measured["leakage_power"] * 1e12
    print(f"leakage in {when}: Liberty {value:.3f} pW, operating point {deck_value:.3f} pW")
    assert measured["z_level"] < 0.1 * float(lib.attributes["nom_voltage"])
    assert deck_value == pytest.approx(value, rel=0.02)
