import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from liberty_file import LibertyError, read_liberty
from spice_runs import CORNERS, deck_body, finish, header, read_waves, simulation_folder, start_ngspice

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
from figures import parse_figures  # noqa: E402

CELL = "domino_or4_fdl_1"
CASE = REPO / "tests" / "cases" / "verilog_falls"
MODEL = REPO / "cells" / CELL / f"{CELL}.v"
EXTRACTED = REPO / "build" / "extracted" / f"{CELL}.spice"

# The ramps of fall.sp and fall_bench.v have the first slew of the constraint tables, in ns.
SLEW = 0.0186

# A fall is placed this share of the constraint past its limit, and at least MARGIN_NS.
SHARE = 0.05
MARGIN_NS = 0.002

LATE_FALL_NS = 1.5
LOADS_PF = (0.010, 0.300)

# Read as signoff reads a level: within a tenth of VDD of a rail, or neither.
LOW, HIGH = 0.1, 0.9


def constraint(corner, timing_type, folder=REPO / "lib"):
    """The first entry of A's fall_constraint of this type, in ns, at both slews 0.0186 ns."""
    library = read_liberty(folder / f"domino_{corner}.lib")
    timing = library.child("cell", CELL).child("pin", "A").child("timing", related_pin="CLK", timing_type=timing_type)
    return timing.child("fall_constraint").entry(SLEW, SLEW)


def fall_time(corner, case):
    """(ns from the CLK rise to the input fall, whether B, C and D fall with A, Z that the Liberty promises)."""
    if case == "before_setup":
        setup = constraint(corner, "setup_rising")
        return -setup - max(SHARE * abs(setup), MARGIN_NS), 1, 0
    if case == "after_hold":
        hold = constraint(corner, "hold_rising")
        return hold + max(SHARE * abs(hold), MARGIN_NS), 0, 1
    if case == "late":
        return LATE_FALL_NS, 0, 1
    raise ValueError(f"no fall case {case!r}")


def level(volts, vdd):
    if volts >= HIGH * vdd:
        return 1
    if volts <= LOW * vdd:
        return 0
    raise ValueError(f"Z at {volts:.4g} V is within neither tenth of VDD = {vdd} V")


def crossings(clock, z, vdd):
    """How often Z crosses VDD/2 from the first sample of evaluate to the last."""
    evaluate = [volts for clock_volts, volts in zip(clock, z) if clock_volts > vdd / 2]
    if len(evaluate) < 2:
        raise ValueError(f"{len(evaluate)} samples with CLK above VDD/2")
    sides = [volts > vdd / 2 for volts in evaluate]
    return sum(before != after for before, after in zip(sides, sides[1:]))


MODEL_LINE = re.compile(r"Z ([01xz]) EDGES (\d+)")


def read_model(text):
    """(Z, edges) from the one result line of fall_bench.v."""
    found = [MODEL_LINE.fullmatch(line) for line in text.splitlines() if line.startswith("Z ")]
    if len(found) != 1 or found[0] is None:
        raise ValueError(f"fall_bench printed {len(found)} result lines, not one that reads 'Z 0|1 EDGES N':\n{text}")
    z, edges = found[0].groups()
    if z not in "01":
        raise ValueError(f"the model left Z at {z}")
    return int(z), int(edges)


# The two simulations

def run_cell(folder, corner, load, fall, together):
    if not EXTRACTED.is_file():
        pytest.fail(f"missing {EXTRACTED.relative_to(REPO)}; run `make extract` first")
    simulation_folder(folder, [EXTRACTED])
    text = header(f"{CELL}, an input falling while CLK is high, {corner}", corner, [EXTRACTED])
    text += [f".param load={load}p fall={fall:.4f}n together={together}"]
    (folder / "fall.sp").write_text("\n".join(text) + "\n" + deck_body(CASE / "fall.sp"))
    finish(start_ngspice(folder, "fall.sp"), folder, "fall.sp")

    vdd = CORNERS[corner]["vdd"]
    z_read = parse_figures((folder / "fall.log").read_text(), ["z_read"], str(folder / "fall.log"))["z_read"]
    waves = read_waves(folder / "waves.txt")
    return level(z_read, vdd), crossings(waves["v(CLK)"], waves["v(Z)"], vdd), z_read / vdd


def run_model(folder, fall, together, sdf=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; the model runs in Icarus Verilog")
    folder.mkdir(exist_ok=True)
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", str(CASE / "fall_bench.v"), str(MODEL)],
                              cwd=folder, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    annotate = [f"+sdf={sdf.name}"] if sdf else []
    run = subprocess.run(["vvp", "-n", "bench.vvp", f"+fall={fall:.4f}", f"+together={together}", *annotate],
                         cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return read_model(run.stdout)


# The model against the cell

CASES = [(corner, case, load) for corner in CORNERS for case in ("before_setup", "after_hold", "late") for load in LOADS_PF]


@pytest.mark.parametrize("corner, case, load", CASES, ids=[f"{corner}-{case}-{round(load * 1000)}fF" for corner, case, load in CASES])
def test_model_keeps_z_as_the_cell_does(corner, case, load, tmp_path):
    fall, together, promised = fall_time(corner, case)
    cell_z, cell_edges, share = run_cell(tmp_path / "cell", corner, load, fall, together)
    assert cell_z == promised, f"the cell ends with Z at {share:.1%} of VDD after a fall {fall * 1000:.1f} ps past the CLK rise"

    model_z, model_edges = run_model(tmp_path / "model", fall, together)
    assert (model_z, model_edges) == (cell_z, cell_edges), (
        f"A falls {fall * 1000:.1f} ps after the CLK rise: the cell ends with Z = {cell_z} ({share:.1%} of VDD) "
        f"after {cell_edges} edges, the model with Z = {model_z} after {model_edges}")


def heavy_load_sdf(folder, corner):
    """An SDF file with the CLK to Z delays of the corner's Liberty at 18.6 ps and max_capacitance."""
    library = read_liberty(REPO / "lib" / f"domino_{corner}.lib")
    z = library.child("cell", CELL).child("pin", "Z")
    load = float(z.attributes["max_capacitance"])
    rise = z.child("timing", related_pin="CLK", timing_type="rising_edge").child("cell_rise").entry(SLEW, load)
    fall = z.child("timing", related_pin="CLK", timing_type="falling_edge").child("cell_fall").entry(SLEW, load)
    folder.mkdir()
    path = folder / "heavy_load.sdf"
    path.write_text(f"""(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "fall_bench")
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "{CELL}")
    (INSTANCE dut)
    (DELAY (ABSOLUTE (IOPATH CLK Z ({rise}) ({fall}))))))
""")
    return path, load


# The model holds Z from its own rise, and at max_capacitance the CLK to Z delay is longer than the hold,
# so a fall between the two drops Z in the model alone. The delays that the model carries are shorter.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "plan:verilog:sdf_hold: under the SDF of a heavy load the model lets Z fall for an input that falls after the hold"))
@pytest.mark.parametrize("corner", CORNERS)
def test_model_keeps_z_under_the_sdf_of_a_heavy_load(corner, tmp_path):
    sdf, load = heavy_load_sdf(tmp_path / "model", corner)
    fall, together, _ = fall_time(corner, "after_hold")

    # Only the comparison may fail as the listed miss, so a failed run fails the test outright.
    try:
        cell_z, cell_edges, share = run_cell(tmp_path / "cell", corner, load, fall, together)
        model = run_model(tmp_path / "model", fall, together, sdf)
    except AssertionError as error:
        pytest.fail(f"a run failed: {error}")
    if cell_z != 1:
        pytest.fail(f"the cell ends with Z at {share:.1%} of VDD at {load} pF")
    assert model == (cell_z, cell_edges), (
        f"A falls {fall * 1000:.1f} ps after the CLK rise: the cell ends with Z = 1 after {cell_edges} edges, "
        f"the model with Z = {model[0]} after {model[1]}")


# The readings

def test_fall_times_lie_just_past_each_limit():
    for corner in CORNERS:
        setup, hold = constraint(corner, "setup_rising"), constraint(corner, "hold_rising")
        early, _, _ = fall_time(corner, "before_setup")
        late, _, _ = fall_time(corner, "after_hold")
        assert -setup - early == pytest.approx(max(SHARE * abs(setup), MARGIN_NS))
        assert late - hold == pytest.approx(max(SHARE * hold, MARGIN_NS))
    with pytest.raises(ValueError, match="no fall case 'inside'"):
        fall_time("typ_1p20V_25C", "inside")


def test_a_missing_constraint_table_fails(tmp_path):
    text = (REPO / "lib" / "domino_typ_1p20V_25C.lib").read_text()
    (tmp_path / "domino_typ_1p20V_25C.lib").write_text(text.replace("timing_type : hold_rising;", "timing_type : hold_falling;"))
    with pytest.raises(LibertyError, match="0 timing groups"):
        constraint("typ_1p20V_25C", "hold_rising", tmp_path)


@pytest.mark.parametrize("volts, read", [(1.081, 1), (0.119, 0)])
def test_level_just_inside_each_limit(volts, read):
    assert level(volts, 1.2) == read


@pytest.mark.parametrize("volts", [1.079, 0.121])
def test_level_just_past_each_limit_fails(volts):
    with pytest.raises(ValueError, match="within neither tenth"):
        level(volts, 1.2)


def test_crossings_count_each_way_in_evaluate_only():
    clock = [0.0, 1.2, 1.2, 1.2, 1.2, 1.2, 0.0, 0.0]
    assert crossings(clock, [1.2, 0.0, 0.7, 1.1, 0.2, 0.1, 1.2, 0.0], 1.2) == 2
    assert crossings(clock, [0.0, 1.1, 1.0, 0.1, 0.5, 0.7, 0.0, 1.2], 1.2) == 2
    assert crossings(clock, [1.2, 0.0, 0.1, 0.5, 0.4, 0.3, 1.2, 1.2], 1.2) == 0
    with pytest.raises(ValueError, match="1 samples with CLK above"):
        crossings([0.0, 1.2, 0.0], [0.0, 0.0, 0.0], 1.2)


def test_model_line_is_read_and_a_garbled_or_missing_one_fails():
    assert read_model("Z 1 EDGES 1\n") == (1, 1)
    assert read_model("VCD info\nZ 0 EDGES 0\n") == (0, 0)
    for text in ("", "Z 1 EDGE 1\n", "Z 1 EDGES 1\nZ 1 EDGES 1\n", "Z 1 EDGES one\n"):
        with pytest.raises(ValueError, match="result lines"):
            read_model(text)
    with pytest.raises(ValueError, match="left Z at x"):
        read_model("Z x EDGES 2\n")
