import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
from figures import parse_figures  # noqa: E402
from spice_runs import CORNERS, SPECIFICATION, deck_body, header, read_waves, simulation_folder  # noqa: E402

# The ngspice runs of this module go to one pytest-xdist worker together.
pytestmark = pytest.mark.xdist_group("hold_bench")

POST = REPO / "benches" / "hold.py"
DECK = Path("benches") / "domino_or4_fdl_1" / "hold.sp"
CASE = REPO / "tests" / "cases" / "hold_or4_fdl_1"
EXTRACTED = REPO / "build" / "extracted" / "domino_or4_fdl_1.spice"

SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6}

# A point this far past or inside a limit, as a share of the limit, is well resolved by the seven
# digits that ngspice prints.
STEP = 1e-3


def deck_times():
    """The times of the .param line of hold.sp, in seconds."""
    line = re.search(r"(?m)^\.param (.*)$", (REPO / DECK).read_text())[1]
    return {name: float(value[:-1]) * SCALE[value[-1]] for name, value in re.findall(r"(\w+)=([\d.]+[pnu])", line)}


def limits():
    rows = SPECIFICATION["spec"]
    return {row["figure"].split(".", 1)[1]: row["max"] for row in rows if row["figure"].startswith("hold_or4_fdl_1.")}


# Measure lines of a slow-corner run of hold.sp, as ngspice prints them
LOG = """\
  Measurements for Transient Analysis

z_peak_all_low      =  2.082466e-03 at=  2.029197e-09
dyn_drop_all_low    =  5.525199e-06 at=  3.837291e-08
supply              =  1.080000e+00
"""


def two_state_log(all_low, leaky):
    """A log of the two-state case deck, each state given as (Z peak, DYN drop) in volts."""
    lines = ["supply              =  1.200000e+00"]
    for state, (peak, drop) in (("all_low", all_low), ("leaky", leaky)):
        lines.append(f"z_peak_{state:<13}=  {peak:e} at=  5.000000e-05")
        lines.append(f"dyn_drop_{state:<11}=  {drop:e} at=  3.000000e-05")
    return "\n".join(lines) + "\n"


def run_post(log_text, folder, deck=DECK):
    (folder / "run.log").write_text(log_text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST), str(deck)], cwd=REPO, env=env, capture_output=True, text=True)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def without(text, name):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(name + " "))


def replaced(text, name, line):
    return "".join(line + "\n" if row.startswith(name + " ") else row for row in text.splitlines(keepends=True))


# Figures from a log

def test_log_gives_the_three_figures(tmp_path):
    result = run_post(LOG, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["z_peak_pct", "z_peak_worst_pct", "dyn_droop_pct"]
    assert figures["z_peak_pct"] == pytest.approx(100 * 2.082466e-03 / 1.08, rel=1e-5)
    assert figures["z_peak_worst_pct"] == figures["z_peak_pct"]
    assert figures["dyn_droop_pct"] == pytest.approx(100 * 5.525199e-06 / 1.08, rel=1e-5)


def test_worst_state_takes_the_larger_peak_and_drop_in_either_order(tmp_path):
    deck = CASE / "two_states.sp"
    for all_low, leaky in (((0.012, 3e-6), (0.06, 9e-6)), ((0.06, 9e-6), (0.012, 3e-6))):
        result = run_post(two_state_log(all_low, leaky), tmp_path, deck)
        assert result.returncode == 0, result.stderr
        figures = printed(result.stdout)
        assert figures["z_peak_pct"] == pytest.approx(100 * all_low[0] / 1.2, rel=1e-5)
        assert figures["z_peak_worst_pct"] == pytest.approx(100 * 0.06 / 1.2, rel=1e-5)
        assert figures["dyn_droop_pct"] == pytest.approx(100 * 9e-6 / 1.2, rel=1e-5)


def test_missing_measure_line_fails_naming_the_deck(tmp_path):
    result = run_post(without(LOG, "dyn_drop_all_low"), tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert str(DECK) in result.stderr and "dyn_drop_all_low" in result.stderr


def test_failed_measure_line_fails_naming_the_deck(tmp_path):
    result = run_post(replaced(LOG, "z_peak_all_low", "z_peak_all_low      =   failed"), tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert str(DECK) in result.stderr and "z_peak_all_low has no number" in result.stderr


def test_garbled_number_fails_naming_the_deck(tmp_path):
    result = run_post(replaced(LOG, "supply", "supply              =  1.08OOOOe+00"), tmp_path)
    assert result.returncode == 1
    assert str(DECK) in result.stderr and "supply has no number" in result.stderr


def test_second_state_missing_from_the_log_fails(tmp_path):
    log = without(two_state_log((0.012, 3e-6), (0.06, 9e-6)), "z_peak_leaky")
    result = run_post(log, tmp_path, CASE / "two_states.sp")
    assert result.returncode == 1
    assert "two_states.sp" in result.stderr and "z_peak_leaky" in result.stderr


def test_measure_printed_twice_fails(tmp_path):
    result = run_post(LOG + "dyn_drop_all_low    =  1.0e-06 at=  5.0e-05\n", tmp_path)
    assert result.returncode == 1
    assert "dyn_drop_all_low is printed more than once" in result.stderr


def test_zero_supply_fails(tmp_path):
    result = run_post(replaced(LOG, "supply", "supply              =  0.000000e+00"), tmp_path)
    assert result.returncode == 1
    assert "supply = 0 is not positive" in result.stderr


# States that the deck names

def test_deck_without_all_low_fails(tmp_path):
    deck = tmp_path / "hold.sp"
    deck.write_text((REPO / DECK).read_text().replace("_all_low ", "_other "))
    result = run_post(LOG, tmp_path, deck)
    assert result.returncode == 1
    assert "no state all_low" in result.stderr


def test_state_with_one_measure_fails(tmp_path):
    deck = tmp_path / "hold.sp"
    deck.write_text((CASE / "two_states.sp").read_text().replace("dyn_drop_leaky", "dyn_sag_leaky"))
    result = run_post(two_state_log((0.012, 3e-6), (0.06, 9e-6)), tmp_path, deck)
    assert result.returncode == 1
    assert "state leaky has no dyn_drop_leaky measure" in result.stderr


def test_missing_log_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST), str(DECK)], cwd=REPO, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "run.log" in result.stderr


def test_unset_signoff_dir_fails():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST), str(DECK)], cwd=REPO, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_missing_deck_argument_fails():
    result = subprocess.run([sys.executable, str(POST)], cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 1
    assert "usage: hold.py DECK [LOG]" in result.stderr


# The deck in ngspice

def bench_deck(folder, corner, parameters=(), lines=(), control=()):
    """hold.sp behind the header that signoff writes for the corner, with more lines and .control lines if asked."""
    body = deck_body(REPO / DECK)
    assert "\n.control\nset num_threads=1\n" in body, "hold.sp has no .control block to add to"
    if lines:
        body = body.replace("\n.control\n", "\n" + "\n".join(lines) + "\n.control\n", 1)
    if control:
        body = body.replace("set num_threads=1\n", "set num_threads=1\n" + "\n".join(control) + "\n", 1)
    text = header(f"hold bench of domino_or4_fdl_1, {corner}", corner, ["domino_or4_fdl_1.spice"])
    text += [f".param {name}={value}" for name, value in parameters]
    (folder / "run.sp").write_text("\n".join(text) + "\n" + body)


def run_bench(folder):
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        ngspice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    assert ngspice.returncode == 0, f"ngspice failed; see {folder}"
    post = subprocess.run([sys.executable, str(POST), str(DECK), str(folder / "run.log")], cwd=REPO,
                          capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    return printed(post.stdout)


def standin_figures(folder, z_share, droop_share):
    # The dip of DYN must be in the run for its absence from dyn_droop_pct to mean anything.
    dip = ".meas tran dyn_dip min v(xdut.dyn) from={tedge} to={tedge+tsettle}"
    bench_deck(simulation_folder(folder, {"domino_or4_fdl_1.spice": CASE / "standin.spice"}), "typ_1p20V_25C",
               [("z_share", f"{z_share:.9g}"), ("droop_share", f"{droop_share:.9g}")], [dip])
    figures = run_bench(folder)
    dyn_dip = parse_figures((folder / "run.log").read_text(), ["dyn_dip"])["dyn_dip"]
    assert dyn_dip == pytest.approx(CORNERS["typ_1p20V_25C"]["vdd"] / 2, rel=1e-3)
    return figures


def test_standin_just_past_the_z_limit_and_inside_the_droop_limit(tmp_path):
    limit = limits()
    z_share = limit["z_peak_pct"] * (1 + STEP) / 100
    droop_share = limit["dyn_droop_pct"] * (1 - STEP) / 100
    figures = standin_figures(tmp_path / "standin", z_share, droop_share)

    assert figures["z_peak_pct"] == pytest.approx(100 * z_share, rel=STEP / 10)
    assert figures["z_peak_pct"] > limit["z_peak_pct"]
    assert figures["z_peak_worst_pct"] > limit["z_peak_worst_pct"]
    assert figures["dyn_droop_pct"] == pytest.approx(100 * droop_share, rel=STEP / 10)
    assert figures["dyn_droop_pct"] < limit["dyn_droop_pct"]


def test_standin_just_inside_the_z_limit_and_past_the_droop_limit(tmp_path):
    limit = limits()
    z_share = limit["z_peak_pct"] * (1 - STEP) / 100
    droop_share = limit["dyn_droop_pct"] * (1 + STEP) / 100
    figures = standin_figures(tmp_path / "standin", z_share, droop_share)

    assert figures["z_peak_pct"] == pytest.approx(100 * z_share, rel=STEP / 10)
    assert figures["z_peak_pct"] < limit["z_peak_pct"]
    assert figures["z_peak_worst_pct"] < limit["z_peak_worst_pct"]
    assert figures["dyn_droop_pct"] == pytest.approx(100 * droop_share, rel=STEP / 10)
    assert figures["dyn_droop_pct"] > limit["dyn_droop_pct"]


def test_droop_on_the_extracted_cell_matches_its_waveform(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"missing {EXTRACTED.relative_to(REPO)}; run `make extract` first")
    folder = simulation_folder(tmp_path / "extracted", [EXTRACTED])
    # The same run writes its waveform, and quit keeps batch mode from running the deck a second time.
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15", "run",
               "wrdata waves.txt v(vdd) v(z) v(xdut.dyn)", "quit"]
    bench_deck(folder, "slow_1p08V_125C", control=control)
    figures = run_bench(folder)

    waves = read_waves(folder / "waves.txt")
    times = deck_times()
    vdd = CORNERS["slow_1p08V_125C"]["vdd"]
    drops = [supply - dyn for time, supply, dyn in zip(waves["time"], waves["v(vdd)"], waves["v(xdut.dyn)"])
             if time >= times["tedge"] + times["tsettle"]]
    peak = max(z for time, z in zip(waves["time"], waves["v(z)"]) if time >= times["tedge"])
    assert figures["dyn_droop_pct"] == pytest.approx(100 * max(drops) / vdd, rel=0.01)
    assert figures["z_peak_pct"] == pytest.approx(100 * peak / vdd, rel=0.01)
