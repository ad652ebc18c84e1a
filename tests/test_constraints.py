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

# The searches of own_figures take minutes, so the module runs on one pytest-xdist worker, which makes
# them once.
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

# Times are in ns and loads in pF.
SLEWS = (0.0186, 0.3294)
SLEW_PAIRS = tuple(itertools.product(SLEWS, SLEWS))
CHARACTERISATION_LOAD = 0.0648
LIGHTEST_LOAD = 0.001
HEAVIEST_LOAD = 0.3

# The tables take the worst of the five loads of the delay index, so we also search one load
# inside the interval next to each extreme.
SETUP_BETWEEN_LOAD = 0.012
HOLD_BETWEEN_LOAD = 0.24

# Holds at the heaviest load reach about 0.8 ns, hence the wider bracket.
SETUP_BRACKET = (-0.5, 0.5)
HOLD_BRACKET = (-0.5, 1.5)
RESOLUTION = 0.001

# At the heaviest load Z climbs so slowly near the hold that the hold still fell by 6 ps from an 8 ns to
# a 16 ns evaluate phase, and by at most one search step more at 32 ns (README.md).
EVALUATE = 16.0

SENSE_MARGIN = 0.020
WORKERS = 3

RELATIVE_TOLERANCE = 0.05
ABSOLUTE_TOLERANCE = 0.002

# The decks place each edge's VDD/2 crossing by a parameter, and ngspice's measure of it must agree
# to within this.
PLACEMENT = 0.0001

CONSTRAINTS = ("setup_rising", "hold_rising")


class SearchError(Exception):
    pass


class SimulationError(Exception):
    pass


# Tolerance

def within_tolerance(measured, entry, both_sides):
    """Whether a searched setup or hold agrees with its table entry to 5 % of the entry or 2 ps, whichever
    is more. A measured value above the entry makes the table optimistic, and one below it pessimistic,
    which only fails with both_sides."""
    allowance = max(RELATIVE_TOLERANCE * abs(entry), ABSOLUTE_TOLERANCE)
    safe = measured - entry <= allowance
    return safe and (not both_sides or entry - measured <= allowance)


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


@dataclass(frozen=True)
class Point:
    kind: str
    load: float
    input_slew: float = SLEWS[0]
    clock_slew: float = SLEWS[0]

    @property
    def folder(self):
        return f"{self.kind}_{self.load * 1000:g}fF_{self.input_slew}_{self.clock_slew}"

    def __str__(self):
        return (f"{self.kind} at {self.load * 1000:g} fF, input slew {self.input_slew} ns, "
                f"CLK slew {self.clock_slew} ns")


# A setup search drops all four inputs together unless it is setup_a_alone. Every hold search is of A.
POINTS = (
    Point("setup_all_four", CHARACTERISATION_LOAD),
    Point("setup_a_alone", CHARACTERISATION_LOAD),
    Point("hold", CHARACTERISATION_LOAD),
    *(Point("setup_all_four", LIGHTEST_LOAD, input_slew, clock_slew) for input_slew, clock_slew in SLEW_PAIRS),
    *(Point("hold", HEAVIEST_LOAD, input_slew, clock_slew) for input_slew, clock_slew in SLEW_PAIRS),
    Point("setup_all_four", SETUP_BETWEEN_LOAD),
    Point("hold", HOLD_BETWEEN_LOAD),
)

SEARCH_KINDS = {"setup_rising": "setup_all_four", "hold_rising": "hold"}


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


def simulate(folder, deck, corner, point, values, measures):
    models, osdi = kit_files()
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    shutil.copy(NETLIST, folder)
    point_values = {"MODELS": str(models), "CORNER": corner.models, "TEMPERATURE": str(corner.temperature),
                    "VDD": f"{corner.vdd}", "INPUT_SLEW": f"{point.input_slew}n", "CLK_SLEW": f"{point.clock_slew}n",
                    "LOAD": f"{point.load}p", "EVALUATE": f"{EVALUATE}n"}
    (folder / "run.sp").write_text(fill((DECKS / deck).read_text(), point_values | values))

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


def setup_run(folder, corner, point, setup):
    together = point.kind == "setup_all_four"
    figures = simulate(folder, "setup.sp", corner, point,
                       {"SETUP": nanoseconds(setup), "TOGETHER": "1" if together else "0"},
                       ("clk_half", "a_half", "b_level", "z_peak", "z_end"))
    check_placement((figures["clk_half"] - figures["a_half"]) * 1e9, setup, "the setup", folder)
    b_wanted = corner.vdd if together else 0.0
    if abs(figures["b_level"] - b_wanted) > 0.01 * corner.vdd:
        raise SimulationError(f"{folder}: B sits at {figures['b_level']} V before the inputs fall, not {b_wanted} V")
    return figures


def hold_run(folder, corner, point, hold):
    figures = simulate(folder, "hold.sp", corner, point, {"HOLD": nanoseconds(hold)},
                       ("clk_half", "a_half", "z_peak", "z_end"))
    check_placement((figures["a_half"] - figures["clk_half"]) * 1e9, hold, "the hold", folder)
    return figures


def passes_at(root, corner, point):
    runs = itertools.count()

    def setup_passes(setup):
        figures = setup_run(root / f"run{next(runs):02d}", corner, point, setup)
        return figures["z_peak"] < 0.1 * corner.vdd

    def hold_passes(hold):
        figures = hold_run(root / f"run{next(runs):02d}", corner, point, hold)
        return figures["z_peak"] >= 0.9 * corner.vdd and figures["z_end"] >= 0.9 * corner.vdd

    if point.kind == "hold":
        return hold_passes, HOLD_BRACKET
    return setup_passes, SETUP_BRACKET


@dataclass(frozen=True)
class Found:
    value: float
    runs: int
    seconds: float


def search(root, corner, point):
    start = time.monotonic()
    passes, bracket = passes_at(root, corner, point)
    value = least_passing(passes, *bracket, RESOLUTION)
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


def table_index(library, table, number, what):
    template = only(library.children("lu_table_template", table.name), f"template {table.name}")
    given = table.attributes.get(f"index_{number}") or template.attributes.get(f"index_{number}")
    if not given or len(given) != 1:
        raise LibertyError(f"{what} has no index_{number}")
    return numbers(given[0], f"{what} index_{number}")


def position(index, value, what):
    found = [place for place, item in enumerate(index) if math.isclose(item, value, rel_tol=0, abs_tol=1e-9)]
    if len(found) != 1:
        raise LibertyError(f"{what} holds {value} {len(found)} times, not once")
    return found[0]


def table_entry(library, table, input_slew, clock_slew, what):
    template = only(library.children("lu_table_template", table.name), f"template {table.name}")
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables != ("constrained_pin_transition", "related_pin_transition"):
        raise LibertyError(f"template {table.name} has variables {variables}")

    input_index = table_index(library, table, 1, what)
    clock_index = table_index(library, table, 2, what)
    rows = [numbers(row, f"{what} values") for row in table.attributes.get("values", [])]
    if len(input_index) != 2 or len(clock_index) != 2 or len(rows) != 2 or any(len(row) != 2 for row in rows):
        raise LibertyError(f"{what} values are not 2 by 2")
    row = position(input_index, input_slew, f"{what} index_1")
    column = position(clock_index, clock_slew, f"{what} index_2")
    return rows[row][column]


def read_library(path):
    library = read_liberty(path)
    if library.attributes.get("time_unit") != "1ns":
        raise LibertyError(f"{path} has time_unit {library.attributes.get('time_unit')!r}, not 1ns")
    load_unit = library.attributes.get("capacitive_load_unit")
    if load_unit != ["1", "pf"]:
        raise LibertyError(f"{path} has capacitive_load_unit {load_unit}, not 1 pf")
    return library


def liberty_entry(path, pin, timing_type, input_slew, clock_slew):
    library = read_library(path)
    table = constraint_tables(library).get((pin, timing_type))
    if table is None:
        raise LibertyError(f"{path}: pin {pin} has no {timing_type} fall_constraint related to CLK")
    return table_entry(library, table, input_slew, clock_slew, f"{path.name} pin {pin} {timing_type}")


def load_range(path):
    # The least load of Z's tables and Z's max_capacitance, the loads that OpenSTA admits
    library = read_library(path)
    cell = only(library.children("cell", CELL), f"cell {CELL}")
    output = only(cell.children("pin", "Z"), "pin Z")
    loads = []
    for timing in output.children("timing"):
        for table in timing.groups:
            template = only(library.children("lu_table_template", table.name), f"template {table.name}")
            for number in (1, 2):
                if template.attributes.get(f"variable_{number}") == "total_output_net_capacitance":
                    loads += table_index(library, table, number, f"{path.name} pin Z {table.kind}")
    if not loads:
        raise LibertyError(f"{path.name}: pin Z has no table indexed by its load")
    if "max_capacitance" not in output.attributes:
        raise LibertyError(f"{path.name}: pin Z has no max_capacitance")
    return min(loads), numbers(output.attributes["max_capacitance"], f"{path.name} pin Z max_capacitance")[0]


# Searches at both corners

@pytest.fixture(scope="module")
def own_figures(tmp_path_factory):
    root = tmp_path_factory.mktemp("constraints")

    # Each search is a chain of runs, and three chains run side by side. A search that fails keeps its
    # error, which fails the tests of that point only.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {(corner.name, point): pool.submit(search, root / corner.name / point.folder, corner, point)
                   for corner in CORNERS for point in POINTS}
        found = {}
        for key, future in futures.items():
            try:
                found[key] = future.result()
            except (SearchError, SimulationError) as error:
                found[key] = error

    for (corner, point), result in found.items():
        if isinstance(result, Found):
            print(f"{corner} {point}: {result.value * 1000:.1f} ps, {result.runs} runs in {result.seconds:.1f} s")
        else:
            print(f"{corner} {point}: no result, {result}")
    return found


def searched(own_figures, corner, point):
    result = own_figures[corner.name, point]
    if not isinstance(result, Found):
        raise result
    return result.value


def compare_with_liberty(own_figures, corner, timing_type, point, both_sides):
    path = LIBERTY / f"domino_{corner.name}.lib"
    entry = liberty_entry(path, "A", timing_type, point.input_slew, point.clock_slew)
    measured = searched(own_figures, corner, point)
    print(f"{corner.name} {point}: Liberty {entry * 1000:.1f} ps, own search {measured * 1000:.1f} ps")
    direction = "away from" if both_sides else "later than"
    assert within_tolerance(measured, entry, both_sides), \
        (f"{path.name} pin A {timing_type} is {entry * 1000:.1f} ps, and our search of the {point} needs "
         f"{measured * 1000:.1f} ps, more than 5 % or 2 ps {direction} it")


def corner_ids(corner):
    return corner.name


EXTREMES = [pytest.param(corner, timing_type, Point(SEARCH_KINDS[timing_type], load, input_slew, clock_slew),
                         id=f"{corner.name}-{timing_type}-input{input_slew}-clk{clock_slew}")
            for corner in CORNERS
            for timing_type, load in (("setup_rising", LIGHTEST_LOAD), ("hold_rising", HEAVIEST_LOAD))
            for input_slew, clock_slew in SLEW_PAIRS]


@pytest.mark.long
@pytest.mark.parametrize("corner, timing_type, point", EXTREMES)
def test_table_is_not_optimistic_at_the_load_extremes(corner, timing_type, point, own_figures):
    compare_with_liberty(own_figures, corner, timing_type, point, both_sides=False)


@pytest.mark.long
@pytest.mark.parametrize("corner, timing_type, point", EXTREMES)
def test_table_matches_the_load_it_is_measured_at(corner, timing_type, point, own_figures):
    compare_with_liberty(own_figures, corner, timing_type, point, both_sides=True)


@pytest.mark.long
@pytest.mark.parametrize("corner", CORNERS, ids=corner_ids)
@pytest.mark.parametrize("timing_type, load", (("setup_rising", SETUP_BETWEEN_LOAD),
                                               ("hold_rising", HOLD_BETWEEN_LOAD)))
def test_table_is_not_optimistic_between_index_loads(corner, timing_type, load, own_figures):
    compare_with_liberty(own_figures, corner, timing_type, Point(SEARCH_KINDS[timing_type], load), both_sides=False)


@pytest.mark.long
@pytest.mark.parametrize("corner", CORNERS, ids=corner_ids)
@pytest.mark.parametrize("timing_type", CONSTRAINTS)
def test_table_is_not_optimistic_at_the_characterisation_load(corner, timing_type, own_figures):
    point = Point(SEARCH_KINDS[timing_type], CHARACTERISATION_LOAD)
    compare_with_liberty(own_figures, corner, timing_type, point, both_sides=False)


@pytest.mark.parametrize("corner", CORNERS, ids=corner_ids)
def test_searched_loads_are_the_liberty_extremes(corner):
    assert load_range(LIBERTY / f"domino_{corner.name}.lib") == (LIGHTEST_LOAD, HEAVIEST_LOAD)


@pytest.mark.long
@pytest.mark.parametrize("corner", CORNERS, ids=corner_ids)
def test_a_alone_has_a_more_negative_setup_than_all_four(corner, own_figures):
    together = searched(own_figures, corner, Point("setup_all_four", CHARACTERISATION_LOAD))
    alone = searched(own_figures, corner, Point("setup_a_alone", CHARACTERISATION_LOAD))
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


@pytest.mark.long
@pytest.mark.parametrize("corner", CORNERS, ids=corner_ids)
@pytest.mark.parametrize("together, side", [sense_case(together, side) for together in (True, False)
                                            for side in ("early", "late")])
def test_setup_deck_sense_in_the_waveform(corner, together, side, own_figures, tmp_path):
    point = Point("setup_all_four" if together else "setup_a_alone", CHARACTERISATION_LOAD)
    found = searched(own_figures, corner, point)
    setup = found + SENSE_MARGIN if side == "early" else found - SENSE_MARGIN
    setup_run(tmp_path / side, corner, point, setup)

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


# Tolerance, with made-up figures

@pytest.mark.parametrize("measured, entry, safe, measured_there", (
    pytest.param(0.3152, 0.3000, False, False, id="hold-just-past-5-percent-late"),
    pytest.param(0.3148, 0.3000, True, True, id="hold-just-inside-5-percent-late"),
    pytest.param(0.2848, 0.3000, True, False, id="hold-just-past-5-percent-early"),
    pytest.param(0.2852, 0.3000, True, True, id="hold-just-inside-5-percent-early"),
    pytest.param(0.0221, 0.0200, False, False, id="hold-just-past-2-ps-late"),
    pytest.param(0.0219, 0.0200, True, True, id="hold-just-inside-2-ps-late"),
    pytest.param(0.0179, 0.0200, True, False, id="hold-just-past-2-ps-early"),
    pytest.param(-0.1898, -0.2000, False, False, id="setup-just-past-5-percent-late"),
    pytest.param(-0.1902, -0.2000, True, True, id="setup-just-inside-5-percent-late"),
    pytest.param(-0.2102, -0.2000, True, False, id="setup-just-past-5-percent-early"),
    pytest.param(-0.0279, -0.0300, False, False, id="setup-just-past-2-ps-late"),
    pytest.param(-0.0281, -0.0300, True, True, id="setup-just-inside-2-ps-late"),
    pytest.param(-0.0321, -0.0300, True, False, id="setup-just-past-2-ps-early"),
    pytest.param(-0.0319, -0.0300, True, True, id="setup-just-inside-2-ps-early"),
))
def test_tolerance_rule(measured, entry, safe, measured_there):
    assert within_tolerance(measured, entry, both_sides=False) == safe
    assert within_tolerance(measured, entry, both_sides=True) == measured_there


def test_optimistic_and_pessimistic_tables_fail_different_rules():
    # The same two figures in both orders: a table 10 ps below the cell, then 10 ps above it
    assert not within_tolerance(0.110, 0.100, both_sides=False)
    assert within_tolerance(0.100, 0.110, both_sides=False)
    assert not within_tolerance(0.100, 0.110, both_sides=True)


@pytest.mark.parametrize("measured, entry", ((math.nan, 0.1), (0.1, math.nan)), ids=("measured", "entry"))
def test_tolerance_rule_fails_without_a_number(measured, entry):
    assert not within_tolerance(measured, entry, both_sides=False)
    assert not within_tolerance(measured, entry, both_sides=True)


# Search, with made-up pass and fail functions

def crossing_at(edge):
    tried = []

    def passes(value):
        tried.append(value)
        return value >= edge

    return passes, tried


def test_setup_search_finds_a_crossing_at_minus_18_ps():
    passes, tried = crossing_at(-0.018)
    found = least_passing(passes, *SETUP_BRACKET, RESOLUTION)
    assert -0.018 <= found < -0.018 + RESOLUTION
    assert len(tried) == 12


def test_hold_search_finds_a_crossing_at_776_ps():
    passes, tried = crossing_at(0.776)
    found = least_passing(passes, *HOLD_BRACKET, RESOLUTION)
    assert 0.776 <= found < 0.776 + RESOLUTION
    assert len(tried) == 13


BRACKETS = {"setup": SETUP_BRACKET, "hold": HOLD_BRACKET}


@pytest.mark.parametrize("bracket", BRACKETS.values(), ids=list(BRACKETS))
@pytest.mark.parametrize("side", ("lower", "upper"))
def test_search_finds_a_crossing_just_inside_an_edge(bracket, side):
    edge = bracket[0] + 0.0005 if side == "lower" else bracket[1] - 0.0005
    passes, _ = crossing_at(edge)
    found = least_passing(passes, *bracket, RESOLUTION)
    assert edge <= found < edge + RESOLUTION


@pytest.mark.parametrize("bracket", BRACKETS.values(), ids=list(BRACKETS))
@pytest.mark.parametrize("side, message", (("below", "lower edge"), ("above", "upper edge")))
def test_search_fails_without_a_crossing_in_the_bracket(bracket, side, message):
    passes, tried = crossing_at(bracket[0] - 0.1 if side == "below" else bracket[1] + 0.1)
    with pytest.raises(SearchError, match=message):
        least_passing(passes, *bracket, RESOLUTION)
    assert len(tried) <= 2


def test_failed_search_fails_its_tests_only():
    error = SearchError("fails at the upper edge 1.5 ns")
    figures = {("typ_1p20V_25C", Point("hold", HEAVIEST_LOAD)): error,
               ("typ_1p20V_25C", Point("hold", CHARACTERISATION_LOAD)): Found(0.0898, 13, 1.0)}
    with pytest.raises(SearchError, match="upper edge"):
        searched(figures, CORNERS[0], Point("hold", HEAVIEST_LOAD))
    assert searched(figures, CORNERS[0], Point("hold", CHARACTERISATION_LOAD)) == 0.0898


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


@pytest.mark.parametrize("deck, placeholder", (("hold.sp", "@HOLD@"), ("setup.sp", "@SETUP@"),
                                               *itertools.product(("hold.sp", "setup.sp"), ("@LOAD@", "@EVALUATE@"))))
def test_deck_with_an_unfilled_value_fails(deck, placeholder):
    values = {"VDD": "1.2", "HOLD": "0.1n", "SETUP": "-0.03n", "LOAD": "0.3p", "EVALUATE": "8n"}
    del values[placeholder.strip("@")]
    with pytest.raises(SimulationError, match=placeholder):
        fill((DECKS / deck).read_text(), values)


# Liberty reading

LIBRARY = """\
library (test) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294");
    index_2 ("0.001, 0.3");
  }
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
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \\
"-0.0361, -0.1175", \\
"-0.1034, -0.1904" \\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_2x2) {
          values ("0.0898, 0.1824", "0.2217, 0.3030");
        }
      }
    }
    pin (Z) {
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_2 ("LOADS");
          values ("0.06, 0.6", "0.4, 1.0");
        }
      }
    }
  }
}
"""


def library_file(tmp_path, loads="0.001, 0.3"):
    path = tmp_path / "test.lib"
    path.write_text(LIBRARY.replace("LOADS", loads))
    return path


@pytest.mark.parametrize("timing_type, input_slew, clock_slew, entry", (
    ("setup_rising", 0.0186, 0.0186, -0.0361),
    ("setup_rising", 0.0186, 0.3294, -0.1175),
    ("setup_rising", 0.3294, 0.0186, -0.1034),
    ("setup_rising", 0.3294, 0.3294, -0.1904),
    ("hold_rising", 0.0186, 0.3294, 0.1824),
    ("hold_rising", 0.3294, 0.0186, 0.2217),
))
def test_entries_are_read_by_slew(tmp_path, timing_type, input_slew, clock_slew, entry):
    assert liberty_entry(library_file(tmp_path), "A", timing_type, input_slew, clock_slew) == entry


def test_entries_follow_a_reversed_index(tmp_path):
    path = library_file(tmp_path)
    path.write_text(path.read_text().replace('index_1 ("0.0186, 0.3294");\n          index_2',
                                             'index_1 ("0.3294, 0.0186");\n          index_2'))
    assert liberty_entry(path, "A", "setup_rising", 0.3294, 0.0186) == -0.0361
    assert liberty_entry(path, "A", "setup_rising", 0.0186, 0.3294) == -0.1904


def test_slew_outside_the_index_fails(tmp_path):
    with pytest.raises(LibertyError, match="index_2 holds 0.0966 0 times"):
        liberty_entry(library_file(tmp_path), "A", "setup_rising", 0.0186, 0.0966)


def test_missing_constraint_fails(tmp_path):
    path = library_file(tmp_path)
    with pytest.raises(LibertyError, match="pin B has no setup_rising"):
        liberty_entry(path, "B", "setup_rising", 0.0186, 0.0186)


def test_swapped_template_variables_fail(tmp_path):
    path = library_file(tmp_path)
    path.write_text(path.read_text().replace("variable_1 : constrained", "variable_1 : related")
                    .replace("variable_2 : related", "variable_2 : constrained"))
    with pytest.raises(LibertyError, match="has variables"):
        liberty_entry(path, "A", "setup_rising", 0.0186, 0.0186)


@pytest.mark.parametrize("old, new", (
    ('"0.2217, 0.3030"', '"0.2217, 0.3030, 0.4000"'),
    ('values ("0.0898, 0.1824", "0.2217, 0.3030")', 'values ("0.0898, 0.1824")'),
    ('values ("0.0898, 0.1824", "0.2217, 0.3030");', ''),
), ids=("three-columns", "one-row", "no-values"))
def test_table_not_2_by_2_fails(tmp_path, old, new):
    path = library_file(tmp_path)
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(LibertyError, match="not 2 by 2"):
        liberty_entry(path, "A", "hold_rising", 0.0186, 0.0186)


def test_garbled_entry_fails(tmp_path):
    path = library_file(tmp_path)
    path.write_text(path.read_text().replace("0.2217, 0.3030", "0.2217, O.3030"))
    with pytest.raises(LibertyError, match="values holds"):
        liberty_entry(path, "A", "hold_rising", 0.0186, 0.0186)


@pytest.mark.parametrize("loads", ("0.001, 0.3", "0.3, 0.001"), ids=("rising", "falling"))
def test_load_range_is_the_least_load_and_max_capacitance(tmp_path, loads):
    assert load_range(library_file(tmp_path, loads)) == (0.001, 0.3)


def test_load_range_without_max_capacitance_fails(tmp_path):
    path = library_file(tmp_path)
    path.write_text(path.read_text().replace("max_capacitance : 0.3;", ""))
    with pytest.raises(LibertyError, match="no max_capacitance"):
        load_range(path)


def test_load_in_femtofarads_fails(tmp_path):
    path = library_file(tmp_path)
    path.write_text(path.read_text().replace("(1,pf)", "(1,ff)"))
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        load_range(path)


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
