import itertools
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from liberty_file import LibertyError, numbers, read_liberty

# The searches of own_figures take about a minute, so the module runs on one pytest-xdist worker,
# which makes them once.
pytestmark = pytest.mark.xdist_group("constraints")

REPO = Path(__file__).resolve().parents[1]
DECKS = REPO / "tests" / "cases" / "constraints"
NETLIST = REPO / "build" / "extracted" / "domino_or4_fdl_1.spice"
LIBERTY = REPO / "lib"
CELL = "domino_or4_fdl_1"


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temperature: int


CORNERS = (Corner("typ_1p20V_25C", "mos_tt", 1.20, 25), Corner("slow_1p08V_125C", "mos_ss", 1.08, 125))

# Times are in ns. We check entry [0][0] of each table, where the input and the CLK slew are both 0.0186 ns.
SLEW = 0.0186
BRACKET = (-0.5, 0.5)
RESOLUTION = 0.001
TOLERANCE = 0.003
SENSE_MARGIN = 0.020
WORKERS = 2

# The decks place each edge's VDD/2 crossing by a parameter, and ngspice's measure of it must agree
# to within this.
PLACEMENT = 0.0001

CONSTRAINTS = ("setup_rising", "hold_rising")


class SearchError(Exception):
    pass


class SimulationError(Exception):
    pass


# Search

def least_passing(passes, low, high, resolution):
    # Both edges are tried first, so a crossing outside the bracket fails instead of returning an edge.
    if passes(low):
        raise SearchError(f"passes at the lower edge {low} ns, so the crossing is not inside the bracket")
    if not passes(high):
        raise SearchError(f"fails at the upper edge {high} ns, so the crossing is not inside the bracket")

    for _ in range(math.ceil(math.log2((high - low) / resolution))):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# Runs

def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    ngspice = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = ngspice / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise SimulationError(f"{models} is missing")
    osdi = sorted((ngspice / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"{ngspice / 'osdi'} holds no OSDI model")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    if not NETLIST.is_file():
        raise SimulationError(f"{NETLIST} is missing; `signoff extract` writes it")
    return models, osdi


def fill(template, values):
    text = template
    for name, value in values.items():
        text = text.replace(f"@{name}@", value)
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise SimulationError("the deck has no value for " + ", ".join(left))
    return text


def read_measures(log, names, where):
    for line in log.splitlines():
        if line.startswith("Error") or "failed" in line:
            raise SimulationError(f"{where}: {line.strip()}")

    figures = {}
    for name in names:
        # ngspice prints the measures a second time when tran ends at its stop time, with the same text.
        printed = set(re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE))
        if not printed:
            raise SimulationError(f"{where}: no value for {name}")
        if len(printed) > 1:
            raise SimulationError(f"{where}: {name} is printed as " + " and ".join(sorted(printed)))
        try:
            value = float(printed.pop())
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"{where}: {name} has no number")
        figures[name] = value
    return figures


def simulate(folder, deck, corner, values, measures):
    models, osdi = kit_files()
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    shutil.copy(NETLIST, folder)
    corner_values = {"MODELS": str(models), "CORNER": corner.models, "TEMPERATURE": str(corner.temperature),
                     "VDD": f"{corner.vdd}", "INPUT_SLEW": f"{SLEW}n", "CLK_SLEW": f"{SLEW}n"}
    (folder / "run.sp").write_text(fill((DECKS / deck).read_text(), corner_values | values))

    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise SimulationError(f"ngspice stopped with code {code}; see {folder / 'run.log'}")
    return read_measures((folder / "run.log").read_text(), measures, folder / "run.log")


def check_placement(measured, wanted, name, folder):
    if abs(measured - wanted) > PLACEMENT:
        raise SimulationError(f"{folder}: the deck placed {name} at {measured:.5f} ns, not {wanted:.5f} ns")


def nanoseconds(value):
    return f"{value:.10f}n"


def setup_run(folder, corner, together, setup):
    figures = simulate(folder, "setup.sp", corner, {"SETUP": nanoseconds(setup), "TOGETHER": "1" if together else "0"},
                       ("clk_half", "a_half", "b_level", "z_peak", "z_end"))
    check_placement((figures["clk_half"] - figures["a_half"]) * 1e9, setup, "the setup", folder)
    b_wanted = corner.vdd if together else 0.0
    if abs(figures["b_level"] - b_wanted) > 0.01 * corner.vdd:
        raise SimulationError(f"{folder}: B sits at {figures['b_level']} V before the inputs fall, not {b_wanted} V")
    return figures


def hold_run(folder, corner, hold):
    figures = simulate(folder, "hold.sp", corner, {"HOLD": nanoseconds(hold)},
                       ("clk_half", "a_half", "z_peak", "z_end"))
    check_placement((figures["a_half"] - figures["clk_half"]) * 1e9, hold, "the hold", folder)
    return figures


def setup_passes(root, corner, together):
    numbers = itertools.count()

    def passes(setup):
        figures = setup_run(root / f"run{next(numbers):02d}", corner, together, setup)
        return figures["z_peak"] < 0.1 * corner.vdd

    return passes


def hold_passes(root, corner):
    numbers = itertools.count()

    def passes(hold):
        figures = hold_run(root / f"run{next(numbers):02d}", corner, hold)
        return figures["z_peak"] >= 0.9 * corner.vdd and figures["z_end"] >= 0.9 * corner.vdd

    return passes


@dataclass(frozen=True)
class Found:
    value: float
    runs: int
    seconds: float


def search(root, passes):
    start = time.monotonic()
    value = least_passing(passes, *BRACKET, RESOLUTION)
    return Found(value, len(list(root.iterdir())), time.monotonic() - start)


# Waveforms

def read_waves(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        for name, value in zip(names, line.split(), strict=True):
            columns[name].append(float(value))
    return columns


def crossing(times, signal, level, rising, after=0.0):
    for index in range(1, len(times)):
        before, now = signal[index - 1], signal[index]
        if times[index] > after and ((rising and before < level <= now) or (not rising and before > level >= now)):
            return times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1])
    return None


# Liberty

def only(items, what):
    if len(items) != 1:
        raise LibertyError(f"{len(items)} groups for {what}, not one")
    return items[0]


def constraint_tables(library):
    # Every setup and hold table of the cell, by pin and type
    tables = {}
    cell = only(library.children("cell", CELL), f"cell {CELL}")
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            timing_type = timing.attributes.get("timing_type")
            if timing_type in CONSTRAINTS and timing.attributes.get("related_pin") == "CLK":
                if (pin.name, timing_type) in tables:
                    raise LibertyError(f"pin {pin.name} has two {timing_type} groups")
                table = only(timing.children("fall_constraint"), f"pin {pin.name} {timing_type} fall_constraint")
                tables[pin.name, timing_type] = table
    return tables


def first_entry(library, table, what):
    template = only(library.children("lu_table_template", table.name), f"template {table.name}")
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables != ("constrained_pin_transition", "related_pin_transition"):
        raise LibertyError(f"template {table.name} has variables {variables}")
    for index in ("index_1", "index_2"):
        given = table.attributes.get(index) or template.attributes.get(index)
        if not given or numbers(given[0], f"{what} {index}")[0] != SLEW:
            raise LibertyError(f"{what} {index} does not start at {SLEW}")
    rows = [numbers(row, f"{what} values") for row in table.attributes.get("values", [])]
    if len(rows) != 2 or any(len(row) != 2 for row in rows):
        raise LibertyError(f"{what} values are not 2 by 2")
    return rows[0][0]


def liberty_entry(path, pin, timing_type):
    library = read_liberty(path)
    if library.attributes.get("time_unit") != "1ns":
        raise LibertyError(f"{path} has time_unit {library.attributes.get('time_unit')!r}, not 1ns")
    table = constraint_tables(library).get((pin, timing_type))
    if table is None:
        raise LibertyError(f"{path}: pin {pin} has no {timing_type} fall_constraint related to CLK")
    return first_entry(library, table, f"{path.name} pin {pin} {timing_type}")


# Searches at both corners

@pytest.fixture(scope="module")
def own_figures(tmp_path_factory):
    root = tmp_path_factory.mktemp("constraints")
    searches = {}
    for corner in CORNERS:
        for name, together in (("setup_all_four", True), ("setup_a_alone", False)):
            folder = root / corner.name / name
            searches[corner.name, name] = (folder, setup_passes(folder, corner, together))
        folder = root / corner.name / "hold"
        searches[corner.name, "hold"] = (folder, hold_passes(folder, corner))

    # Each search is a chain of runs, and two chains run side by side.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(search, folder, passes) for key, (folder, passes) in searches.items()}
        found = {key: future.result() for key, future in futures.items()}

    for (corner, name), result in found.items():
        print(f"{corner} {name}: {result.value * 1000:.1f} ps, {result.runs} runs in {result.seconds:.1f} s")
    return found


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_liberty_matches_own_search(corner, own_figures):
    path = LIBERTY / f"domino_{corner.name}.lib"
    pairs = (("setup_rising", liberty_entry(path, "A", "setup_rising"), own_figures[corner.name, "setup_all_four"]),
             ("hold_rising", liberty_entry(path, "A", "hold_rising"), own_figures[corner.name, "hold"]))
    misses = []
    for timing_type, entry, own in pairs:
        print(f"{corner.name} {timing_type}: Liberty {entry * 1000:.1f} ps, own search {own.value * 1000:.1f} ps")
        if abs(entry - own.value) > TOLERANCE:
            misses.append(f"{timing_type} is {entry} ns in the Liberty and {own.value:.4f} ns in our search")
    assert not misses, f"{path.name}: " + "; ".join(misses)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_a_alone_has_a_more_negative_setup_than_all_four(corner, own_figures):
    together = own_figures[corner.name, "setup_all_four"].value
    alone = own_figures[corner.name, "setup_a_alone"].value
    print(f"{corner.name} setup: all four falling {together * 1000:.1f} ps, A alone {alone * 1000:.1f} ps")
    assert alone < together


def sense_case(together, side):
    marks = []
    if side == "late" and not together:
        # A single conducting input discharges DYN slowly, so 20 ps past the setup point Z has left 10 %
        # of VDD but not yet reached half of it.
        marks = [pytest.mark.xfail(strict=True, raises=AssertionError,
                                   reason="with A alone, Z stays below VDD/2 at 20 ps past the setup point")]
    return pytest.param(together, side, marks=marks, id=f"{'all_four' if together else 'a_alone'}-{side}")


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("together, side", [sense_case(together, side) for together in (True, False)
                                            for side in ("early", "late")])
def test_setup_deck_sense_in_the_waveform(corner, together, side, own_figures, tmp_path):
    found = own_figures[corner.name, "setup_all_four" if together else "setup_a_alone"].value
    setup = found + SENSE_MARGIN if side == "early" else found - SENSE_MARGIN
    setup_run(tmp_path / side, corner, together, setup)

    waves = read_waves(tmp_path / side / "waves.txt")
    times, half = waves["time"], corner.vdd / 2
    clk = crossing(times, waves["v(CLK)"], half, rising=True)
    fall = crossing(times, waves["v(A)"], half, rising=False)
    assert clk is not None and fall is not None, "CLK or A does not cross VDD/2"
    assert (clk - fall) * 1e9 == pytest.approx(setup, abs=PLACEMENT)

    peak = max(z for t, z in zip(times, waves["v(Z)"]) if t >= clk)
    if side == "early":
        assert peak < 0.1 * corner.vdd, f"Z rises to {peak:.3f} V with the setup at {setup:.4f} ns"
    else:
        assert crossing(times, waves["v(Z)"], half, rising=True, after=clk) is not None, \
            f"Z peaks at {peak:.3f} V with the setup at {setup:.4f} ns"


# Search, with made-up pass and fail functions

def crossing_at(edge):
    tried = []

    def passes(value):
        tried.append(value)
        return value >= edge

    return passes, tried


def test_search_finds_a_crossing_at_minus_18_ps():
    passes, tried = crossing_at(-0.018)
    found = least_passing(passes, *BRACKET, RESOLUTION)
    assert -0.018 <= found < -0.018 + RESOLUTION
    assert len(tried) == 12


@pytest.mark.parametrize("edge", (-0.4995, 0.4995), ids=("lower", "upper"))
def test_search_finds_a_crossing_just_inside_an_edge(edge):
    passes, _ = crossing_at(edge)
    found = least_passing(passes, *BRACKET, RESOLUTION)
    assert edge <= found < edge + RESOLUTION


@pytest.mark.parametrize("edge, message", ((-0.6, "lower edge"), (0.6, "upper edge")), ids=("below", "above"))
def test_search_fails_without_a_crossing_in_the_bracket(edge, message):
    passes, tried = crossing_at(edge)
    with pytest.raises(SearchError, match=message):
        least_passing(passes, *BRACKET, RESOLUTION)
    assert len(tried) <= 2


# Deck filling and measure lines

LOG = """\
  Measurements for Transient Analysis

clk_half            =   1.50000e-09
a_half              =   1.52500e-09
z_peak              =  1.203126e-03 at=  1.681000e-09
z_end               =  1.286421e-07
"""


def test_measures_are_read():
    figures = read_measures(LOG + LOG, ("clk_half", "z_peak"), "run.log")
    assert figures == {"clk_half": pytest.approx(1.5e-9), "z_peak": pytest.approx(1.203126e-3)}


@pytest.mark.parametrize("log, message", (
    (LOG.replace("z_end ", "z_tail "), "no value for z_end"),
    (LOG + "z_end               =  1.3e-07\n", "z_end is printed as"),
    (LOG.replace("1.286421e-07", "1.28642le-07"), "z_end has no number"),
    (LOG + " .meas tran z_end find v(z) at=3.5e-09 failed!\n", "failed"),
    (LOG + "Error: measure  z_end  find(AT) : out of interval\n", "out of interval"),
))
def test_bad_measure_lines_fail(log, message):
    with pytest.raises(SimulationError, match=message):
        read_measures(log, ("clk_half", "a_half", "z_peak", "z_end"), "run.log")


def test_deck_with_an_unfilled_value_fails():
    with pytest.raises(SimulationError, match="@HOLD@"):
        fill((DECKS / "hold.sp").read_text(), {"VDD": "1.2"})


# Liberty reading

LIBRARY = """\
library (test) {
  time_unit : "1ns";
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294");
    index_2 ("0.0186, 0.3294");
  }
  cell (domino_or4_fdl_1) {
    pin (A) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_2x2) {
          values ( \\
"SETUP, -0.0500", \\
"-0.0500, -0.0500" \\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_2x2) {
          values ("HOLD, 0.0500", "0.0500, 0.0500");
        }
      }
    }
  }
}
"""


def library_file(tmp_path, setup="-0.0500", hold="0.0500"):
    path = tmp_path / "test.lib"
    path.write_text(LIBRARY.replace("SETUP", setup).replace("HOLD", hold))
    return path


def test_first_entries_are_read(tmp_path):
    path = library_file(tmp_path, setup="-0.0412", hold="0.0871")
    assert liberty_entry(path, "A", "setup_rising") == -0.0412
    assert liberty_entry(path, "A", "hold_rising") == 0.0871


def test_missing_constraint_fails(tmp_path):
    path = library_file(tmp_path)
    with pytest.raises(LibertyError, match="pin B has no setup_rising"):
        liberty_entry(path, "B", "setup_rising")


def test_swapped_template_variables_fail(tmp_path):
    path = library_file(tmp_path)
    path.write_text(path.read_text().replace("variable_1 : constrained", "variable_1 : related")
                    .replace("variable_2 : related", "variable_2 : constrained"))
    with pytest.raises(LibertyError, match="has variables"):
        liberty_entry(path, "A", "setup_rising")


def test_unclosed_library_fails(tmp_path):
    path = library_file(tmp_path)
    path.write_text(path.read_text().rstrip().removesuffix("}"))
    with pytest.raises(LibertyError, match="not closed"):
        read_liberty(path)


def test_attribute_without_semicolon_fails(tmp_path):
    path = library_file(tmp_path)
    path.write_text(path.read_text().replace('time_unit : "1ns";', 'time_unit : "1ns"'))
    with pytest.raises(LibertyError, match=r"time_unit in library \(test\) does not end with a semicolon"):
        read_liberty(path)
