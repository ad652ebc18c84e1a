import importlib.util
import os
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "blocks" / "pin_access" / "pin_access.py"
CASES = Path("tests") / "cases"
OPEN = CASES / "lef_open" / "pin_probe_1.lef"
COMMITTED = sorted(path.relative_to(REPO) for path in (REPO / "lef").glob("*.lef"))
OR4 = "domino_or4_fdl_1"

spec = importlib.util.spec_from_file_location("pin_access", SCRIPT)
pin_access = importlib.util.module_from_spec(spec)
sys.modules["pin_access"] = pin_access
spec.loader.exec_module(pin_access)


def check(work, *lefs, kit_cells=(), env=None):
    options = [word for name in kit_cells for word in ("--kit-cell", name)]
    result = subprocess.run([sys.executable, str(SCRIPT), "--work", str(work), *options, *map(str, lefs)], cwd=REPO,
                            capture_output=True, text=True, env=env, timeout=900)
    return result.returncode, result.stdout.splitlines(), result.stderr


def every_offset(cell, pin):
    offsets = ", ".join(f"0.{6 * step:02d} in R0 MY MX R180" for step in range(7))
    return f"cell {cell} pin {pin}: no access point at offset {offsets}"


# Whole runs

def test_committed_lefs_pass(tmp_path):
    assert COMMITTED, "lef/ holds no LEF"
    returncode, lines, stderr = check(tmp_path, *COMMITTED)
    assert lines[-1:] == [pin_access.PASS], "\n".join(lines) + stderr
    assert returncode == 0
    for path in COMMITTED:
        assert f"lef {path}: read, macro {path.stem}" in lines
        assert any(line.startswith(f"cell {path.stem}: pins ") and line.endswith(", access pass at 7 offsets in "
                                                                                "4 orientations") for line in lines)


def test_kit_or4_passes_at_every_offset(tmp_path):
    # The control: the kit's own cell routes in every ORFS block, so a miss here is a fault of the test.
    returncode, lines, stderr = check(tmp_path, kit_cells=["sg13g2_or4_1"])
    assert lines == ["kit sg13g2_or4_1: read",
                     "cell sg13g2_or4_1: pins A B C D X, access pass at 7 offsets in 4 orientations",
                     pin_access.PASS], "\n".join(lines) + stderr
    assert returncode == 0


def test_open_probe_passes(tmp_path):
    returncode, lines, stderr = check(tmp_path, OPEN)
    assert lines == [f"lef {OPEN}: read, macro pin_probe_1",
                     "cell pin_probe_1: pins A B Z, access pass at 7 offsets in 4 orientations",
                     pin_access.PASS], stderr
    assert returncode == 0


def test_pin_on_a_strap_passes(tmp_path):
    # A pin that is one strap, 0.21 um wide, holds its Via1 positions in one column only, off the
    # router's tracks at most offsets.
    lef = CASES / "lef_strap_pin" / "pin_probe_strap.lef"
    returncode, lines, stderr = check(tmp_path, lef)
    assert lines == [f"lef {lef}: read, macro pin_probe_strap",
                     "cell pin_probe_strap: pins A Z, access pass at 7 offsets in 4 orientations",
                     pin_access.PASS], "\n".join(lines) + stderr
    assert returncode == 0


def test_stacked_pins_find_no_pattern(tmp_path):
    # Each of A and B has access points, but two vias over the same columns on the channel levels
    # cannot both be placed, which is why the model keeps two pins' access points two columns apart.
    lef = CASES / "lef_stacked_pins" / "pin_probe_stacked.lef"
    returncode, lines, stderr = check(tmp_path, lef)
    assert lines[:2] == [f"lef {lef}: read, macro pin_probe_stacked",
                         "cell pin_probe_stacked: pins A B Z, no access pattern at 14 places"], "\n".join(lines) + stderr
    assert lines[-1] == pin_access.FAIL
    assert returncode == 1


def test_pin_under_metal2_fails_at_every_offset(tmp_path):
    lef = CASES / "lef_one_covered" / "pin_probe_1.lef"
    returncode, lines, stderr = check(tmp_path, lef)
    assert lines == [f"lef {lef}: read, macro pin_probe_1",
                     "cell pin_probe_1: pins A B Z, no access point for A",
                     every_offset("pin_probe_1", "A"),
                     pin_access.FAIL], "\n".join(lines) + stderr
    assert returncode == 1


def test_covered_probe_lists_both_pins(tmp_path):
    # Z lies 0.10 um beside the obstruction, closer than the Metal2 space of a pad centred on it, and
    # OpenROAD reaches it at some offsets only, so its line is not asserted.
    returncode, lines, stderr = check(tmp_path, CASES / "lef_covered" / "pin_probe_1.lef")
    assert any(line.startswith("cell pin_probe_1: pins A B Z, no access point for A B") for line in lines), \
        "\n".join(lines) + stderr
    assert every_offset("pin_probe_1", "A") in lines
    assert every_offset("pin_probe_1", "B") in lines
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


def test_unknown_kit_cell_fails(tmp_path):
    returncode, lines, _ = check(tmp_path, kit_cells=["sg13g2_nocell_1"])
    assert lines == ["error: the kit's cell LEF defines no macro sg13g2_nocell_1", pin_access.FAIL]
    assert returncode == 1


# Planted Metal2 over a pin

FAULT = REPO / "tests" / "faults" / "metal2_over_pin.patch"


@pytest.mark.long
def test_metal2_strap_over_pin_is_caught(tmp_path):
    # The patch goes to a copy of the source, built in a folder of its own, so the product binary in
    # target/ is never the patched one. The patched draw redraws the solution that `make cells` left,
    # so the cell is not solved again.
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
    build = copy / "build"
    (build / OR4).mkdir(parents=True)
    for name in ("problem.json", "model.smt2", "solution.json"):
        source = REPO / "build" / OR4 / name
        if not source.is_file():
            pytest.fail(f"missing build/{OR4}/{name}; run `make cells` first")
        shutil.copy(source, build / OR4 / name)
    cell = subprocess.run([str(copy / "target" / "release" / "domino"), "draw", OR4, "--build", str(build)],
                          cwd=copy, capture_output=True, text=True, timeout=900)
    assert cell.returncode == 0, cell.stderr

    returncode, lines, stderr = check(tmp_path / "work", build / "lef" / f"{OR4}.lef")
    assert any(line.startswith(f"cell {OR4}: pins Z A B C D CLK, no access point for A") for line in lines), \
        "\n".join(lines) + stderr
    assert every_offset(OR4, "A") in lines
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


def places_x():
    cell = cell_x()
    return [pin_access.Place("u_cell_x_0", cell, 0, False), pin_access.Place("u_cell_x_1", cell, 0, True)]


PLACES = """pin_access: begin places
pin_access: place u_cell_x_0 MX 3840 7560
pin_access: place u_cell_x_1 R180 3840 18900
pin_access: end places
"""


def access_log(errors=(), points=None):
    if errors:
        lines = ["pin_access: begin access", *errors, "pin_access: end access 1", "pin_access: done", ""]
        return PLACES + "\n".join(lines)
    lines = ["pin_access: begin access", "[INFO DRT-0166] Complete pin access.", "pin_access: end access 0",
             "pin_access: begin points"]
    lines += [f"pin_access: points {instance} {pin} {count}" for (instance, pin), count in points.items()]
    return PLACES + "\n".join(lines + ["pin_access: end points", "pin_access: done", ""])


def no_access(instance, pin):
    return f"[ERROR DRT-0073] No access point for {instance}/{pin} (cell_x)."


def fake_pin_access(order, log_of=access_log):
    """Report the first pin of order that is still connected somewhere, at both instances, as
    pin_access does, and the access points once none is left."""
    runs = []
    instances = ("u_cell_x_0", "u_cell_x_1")

    def run(disconnected):
        runs.append(set(disconnected))
        for pin in order:
            left = [instance for instance in instances if (instance, pin) not in disconnected]
            if left:
                return log_of([no_access(instance, pin) for instance in left])
        return log_of(points={(instance, pin): 0 if pin in order else 1 for instance in instances
                              for pin in ("A", "B", "Z")})

    return run, runs


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_two_pins_without_access_are_collected_in_either_order(order):
    run, runs = fake_pin_access(order)
    missing, unpatterned, placed = pin_access.find_missing_access(places_x(), run)
    assert missing == {"u_cell_x_0": ["A", "B"], "u_cell_x_1": ["A", "B"]}
    assert unpatterned == []
    assert placed == {"u_cell_x_0": ("MX", 3840, 7560), "u_cell_x_1": ("R180", 3840, 18900)}
    first = {("u_cell_x_0", order[0]), ("u_cell_x_1", order[0])}
    assert runs == [set(), first, first | {("u_cell_x_0", order[1]), ("u_cell_x_1", order[1])}]


def test_all_pins_with_access_pass():
    run, runs = fake_pin_access(())
    missing, _, _ = pin_access.find_missing_access(places_x(), run)
    assert missing == {"u_cell_x_0": [], "u_cell_x_1": []}
    assert len(runs) == 1


ALL_POINTS = {(instance, pin): 1 for instance in ("u_cell_x_0", "u_cell_x_1") for pin in ("A", "B", "Z")}


@pytest.mark.parametrize("log", [
    access_log(["[ERROR DRT-0074] No access point for PIN/p_cell_x_A."]),
    access_log(["[ERROR DRT-0073] No access point for d_u_cell_x_0_A/X (sg13g2_buf_1)."]),
    access_log([no_access("u_cell_x_0", "VDD")]),
    access_log(["[ERROR DRT-0073] No access point for u_cell_x_0/A (cell_y)."]),
    access_log([no_access("u_cell_x_0", "A"), "[ERROR DRT-0001] something else"]),
    access_log(points={**ALL_POINTS, ("u_cell_x_1", "B"): 0}),
    access_log(points={key: value for key, value in ALL_POINTS.items() if key != ("u_cell_x_0", "B")}),
    access_log(points=ALL_POINTS).replace("[INFO DRT-0166]", "[ERROR DRT-0001]"),
    access_log(points=ALL_POINTS).replace("points u_cell_x_0 Z 1", "points u_cell_x_0 Z one"),
    access_log(points=ALL_POINTS).replace("place u_cell_x_1 R180", "place u_cell_x_1 R90"),
    access_log(points=ALL_POINTS).replace("pin_access: place u_cell_x_1 R180 3840 18900\n", ""),
    access_log(points=ALL_POINTS).replace(PLACES, ""),
])
def test_access_log_with_any_other_outcome_fails(log):
    with pytest.raises(pin_access.CheckError):
        pin_access.find_missing_access(places_x(), lambda disconnected: log)


def no_pattern(*instances):
    return "\n".join(["[ERROR DRT-0085] Valid access pattern combination not found for ", *instances])


def test_instances_without_a_pattern_are_named():
    log = access_log([no_pattern("d_u_cell_x_1_A", "u_cell_x_1", "l_u_cell_x_1_Z")])
    missing, unpatterned, _ = pin_access.find_missing_access(places_x(), lambda disconnected: log)
    assert missing == {"u_cell_x_0": [], "u_cell_x_1": []}
    assert unpatterned == ["u_cell_x_1"]


@pytest.mark.parametrize("errors", [
    [no_pattern("d_u_cell_x_1_A", "l_u_cell_x_1_Z")],
    [no_pattern()],
    [no_pattern("u_cell_x_1"), no_access("u_cell_x_0", "A")],
], ids=["buffers_only", "no_instance", "with_access_error"])
def test_pattern_error_of_another_form_fails(errors):
    log = access_log(errors)
    with pytest.raises(pin_access.CheckError):
        pin_access.find_missing_access(places_x(), lambda disconnected: log)


def test_access_error_for_a_pin_already_left_open_fails():
    log = access_log([no_access("u_cell_x_0", "A")])
    with pytest.raises(pin_access.CheckError, match="again"):
        pin_access.find_missing_access(places_x(), lambda disconnected: log)


# Tracks and offsets

TRACKS = """\
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
"""


def platform(text=TRACKS):
    return pin_access.Platform(Path("make_tracks.tcl"), pin_access.parse_tracks(text, "make_tracks.tcl"), "Metal2-Metal5")


def kit(site_width=480):
    return pin_access.Kit(1000, (site_width, 3780), {}, cell_x())


def test_platform_tracks_give_seven_offsets():
    assert platform().tracks["Metal2"] == tuple(Decimal(value) for value in ("0.0", "0.42", "0.0", "0.42"))
    assert pin_access.offset_count(kit(), platform()) == 7
    assert pin_access.offset_count(kit(), platform(TRACKS.replace("-x_pitch 0.42", "-x_pitch 0.48"))) == 1


@pytest.mark.parametrize("text, reason", [
    (TRACKS.replace(" -y_pitch 0.42", ""), "make_tracks.tcl:2: unparsed line"),
    (TRACKS.replace("-x_pitch 0.42", "-x_pitch wide"), "make_tracks.tcl:2: unparsed line"),
    (TRACKS.replace("-x_pitch 0.42", "-x_pitch 0.0"), "make_tracks.tcl:2: a track pitch must be positive"),
    (TRACKS + TRACKS.splitlines()[1] + "\n", "make_tracks.tcl:4: unparsed line"),
    (TRACKS + "set_tracks Metal4\n", "make_tracks.tcl:4: unparsed line"),
    ("\n".join(TRACKS.splitlines()[::2]), "makes no Metal2 tracks"),
    ("", "makes no Metal1 tracks"),
])
def test_garbled_tracks_fail_naming_the_file(text, reason):
    with pytest.raises(pin_access.CheckError, match=reason):
        pin_access.parse_tracks(text, "make_tracks.tcl")


@pytest.mark.parametrize("text, reason", [
    ("export MIN_ROUTING_LAYER ?= Metal2\n", "config.mk sets no MAX_ROUTING_LAYER"),
    ("export MAX_ROUTING_LAYER ?= Metal5\n", "config.mk sets no MIN_ROUTING_LAYER"),
])
def test_routing_layers_come_from_the_platform(text, reason):
    both = "export MIN_ROUTING_LAYER    ?= Metal2\nexport MAX_ROUTING_LAYER    ?= Metal5\n"
    assert pin_access.parse_routing_layers(both, "config.mk") == "Metal2-Metal5"
    with pytest.raises(pin_access.CheckError, match=reason):
        pin_access.parse_routing_layers(text, "config.mk")


def every_place(cell):
    places = [pin_access.Place(f"u_{k}", cell, k // 4, k % 4 >= 2) for k in range(28)]
    placed = {place.instance: (("MX", "R0", "R180", "MY")[k % 4], 1920 + 480 * (k // 4), 0)
              for k, place in enumerate(places)}
    return places, placed


def test_each_place_gets_its_offset():
    places, placed = every_place(cell_x())
    where = pin_access.offsets_by_cell(places, placed, kit(), platform())
    # 1.92 um is 0.24 past the fourth Metal2 track, and each site moves 0.06 further on.
    assert [where[f"u_{k}"] for k in (0, 5, 10, 27)] == [(240, "MX"), (300, "R0"), (360, "R180"), (180, "MY")]


def test_a_layout_that_leaves_out_a_place_fails():
    places, placed = every_place(cell_x())
    placed["u_5"] = ("R0", 1920, 0)
    with pytest.raises(pin_access.CheckError, match="places cell_x at no offset 0.3 um in R0"):
        pin_access.offsets_by_cell(places, placed, kit(), platform())


@pytest.mark.parametrize("missing", [[(360, "MY"), (0, "R180"), (0, "R0")], [(0, "R0"), (0, "R180"), (360, "MY")]])
def test_missed_offsets_are_named_in_order(missing):
    assert pin_access.describe(missing, kit()) == "0.00 in R0 R180, 0.36 in MY"


def test_missing_flow_home_fails(tmp_path):
    returncode, lines, _ = check(tmp_path, OPEN, env=environment(FLOW_HOME=None))
    assert lines[0].startswith("error: $FLOW_HOME is not set"), lines
    assert lines[-1] == pin_access.FAIL
    assert returncode == 1


def test_missing_track_file_fails_naming_it(tmp_path):
    flow = tmp_path / "flow"
    platform_dir = flow / "platforms" / "ihp-sg13g2"
    platform_dir.mkdir(parents=True)
    (platform_dir / "config.mk").write_text("export MIN_ROUTING_LAYER ?= Metal2\nexport MAX_ROUTING_LAYER ?= Metal5\n")
    returncode, lines, _ = check(tmp_path / "work", OPEN, env=environment(FLOW_HOME=flow))
    assert lines == [f"error: platform file {platform_dir / 'make_tracks.tcl'} does not exist; check $FLOW_HOME",
                     pin_access.FAIL]
    assert returncode == 1
