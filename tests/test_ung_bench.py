import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from spice_runs import deck_body, finish, header, simulation_folder, start_ngspice

# Every ngspice run of the module goes to one pytest-xdist worker, which holds it to two at a time.
pytestmark = pytest.mark.xdist_group("ung_bench")

REPO = Path(__file__).resolve().parents[1]
POST = REPO / "benches" / "ung.py"
DECK = REPO / "benches" / "domino_or4_fdl_1" / "ung.sp"
CASE = REPO / "tests" / "cases" / "ung_or4_fdl_1"
EXTRACTED = REPO / "build" / "extracted" / "domino_or4_fdl_1.spice"
STATES = ("all", "a", "b", "c", "d", "all_at_edge")
INPUTS = {"all": "abcd", "a": "a", "b": "b", "c": "c", "d": "d", "all_at_edge": "abcd"}
VDD = 1.2
STEPS = 14
STEP = VDD / 2**STEPS

# The linear deck's amplitude step, and how far the bench may lie from its crossing
LINEAR_STEP = 0.002
LINEAR_TOLERANCE = 2 * LINEAR_STEP

spec = importlib.util.spec_from_file_location("ung", POST)
ung = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ung)


def state_lines(state, result, low, high, slope):
    return [f"ung_{state} = {result:.6e}", f"ung_{state}_low = {low:.6e}",
            f"ung_{state}_high = {high:.6e}", f"ung_{state}_slope = {slope:.6e}"]


def made_up_log(results, supply=VDD):
    """A log as ung.sp prints it, each state's result at the top of a bracket one step wide."""
    step = supply / 2**STEPS
    lines = ["ung states: " + " ".join(results)]
    for state, result in results.items():
        lines += ["z_peak              =  1.234567e-02 at=  2.812000e-09"]
        lines += state_lines(state, result, result - step, result, -1e-3)
    return "\n".join(lines + [f"ung_supply = {supply:.6e}"]) + "\n"


LOG = made_up_log({"all": 0.5858643, "a": 0.7393799, "b": 0.7393799, "c": 0.7393799, "d": 0.7393799,
                   "all_at_edge": 0.5863037})


def replace_line(text, name, line):
    return "\n".join(line if row.startswith(name + " ") else row for row in text.splitlines()) + "\n"


def run_post(log_text, tmp_path):
    (tmp_path / "run.log").write_text(log_text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(POST)], cwd=REPO, env=env, capture_output=True, text=True)


def post_on(log):
    return subprocess.run([sys.executable, str(POST), str(log)], cwd=REPO, capture_output=True, text=True)


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if not line.startswith("#")]


def failed_states(stderr):
    return set(re.findall(r"state (\w+):", stderr))


# Lowest state

def test_log_gives_the_lowest_state(tmp_path):
    result = run_post(LOG, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == ["ung_v = 0.585864"]
    assert "# ung_v is the state all" in result.stdout.splitlines()


def test_lowest_state_of_two_in_either_order():
    assert ung.lowest_state({"a": 0.61, "b": 0.58}) == "b"
    assert ung.lowest_state({"b": 0.58, "a": 0.61}) == "b"


@pytest.mark.parametrize("results, state, value", [
    ({"early": 0.61, "late": 0.58}, "late", "0.58"),
    ({"late": 0.61, "early": 0.58}, "early", "0.58"),
])
def test_log_of_two_states_in_either_order(tmp_path, results, state, value):
    result = run_post(made_up_log(results), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == [f"ung_v = {value}"]
    assert f"# ung_v is the state {state}" in result.stdout.splitlines()


# Logs that must fail

def test_missing_measure_line_fails_naming_the_deck(tmp_path):
    log = "\n".join(row for row in LOG.splitlines() if not row.startswith("ung_c_high")) + "\n"
    result = run_post(log, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "ung.sp" in result.stderr and "ung_c_high" in result.stderr


def test_garbled_number_fails_naming_the_deck(tmp_path):
    result = run_post(replace_line(LOG, "ung_b_low", "ung_b_low = 7.3937g9e-01"), tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "ung.sp" in result.stderr and "ung_b_low has no number" in result.stderr


def test_failed_measure_fails(tmp_path):
    result = run_post(replace_line(LOG, "ung_d_slope", "ung_d_slope = failed"), tmp_path)
    assert result.returncode == 1
    assert "ung_d_slope has no number" in result.stderr


def test_result_printed_twice_fails(tmp_path):
    result = run_post(LOG + "ung_all = 5.9e-01\n", tmp_path)
    assert result.returncode == 1
    assert "ung_all is printed more than once" in result.stderr


def test_missing_states_line_fails(tmp_path):
    log = "\n".join(row for row in LOG.splitlines() if not row.startswith("ung states:")) + "\n"
    result = run_post(log, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "ung.sp" in result.stderr and "ung states" in result.stderr


def test_states_line_twice_fails(tmp_path):
    result = run_post(LOG + "ung states: all\n", tmp_path)
    assert result.returncode == 1
    assert "found 2" in result.stderr


def test_empty_states_line_fails(tmp_path):
    result = run_post(replace_line(LOG, "ung states:", "ung states:"), tmp_path)
    assert result.returncode == 1
    assert "names no state" in result.stderr


def test_state_without_its_figures_fails(tmp_path):
    result = run_post(replace_line(LOG, "ung states:", "ung states: all a b c d all_at_edge stack_a"), tmp_path)
    assert result.returncode == 1
    assert "ung_stack_a" in result.stderr


def test_missing_supply_fails(tmp_path):
    log = "\n".join(row for row in LOG.splitlines() if not row.startswith("ung_supply")) + "\n"
    result = run_post(log, tmp_path)
    assert result.returncode == 1
    assert "ung_supply" in result.stderr


def test_missing_log_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST)], cwd=REPO, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "run.log" in result.stderr


def test_unset_signoff_dir_fails():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], cwd=REPO, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


# Checks of one state's search

def with_state(state, result, low, high, slope):
    log = LOG
    for line in state_lines(state, result, low, high, slope):
        log = replace_line(log, line.split(" = ")[0], line)
    return log


def test_bracket_at_either_edge_fails_naming_the_state(tmp_path):
    at_bottom = run_post(with_state("b", STEP, 0.0, STEP, -1e-3), tmp_path)
    assert at_bottom.returncode == 1
    assert at_bottom.stdout == ""
    assert failed_states(at_bottom.stderr) == {"b"}
    assert "0 V or below" in at_bottom.stderr

    at_top = run_post(with_state("c", VDD, VDD - STEP, VDD, -1e-3), tmp_path)
    assert at_top.returncode == 1
    assert failed_states(at_top.stderr) == {"c"}
    assert "VDD (1.2 V) or above" in at_top.stderr


def test_bracket_one_step_inside_either_edge_passes(tmp_path):
    assert run_post(with_state("b", 2 * STEP, STEP, 2 * STEP, -1e-3), tmp_path).returncode == 0
    assert run_post(with_state("c", VDD - STEP, VDD - 2 * STEP, VDD - STEP, -1e-3), tmp_path).returncode == 0


def test_slope_at_and_past_the_limit(tmp_path):
    at_limit = run_post(with_state("d", 0.7393799, 0.7393067, 0.7393799, ung.RISING_SLOPE), tmp_path)
    assert at_limit.returncode == 0, at_limit.stderr

    past = run_post(with_state("d", 0.7393799, 0.7393067, 0.7393799, ung.RISING_SLOPE * 1.001), tmp_path)
    assert past.returncode == 1
    assert past.stdout == ""
    assert failed_states(past.stderr) == {"d"}
    assert "still rising" in past.stderr


def test_result_outside_its_bracket_fails(tmp_path):
    result = run_post(with_state("a", 0.75, 0.7393067, 0.7393799, -1e-3), tmp_path)
    assert result.returncode == 1
    assert failed_states(result.stderr) == {"a"}


def test_bracket_upside_down_fails(tmp_path):
    result = run_post(with_state("a", 0.7393799, 0.7393799, 0.7393067, -1e-3), tmp_path)
    assert result.returncode == 1
    assert failed_states(result.stderr) == {"a"}


# The deck's search on a behavioural stand-in

def typical_deck(folder, deck, netlists, parameters=""):
    text = header(f"{deck.stem} at the typical corner", "typ_1p20V_25C")
    text += [f".param {parameters}"] * bool(parameters) + [f".include {Path(netlist).name}" for netlist in netlists]
    (folder / f"{deck.stem}.sp").write_text("\n".join(text) + "\n" + deck_body(deck))


def offsets(crossings, drift=0.0):
    """Stand-in parameters that put input X's own crossing at crossings[X]."""
    return " ".join(f"offset_{name}={crossings[name] / 2:.9g}" for name in "abcd") + f" drift={drift:g}"


def expected(crossings):
    return {state: min(crossings[name] for name in INPUTS[state]) for state in STATES}


# Crossings off the search's grid, one a little past each edge, and one a step or two inside each
INSIDE = {"a": 0.5914, "b": 0.6202, "c": 0.6486, "d": 0.6776}
TOP = {"a": VDD + 1e-4, "b": VDD - 2e-4, "c": 1.0, "d": 1.0}
BOTTOM = {"a": -1e-4, "b": 2e-4, "c": 0.6, "d": 0.6}
DRIFT = 1e7

STANDIN_CASES = {
    "inside": offsets(INSIDE),
    "top": offsets(TOP),
    "bottom": offsets(BOTTOM),
    "rising": offsets(INSIDE, DRIFT),
}


@pytest.fixture(scope="module")
def standin_logs(tmp_path_factory):
    root = tmp_path_factory.mktemp("ung_standin")
    netlists = [CASE / "standin.spice"]
    logs = {}
    cases = list(STANDIN_CASES.items())
    while cases:
        runs = []
        for name, parameters in cases[:2]:
            folder = simulation_folder(root / name, netlists)
            typical_deck(folder, DECK, netlists, parameters)
            runs.append((start_ngspice(folder, "ung.sp"), folder, name))
            logs[name] = folder / "ung.log"
        for process, folder, name in runs:
            finish(process, folder, f"the stand-in case {name}")
        cases = cases[2:]
    return logs


def deck_results(log):
    return ung.parse_figures(log.read_text(), ung.state_figures(STATES), log.name)


def test_crossing_inside_the_bracket_is_found_within_one_step(standin_logs):
    figures = deck_results(standin_logs["inside"])
    for state, crossing in expected(INSIDE).items():
        assert abs(figures[f"ung_{state}"] - crossing) <= STEP, state
        assert figures[f"ung_{state}_low"] <= crossing <= figures[f"ung_{state}_high"], state

    result = post_on(standin_logs["inside"])
    assert result.returncode == 0, result.stderr
    name, value = figure_lines(result.stdout)[0].split(" = ")
    assert name == "ung_v" and abs(float(value) - INSIDE["a"]) <= STEP
    assert result.stdout.splitlines()[1] in {f"# ung_v is the state {state}" for state in ("all", "a", "all_at_edge")}


def test_crossing_just_above_vdd_fails_naming_the_state(standin_logs):
    result = post_on(standin_logs["top"])
    assert result.returncode == 1
    assert result.stdout == ""
    assert failed_states(result.stderr) == {"a"}
    assert "or above" in result.stderr

    # B crosses two tenths of a millivolt below VDD, inside the bracket.
    figures = deck_results(standin_logs["top"])
    assert abs(figures["ung_b"] - TOP["b"]) <= STEP


def test_crossing_just_below_zero_fails_naming_the_states(standin_logs):
    result = post_on(standin_logs["bottom"])
    assert result.returncode == 1
    assert result.stdout == ""
    assert failed_states(result.stderr) == {"all", "a", "all_at_edge"}
    assert "or below" in result.stderr

    figures = deck_results(standin_logs["bottom"])
    assert abs(figures["ung_b"] - BOTTOM["b"]) <= STEP


def test_z_still_rising_when_clk_falls_fails(standin_logs):
    figures = deck_results(standin_logs["rising"])
    for state in STATES:
        assert figures[f"ung_{state}_slope"] == pytest.approx(DRIFT * 1e-9, rel=1e-3), state

    result = post_on(standin_logs["rising"])
    assert result.returncode == 1
    assert result.stdout == ""
    assert failed_states(result.stderr) == set(STATES)
    assert "still rising" in result.stderr


# The extracted cell at the typical corner against a linear sweep

def linear_crossing(log):
    """The midpoint between the last level that Z stayed under and the first that it passed."""
    samples = [(float(level), float(peak)) for level, peak in re.findall(r"(?m)^sweep (\S+) (\S+)$", log.read_text())]
    assert len(samples) == 201, f"the linear deck printed {len(samples)} of its 201 levels; see {log}"
    above = [peak > level for level, peak in samples]
    changes = [index for index in range(1, len(above)) if above[index] != above[index - 1]]
    assert not above[0] and above[-1], f"the sweep {samples[0][0]} to {samples[-1][0]} V does not hold the crossing"
    assert len(changes) == 1, f"Z crosses the level {len(changes)} times in the sweep; see {log}"
    return (samples[changes[0] - 1][0] + samples[changes[0]][0]) / 2


@pytest.mark.long
def test_bench_matches_a_linear_sweep_on_the_extracted_cell(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"missing {EXTRACTED.relative_to(REPO)}; run `make extract` first")
    bench = simulation_folder(tmp_path / "bench", [EXTRACTED])
    typical_deck(bench, DECK, [EXTRACTED])
    linear = simulation_folder(tmp_path / "linear", [EXTRACTED])
    typical_deck(linear, CASE / "linear.sp", [EXTRACTED])

    # The two decks run side by side, one thread each.
    runs = [(start_ngspice(bench, "ung.sp"), bench, "the bench deck"),
            (start_ngspice(linear, "linear.sp"), linear, "the linear deck")]
    for process, folder, name in runs:
        finish(process, folder, name)

    result = post_on(bench / "ung.log")
    assert result.returncode == 0, result.stderr
    lowest = float(figure_lines(result.stdout)[0].split(" = ")[1])
    crossing = linear_crossing(linear / "linear.log")
    all_inputs = deck_results(bench / "ung.log")["ung_all"]
    assert abs(all_inputs - crossing) <= LINEAR_TOLERANCE, (all_inputs, crossing)
    assert abs(lowest - crossing) <= LINEAR_TOLERANCE, (lowest, crossing)
