import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from spice_runs import deck_body, finish, header, read_waves, simulation_folder, start_ngspice

# The module runs on one pytest-xdist worker, which makes the runs of typical_runs once.
pytestmark = pytest.mark.xdist_group("kit_bench")

REPO = Path(__file__).resolve().parents[1]
POST = REPO / "benches" / "kit_ratios.py"
DECK = REPO / "benches" / "domino_or4_fdl_1" / "kit.sp"
CASE = REPO / "tests" / "cases" / "kit_or4_fdl_1"
EXTRACTED = REPO / "build" / "extracted"
CELLS = ("domino_or4_fdl_1", "sg13g2_or4_1", "sg13g2_buf_1")
VDD = 1.2

# Hand deck and bench must agree this closely; a factor of 2 or a swapped edge is far outside.
TOLERANCE = 0.03

# The CLK pin's energy from the buffers against Q x VDD at the pin. The loaded buffer also carries more
# short-circuit current than its unloaded twin, about 9 % of the pin's energy at the typical corner, while
# a pin left out or counted twice is far outside.
PIN_TOLERANCE = 0.15

spec = importlib.util.spec_from_file_location("kit_ratios", POST)
kit_ratios = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_ratios)

# The measure lines of a typical-corner run of kit.sp, as ngspice prints them.
LOG = """\
  Measurements for Transient Analysis

clk_z_rise          =  9.321643e-11 targ=  1.417550e-08 trig=  1.408228e-08
clk_z_fall          =  1.970326e-10 targ=  1.628416e-08 trig=  1.608712e-08
a_z_rise            =  8.169636e-11 targ=  1.115869e-08 trig=  1.107700e-08
kit_rise            =  9.780309e-11 targ=  1.417689e-08 trig=  1.407909e-08
kit_fall            =  2.109748e-10 targ=  1.629316e-08 trig=  1.608218e-08
domino_clock_energy =   1.64551e-14 from=  4.90000e-09 to=  8.90000e-09
domino_fire_energy  =   7.25850e-14 from=  1.29000e-08 to=  1.69000e-08
kit_idle_energy     =   1.20112e-18 from=  4.90000e-09 to=  8.90000e-09
kit_toggle_energy   =   4.79343e-14 from=  1.29000e-08 to=  1.69000e-08
clk_pin_energy      =   5.44445e-15 from=  4.90000e-09 to=  8.90000e-09
twin_buffer_energy  =   1.09895e-14 from=  4.90000e-09 to=  8.90000e-09
leak_precharge      =  1.114401e-10
leak_evaluate_low   =  1.789921e-10
leak_evaluate_high  =  7.093409e-11
leak_kit_low        =  1.628511e-10
leak_kit_high       =  6.459549e-11
level_precharge     =  1.071761e-07
level_evaluate_low  =  1.071774e-07
level_evaluate_high =  1.000000e+00
level_kit_low       =  4.475691e-08
level_kit_high      =  1.000000e+00
level_clock_only    =  2.016540e-03 at=  6.085500e-09
"""


def replace_line(text, name, line):
    return "\n".join(line if row.startswith(name + " ") else row for row in text.splitlines()) + "\n"


def run_post(log_text, tmp_path):
    (tmp_path / "run.log").write_text(log_text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(POST)], cwd=REPO, env=env, capture_output=True, text=True)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# Slower kit edge

def test_slower_edge_takes_the_larger_in_either_order():
    assert kit_ratios.slower_edge(97e-12, 213e-12) == 213e-12
    assert kit_ratios.slower_edge(213e-12, 97e-12) == 213e-12


def test_slower_edge_of_equal_edges():
    assert kit_ratios.slower_edge(150e-12, 150e-12) == 150e-12


def test_delay_ratio_divides_by_the_slower_kit_edge_in_either_order():
    figures = kit_ratios.parse_figures(LOG, kit_ratios.FIGURES)
    assert kit_ratios.ratios(figures)["delay_ratio"] == pytest.approx(9.321643e-11 / 2.109748e-10)

    swapped = dict(figures, kit_rise=figures["kit_fall"], kit_fall=figures["kit_rise"])
    result = kit_ratios.ratios(swapped)
    assert result["delay_ratio"] == pytest.approx(9.321643e-11 / 2.109748e-10)
    assert result["rise_ratio"] == pytest.approx(9.321643e-11 / 2.109748e-10)


# Worst leakage state

def test_worst_state_takes_the_larger_in_either_order():
    assert kit_ratios.worst_state({"precharge": 0.68, "evaluate_low": 1.78}) == "evaluate_low"
    assert kit_ratios.worst_state({"evaluate_low": 1.78, "precharge": 0.68}) == "evaluate_low"


def test_worst_leakage_ratio_follows_the_leakier_state():
    figures = kit_ratios.parse_figures(LOG, kit_ratios.FIGURES)
    # Against the same kit state, 250 pA over 163 pA is the worst ratio and 120 pA the mildest.
    first = kit_ratios.ratios(dict(figures, leak_precharge=2.5e-10, leak_evaluate_low=1.2e-10))
    second = kit_ratios.ratios(dict(figures, leak_precharge=1.2e-10, leak_evaluate_low=2.5e-10))
    assert first["leakage_ratio_worst"] == pytest.approx(2.5e-10 / figures["leak_kit_low"])
    assert second["leakage_ratio_worst"] == pytest.approx(2.5e-10 / figures["leak_kit_low"])
    assert first["leakage_ratio_precharge"] == second["leakage_ratio_evaluate_low"]


# Ratios from a whole log

def test_log_gives_the_ratios(tmp_path):
    result = run_post(LOG, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["delay_ratio", "rise_ratio", "energy_ratio", "leakage_ratio",
                             "leakage_ratio_precharge", "leakage_ratio_evaluate_low",
                             "leakage_ratio_evaluate_high", "leakage_ratio_worst"]
    log = kit_ratios.parse_figures(LOG, kit_ratios.FIGURES)
    assert figures["delay_ratio"] == pytest.approx(log["clk_z_rise"] / log["kit_fall"], rel=1e-5)
    assert figures["rise_ratio"] == pytest.approx(log["clk_z_rise"] / log["kit_rise"], rel=1e-5)
    assert figures["energy_ratio"] == pytest.approx(log["domino_fire_energy"] / log["kit_toggle_energy"], rel=1e-5)
    domino = (log["leak_precharge"] + log["leak_evaluate_low"] + log["leak_evaluate_high"]) / 3
    kit = (log["leak_kit_low"] + log["leak_kit_high"]) / 2
    assert figures["leakage_ratio"] == pytest.approx(domino / kit, rel=1e-5)
    states = {
        "leakage_ratio_precharge": log["leak_precharge"] / log["leak_kit_low"],
        "leakage_ratio_evaluate_low": log["leak_evaluate_low"] / log["leak_kit_low"],
        "leakage_ratio_evaluate_high": log["leak_evaluate_high"] / log["leak_kit_high"],
    }
    for name, value in states.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name
    assert figures["leakage_ratio_worst"] == pytest.approx(max(states.values()), rel=1e-5)


# Logs that must fail

def test_missing_measure_fails_and_prints_no_ratio(tmp_path):
    log = "\n".join(row for row in LOG.splitlines() if not row.startswith("kit_fall")) + "\n"
    result = run_post(log, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "kit_fall" in result.stderr


def test_failed_measure_line_fails(tmp_path):
    log = replace_line(LOG, "domino_fire_energy", "domino_fire_energy  =   failed")
    result = run_post(log, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "domino_fire_energy has no number" in result.stderr


def test_garbled_number_fails(tmp_path):
    log = replace_line(LOG, "clk_z_rise", "clk_z_rise          =  1.432213e-1O targ=  2.168221e-09")
    result = run_post(log, tmp_path)
    assert result.returncode == 1
    assert "clk_z_rise has no number" in result.stderr


def test_measure_printed_twice_fails(tmp_path):
    result = run_post(LOG + "kit_rise            =  9.8e-11\n", tmp_path)
    assert result.returncode == 1
    assert "kit_rise is printed more than once" in result.stderr


def test_delay_of_zero_fails_and_the_least_positive_passes():
    figures = kit_ratios.parse_figures(LOG, kit_ratios.FIGURES)
    with pytest.raises(kit_ratios.BenchError, match="a_z_rise"):
        kit_ratios.ratios(dict(figures, a_z_rise=0.0))
    kit_ratios.ratios(dict(figures, a_z_rise=1e-15))


def test_clock_pin_energy_of_zero_fails():
    figures = kit_ratios.parse_figures(LOG, kit_ratios.FIGURES)
    with pytest.raises(kit_ratios.BenchError, match="clk_pin_energy"):
        kit_ratios.ratios(dict(figures, clk_pin_energy=0.0))


def test_negative_leakage_fails():
    figures = kit_ratios.parse_figures(LOG, kit_ratios.FIGURES)
    with pytest.raises(kit_ratios.BenchError, match="leak_kit_high"):
        kit_ratios.ratios(dict(figures, leak_kit_high=-6.4e-11))


def test_leakage_state_levels_at_and_past_the_margin():
    figures = kit_ratios.parse_figures(LOG, kit_ratios.FIGURES)
    kit_ratios.ratios(dict(figures, level_evaluate_low=0.1, level_kit_high=0.9))
    with pytest.raises(kit_ratios.BenchError, match="level_evaluate_low"):
        kit_ratios.ratios(dict(figures, level_evaluate_low=0.1001))
    with pytest.raises(kit_ratios.BenchError, match="level_kit_high"):
        kit_ratios.ratios(dict(figures, level_kit_high=0.8999))


def test_clock_only_cycle_fails_when_z_rises_past_the_margin():
    figures = kit_ratios.parse_figures(LOG, kit_ratios.FIGURES)
    kit_ratios.ratios(dict(figures, level_clock_only=0.1))
    with pytest.raises(kit_ratios.BenchError, match="level_clock_only"):
        kit_ratios.ratios(dict(figures, level_clock_only=0.1001))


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


# Simulations at the typical corner

def extracted_netlists():
    missing = [str(EXTRACTED / f"{cell}.spice") for cell in CELLS if not (EXTRACTED / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail("missing " + ", ".join(missing) + "; run `make extract` first")
    return [EXTRACTED / f"{cell}.spice" for cell in CELLS]


def bench_deck(folder, netlists):
    text = header("kit bench of domino_or4_fdl_1, typical corner", "typ_1p20V_25C", netlists)
    (folder / "run.sp").write_text("\n".join(text) + "\n" + deck_body(DECK))


def crossing(time, signal, level, rising, after):
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = signal[index - 1], signal[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return time[index - 1] + (level - before) / (now - before) * (time[index] - time[index - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def integral(time, values, start, stop):
    # Trapezoids over the samples inside the window; the time step is 1 ps, far below its width.
    total = 0.0
    for index in range(1, len(time)):
        if start <= time[index - 1] and time[index] <= stop:
            total += 0.5 * (values[index - 1] + values[index]) * (time[index] - time[index - 1])
    return total


def read_operating_point(path):
    values = {}
    for line in path.read_text().splitlines():
        name, value = line.split(" = ")
        values[name.strip()] = float(value)
    return values


def hand_figures(folder):
    waves = read_waves(folder / "waves.txt")
    time = waves["time"]
    half = VDD / 2

    def delay(trigger, trigger_rising, target, target_rising, after):
        start = crossing(time, waves[trigger], half, trigger_rising, after)
        return crossing(time, waves[target], half, target_rising, start) - start

    # Every supply sits at VDD, so its energy is VDD times the charge that it delivers.
    def energy(*sources, start, stop):
        return -VDD * sum(integral(time, waves[f"i({name})"], start, stop) for name in sources)

    # Windows of the hand deck, each one cycle long
    fire = (5.8e-9, 9.8e-9)
    clock = (13.8e-9, 17.8e-9)
    idle = (1.8e-9, 5.8e-9)
    toggle = (9.8e-9, 13.8e-9)
    domino = ("vdomino", "vbuf_clk", "vbuf_a")
    kit = ("vkit", "vbuf_ka")

    inside = [value for moment, value in zip(time, waves["v(z)"]) if clock[0] <= moment <= clock[1]]
    assert max(inside) < 0.1 * VDD, "Z rises in the clock-only cycle of the hand deck"

    figures = {
        "clk_z_rise": delay("v(clk)", True, "v(z)", True, 6.9e-9),
        "clk_z_fall": delay("v(clk)", False, "v(z)", False, 8.9e-9),
        "a_z_rise": delay("v(a)", True, "v(z)", True, 3.9e-9),
        "kit_rise": delay("v(ka)", True, "v(x)", True, 10.9e-9),
        "kit_fall": delay("v(ka)", False, "v(x)", False, 12.9e-9),
        "domino_fire_energy": energy(*domino, start=fire[0], stop=fire[1]),
        "domino_clock_energy": energy(*domino, start=clock[0], stop=clock[1]),
        "kit_toggle_energy": energy(*kit, start=toggle[0], stop=toggle[1]),
        "kit_idle_energy": energy(*kit, start=idle[0], stop=idle[1]),
        "clk_pin_energy": energy("vbuf_clk", start=clock[0], stop=clock[1])
        - energy("vbuf_twin", start=clock[0], stop=clock[1]),
        "twin_buffer_energy": energy("vbuf_twin", start=clock[0], stop=clock[1]),
        # Charge into the CLK pin over its rise at 15 ns, through the sense source
        "clk_pin_charge": integral(time, waves["i(vsense_clk)"], 14.9e-9, 16e-9),
    }

    # The kit gate sees A low in the first two operating points and A high in the third.
    points = {state: read_operating_point(folder / f"op_{state}.txt")
              for state in ("precharge", "evaluate_low", "evaluate_high")}
    for state, high in (("precharge", False), ("evaluate_low", False), ("evaluate_high", True)):
        assert (points[state]["v(zquiet)"] > half) == high, f"Z is in the wrong state in {state}"
        assert (points[state]["v(xquiet)"] > half) == high, f"X is in the wrong state in {state}"
        figures[f"leak_{state}"] = -points[state]["i(vquiet)"]
    figures["leak_kit_low"] = -points["precharge"]["i(vquiet_kit)"]
    figures["leak_kit_high"] = -points["evaluate_high"]["i(vquiet_kit)"]
    return figures


@pytest.fixture(scope="module")
def typical_runs(tmp_path_factory):
    netlists = extracted_netlists()
    root = tmp_path_factory.mktemp("kit_bench")
    bench = simulation_folder(root / "bench", netlists)
    bench_deck(bench, netlists)
    hand = simulation_folder(root / "hand", netlists)
    shutil.copy(CASE / "hand.sp", hand)

    # The two decks run side by side, one thread each.
    runs = [(start_ngspice(bench, "run.sp"), bench, "the bench deck"),
            (start_ngspice(hand, "hand.sp"), hand, "the hand deck")]
    for process, folder, name in runs:
        finish(process, folder, name)

    post = subprocess.run([sys.executable, str(POST), str(bench / "run.log")], cwd=REPO,
                          capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    bench_figures = kit_ratios.parse_figures((bench / "run.log").read_text(), kit_ratios.FIGURES)
    return bench_figures, printed(post.stdout), hand_figures(hand)


def test_bench_figures_match_the_hand_deck(typical_runs):
    bench, _, hand = typical_runs
    for name in kit_ratios.DELAYS + kit_ratios.ENERGIES + kit_ratios.DOMINO_LEAKAGE + kit_ratios.KIT_LEAKAGE:
        assert bench[name] == pytest.approx(hand[name], rel=TOLERANCE), name


def test_bench_ratios_match_the_hand_deck(typical_runs):
    _, ratios, hand = typical_runs
    domino_leakage = (hand["leak_precharge"] + hand["leak_evaluate_low"] + hand["leak_evaluate_high"]) / 3
    kit_leakage = (hand["leak_kit_low"] + hand["leak_kit_high"]) / 2
    states = {
        "leakage_ratio_precharge": hand["leak_precharge"] / hand["leak_kit_low"],
        "leakage_ratio_evaluate_low": hand["leak_evaluate_low"] / hand["leak_kit_low"],
        "leakage_ratio_evaluate_high": hand["leak_evaluate_high"] / hand["leak_kit_high"],
    }
    expected = {
        "delay_ratio": hand["clk_z_rise"] / max(hand["kit_rise"], hand["kit_fall"]),
        "rise_ratio": hand["clk_z_rise"] / hand["kit_rise"],
        "energy_ratio": hand["domino_fire_energy"] / hand["kit_toggle_energy"],
        "leakage_ratio": domino_leakage / kit_leakage,
        **states,
        "leakage_ratio_worst": max(states.values()),
    }
    assert set(ratios) == set(expected)
    for name, value in expected.items():
        assert ratios[name] == pytest.approx(value, rel=TOLERANCE), name


def test_clock_pin_energy_is_the_pin_charge_times_vdd(typical_runs):
    bench, _, hand = typical_runs
    assert bench["clk_pin_energy"] == pytest.approx(hand["clk_pin_charge"] * VDD, rel=PIN_TOLERANCE)


def test_bench_fails_on_a_cell_whose_output_never_rises(tmp_path):
    netlists = [CASE / "stuck_low.spice"] + extracted_netlists()[1:]
    folder = simulation_folder(tmp_path / "stuck", netlists)
    bench_deck(folder, netlists)
    finish(start_ngspice(folder, "run.sp"), folder, "the bench deck on the stuck cell")

    post = subprocess.run([sys.executable, str(POST), str(folder / "run.log")], cwd=REPO,
                          capture_output=True, text=True)
    assert post.returncode == 1
    assert post.stdout == ""
    assert "clk_z_rise" in post.stderr
