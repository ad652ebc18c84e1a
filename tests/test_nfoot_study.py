import importlib.util
import re
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "doc" / "studies" / "nfoot" / "study.py"

spec = importlib.util.spec_from_file_location("nfoot_study", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# The script has put doc/studies on the path for its shared steps.
from variant_cells import Corner  # noqa: E402

CDL = """\
* header of the library cell
.SUBCKT or4_test Z A B C D CLK VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNB DYN B N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.86u l=0.13u ng=2
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=1.86u l=0.13u ng=2
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
"""

# Lines as ngspice prints the measures of nfoot.sp.
LOG = """\
clk_z_rise          =  8.715377e-11 targ=  2.112154e-09 trig=  2.025000e-09
nfoot_peak_one      =  2.243372e-01 at=  2.027500e-09
nfoot_peak_one_at   =  2.027500e-09 with=  2.243372e-01
"""

CORNERS = [Corner("typ_1p20V_25C", "mos_tt", 1.2, 25), Corner("slow_1p08V_125C", "mos_ss", 1.08, 125)]


def variant(width_nm, fingers=1):
    return study.Variant(width_nm, fingers)


def figures(**changes):
    values = {
        "clk_z_rise": 87e-12, "nfoot_peak_one": 0.224, "nfoot_peak_one_at": 2.0275e-9,
        "nfoot_peak_all": 0.394, "nfoot_peak_all_at": 2.0295e-9, "nfoot_edge": 0.0675,
        "z_one": 1.2, "z_all": 1.2, "nfoot_precharge": 0.0675, "nfoot_precharge_before": 0.0674,
        "z_rest": 1e-7, "ung_v": 0.6,
    }
    values.update(changes)
    return values


def problem(width_nm, fingers, evaluation_fingers=None, limit=935):
    devices = [
        {"name": "MPPRE", "model": "sg13_lv_pmos", "drain": "DYN", "gate": "CLK", "source": "VDD", "w_nm": 500},
        {"name": "MNA", "model": "sg13_lv_nmos", "drain": "DYN", "gate": "A", "source": "N_FOOT", "w_nm": width_nm},
        {"name": "MNB", "model": "sg13_lv_nmos", "drain": "DYN", "gate": "B", "source": "N_FOOT", "w_nm": width_nm},
        {"name": "MNFOOT", "model": "sg13_lv_nmos", "drain": "N_FOOT", "gate": "CLK", "source": "VSS", "w_nm": 1860},
    ]
    counts = {"MPPRE": 1, "MNA": fingers, "MNB": evaluation_fingers or fingers, "MNFOOT": 2}
    return {
        "directions": {"A": "I", "B": "I", "CLK": "I", "Z": "O", "VDD": "B", "VSS": "B"},
        "devices": devices,
        "fingers": [{"device": name, "index": index} for name, count in counts.items() for index in range(count)],
        "geometry": {"n_max_finger": limit},
    }


# Variants and series

def test_sweep_names_each_variant_by_width_and_fingers():
    names = [item.name for item in study.sweep()]
    assert names == ["nfoot_w040", "nfoot_w050", "nfoot_w060", "nfoot_w070", "nfoot_w080", "nfoot_w090",
                     "nfoot_w080_f2", "nfoot_w090_f2", "nfoot_w100_f2"]


@pytest.mark.parametrize("reverse", [False, True])
def test_series_keep_the_fold_apart_in_either_order(reverse):
    variants = study.sweep()
    groups = study.series_of(list(reversed(variants)) if reverse else variants)
    assert sorted(groups) == [1, 2]
    assert [item.width_nm for item in groups[1]] == [400, 500, 600, 700, 800, 900]
    assert [item.width_nm for item in groups[2]] == [800, 900, 1000]
    assert {item.fingers for item in groups[1]} == {1} and {item.fingers for item in groups[2]} == {2}


def test_width_off_the_finger_grid_fails():
    with pytest.raises(study.StudyError, match="5 nm grid"):
        study.sweep({2: (805,)})


def test_series_without_a_name_fails():
    with pytest.raises(study.StudyError, match="no series of 3 fingers"):
        study.sweep({3: (900,)})


def test_one_finger_at_the_limit_passes():
    study.check_folding(variant(935), problem(935, 1), 935)


def test_one_finger_just_past_the_limit_fails():
    with pytest.raises(study.StudyError, match="past the row's finger limit"):
        study.check_folding(variant(940), problem(940, 1), 935)


def test_folded_variant_below_the_limit_passes():
    study.check_folding(variant(800, 2), problem(800, 2), 935)


@pytest.mark.parametrize("fingers, drawn", [(1, 2), (2, 1)])
def test_generator_folding_otherwise_fails(fingers, drawn):
    with pytest.raises(study.StudyError, match=f"MNB in {drawn} fingers, not {fingers}"):
        study.check_folding(variant(800, fingers), problem(800, fingers, evaluation_fingers=drawn), 935)


def test_generator_reading_another_width_fails():
    with pytest.raises(study.StudyError, match="as 900 nm, not 800 nm"):
        study.check_folding(variant(800), problem(900, 1), 935)


def test_fold_point_is_the_generator_limit():
    assert study.fold_point([problem(400, 1), problem(1000, 2)]) == 935


def test_problems_disagreeing_on_the_limit_fail():
    with pytest.raises(study.StudyError, match="disagree"):
        study.fold_point([problem(400, 1), problem(1000, 2, limit=930)])


# Variant schematics

def test_variant_changes_only_the_evaluation_devices():
    text = study.variant_cdl(CDL, "or4_test", ["MPKEEP"], variant(400))
    lines = text.splitlines()
    assert ".SUBCKT nfoot_w040 Z A B C D CLK VDD VSS" in lines
    assert "MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1" in lines
    assert "MNB DYN B N_FOOT VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1" in lines
    kept = [line for line in CDL.splitlines()[2:] if not line.startswith(("MNA", "MNB"))]
    assert all(line in lines for line in kept)
    assert "* header of the library cell" not in lines


def test_folded_variant_has_total_width_over_two_fingers():
    text = study.variant_cdl(CDL, "or4_test", ["MPKEEP"], variant(1000, 2))
    assert "MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=2" in text.splitlines()


def test_variant_header_says_it_was_written_and_gives_kr():
    text = study.variant_cdl(CDL, "or4_test", ["MPKEEP"], variant(400))
    assert "* KR = Wkeeper / Weval = 0.30u / 0.40u = 0.75" in text
    assert "Written by doc/studies/nfoot/study.py" in text
    assert study.keeper_ratio(text, "nfoot_w040", ["MPKEEP"]) == pytest.approx(0.75)


def test_variant_of_a_missing_subcircuit_fails():
    with pytest.raises(study.StudyError, match="no subcircuit"):
        study.variant_cdl(CDL, "or4_other", ["MPKEEP"], variant(400))


def test_fixed_devices_leave_out_the_evaluation_devices():
    names = [device["name"] for device in study.fixed_devices(CDL, "or4_test")]
    assert names == ["MPPRE", "MPKEEP", "MNFOOT", "MPOUT", "MNOUT"]


# N_FOOT peak window and the other checks of a run

def test_window_is_the_first_evaluate():
    assert study.peak_window() == (study.CLK_RISE, study.EDGE_STOP)


def test_sound_run_passes():
    study.check_nfoot(figures(), 1.2, "deck")


@pytest.mark.parametrize("case", study.PEAK_CASES)
def test_peak_at_the_start_of_the_window_fails(case):
    start, _ = study.peak_window()
    with pytest.raises(study.StudyError, match="highest at the start"):
        study.check_nfoot(figures(**{f"nfoot_peak_{case}_at": start + study.STEP}), 1.2, "deck")


@pytest.mark.parametrize("case", study.PEAK_CASES)
def test_peak_just_after_the_start_passes(case):
    start, _ = study.peak_window()
    study.check_nfoot(figures(**{f"nfoot_peak_{case}_at": start + 2 * study.STEP}), 1.2, "deck")


@pytest.mark.parametrize("case", study.PEAK_CASES)
def test_peak_at_the_end_of_the_window_fails(case):
    _, stop = study.peak_window()
    with pytest.raises(study.StudyError, match="still rising"):
        study.check_nfoot(figures(**{f"nfoot_peak_{case}_at": stop - study.STEP}), 1.2, "deck")


@pytest.mark.parametrize("case", study.PEAK_CASES)
def test_peak_run_whose_z_does_not_fire_fails(case):
    with pytest.raises(study.StudyError, match=rf"Z \({case}\) reached only"):
        study.check_nfoot(figures(**{f"z_{case}": 0.9 * 1.2 - 1e-3}), 1.2, "deck")


def test_z_rising_in_the_precharge_fails():
    with pytest.raises(study.StudyError, match="long precharge"):
        study.check_nfoot(figures(z_rest=0.1 * 1.2 + 1e-3), 1.2, "deck")


@pytest.mark.parametrize("before", [0.0675 - 1.001e-3, 0.0675 + 1.001e-3])
def test_precharge_not_settled_fails_in_both_directions(before):
    with pytest.raises(study.StudyError, match="moved"):
        study.check_nfoot(figures(nfoot_precharge=0.0675, nfoot_precharge_before=before), 1.2, "deck")


@pytest.mark.parametrize("before", [0.0675 - 0.999e-3, 0.0675 + 0.999e-3])
def test_precharge_just_settled_passes(before):
    study.check_nfoot(figures(nfoot_precharge=0.0675, nfoot_precharge_before=before), 1.2, "deck")


@pytest.mark.parametrize("edge", [0.0675 - 1.001e-3, 0.0675 + 1.001e-3])
def test_peak_run_starting_off_the_precharge_level_fails(edge):
    with pytest.raises(study.StudyError, match="away from its level"):
        study.check_nfoot(figures(nfoot_edge=edge), 1.2, "deck")


# Figures

def test_figures_are_read_from_measure_lines():
    found = study.figures_of(LOG, ("clk_z_rise", "nfoot_peak_one", "nfoot_peak_one_at"), "nfoot.sp for x")
    assert found["nfoot_peak_one"] == pytest.approx(0.2243372)
    assert found["nfoot_peak_one_at"] == pytest.approx(2.0275e-9)


def test_missing_figure_fails_with_the_deck_named():
    with pytest.raises(study.StudyError, match="nfoot.sp for nfoot_w040 at typ.*nfoot_peak_all"):
        study.figures_of(LOG, ("clk_z_rise", "nfoot_peak_all"), "nfoot.sp for nfoot_w040 at typ")


@pytest.mark.parametrize("value", ["nan", "1.2.3", "failed"])
def test_garbled_figure_fails_with_the_deck_named(value):
    log = LOG.replace("2.243372e-01 at", f"{value} at")
    with pytest.raises(study.StudyError, match="nfoot.sp for nfoot_w040 at typ.*nfoot_peak_one"):
        study.figures_of(log, ("nfoot_peak_one",), "nfoot.sp for nfoot_w040 at typ")


def test_nfoot_deck_fills_every_field():
    template = (REPO / "doc" / "studies" / "nfoot" / "nfoot.sp").read_text()
    deck = study.nfoot_deck(template, "nfoot_w040", CORNERS[1], "../nfoot_w040.spice")
    assert "XALL Z_ALL A_EDGE A_EDGE A_EDGE A_EDGE CLK VDD 0 nfoot_w040" in deck
    assert "meas tran nfoot_peak_all max v(xall.n_foot) from=2n to=4n" in deck
    assert "tran 0.001n 4n" in deck and "tran 10n 100001n" in deck


# UNG deck

UNG = """\
Unity noise gain of a domino OR4
* The cell domino_or4_fdl_1 is named only in the instance line.
VDD VDD 0 {vdd}
XDUT Z A B C D CLK VDD 0 domino_or4_fdl_1
.end
"""


def test_ung_deck_renames_the_instance_behind_the_signoff_header():
    lines = study.ung_deck(UNG, "nfoot_w040", CORNERS[1], "../n.spice").splitlines()
    assert lines[:5] == ["UNG of nfoot_w040 at slow_1p08V_125C", ".lib cornerMOSlv.lib mos_ss", ".temp 125",
                         ".param vdd=1.08", ".include ../n.spice"]
    assert "XDUT Z A B C D CLK VDD 0 nfoot_w040" in lines
    assert "* The cell domino_or4_fdl_1 is named only in the instance line." in lines
    assert "Unity noise gain of a domino OR4" not in lines


def test_ung_deck_without_the_instance_fails():
    with pytest.raises(study.StudyError, match="no instance of domino_or4_fdl_1"):
        study.ung_deck(UNG.replace("XDUT", "* XDUT"), "nfoot_w040", CORNERS[0], "n.spice")


# Table, plot and report

def sweep_results(failed=()):
    variants = study.sweep()
    results, facts = {}, {}
    for index, item in enumerate(variants):
        facts[item.name] = {"sites": 9 + item.fingers, "kr": 0.30e-6 / (item.width_nm * 1e-9)}
        for corner in CORNERS:
            results[item.name, corner.name] = figures(nfoot_peak_all=0.3 + 0.01 * index + 0.1 * (item.fingers - 1),
                                                      clk_z_rise=(100 - index) * 1e-12)
    return variants, results, facts, {name: "domino: solve: the solver did not decide the model" for name in failed}


def test_table_rows_follow_the_series():
    variants, results, facts, failed = sweep_results()
    rows = study.table_rows(CORNERS[0], variants, results, facts, failed)
    assert [row[0] for row in rows] == ["one finger"] * 6 + ["two fingers"] * 3
    assert [row[1] for row in rows] == ["0.40", "0.50", "0.60", "0.70", "0.80", "0.90", "0.80", "0.90", "1.00"]


def test_variant_that_did_not_generate_keeps_its_row_and_is_listed():
    variants, results, facts, failed = sweep_results(failed=["nfoot_w100_f2"])
    rows = study.table_rows(CORNERS[0], variants, results, facts, failed)
    assert rows[-1][2:4] == ["nfoot_w100_f2", "did not generate"]
    text = study.report(CORNERS, variants, results, facts, failed, study.fixed_devices(CDL, "or4_test"), 935,
                        {"command": "study.py", "commit": "abc", "started": "now", "wall": "1 s",
                         "ngspice": "ngspice-45", "jobs": 3, "simulations": 2})
    assert "| nfoot_w100_f2 | domino: solve: the solver did not decide the model |" in text
    assert "0.935 um" in text


def test_equal_width_rows_compare_only_widths_in_both_series():
    variants, results, facts, failed = sweep_results()
    rows = study.equal_width_rows(CORNERS, variants, results, failed)
    assert [(row[0], row[1]) for row in rows] == [("0.80", CORNERS[0].name), ("0.80", CORNERS[1].name),
                                                   ("0.90", CORNERS[0].name), ("0.90", CORNERS[1].name)]
    # nfoot_w080_f2 is the seventh variant and nfoot_w080 the fifth, so folding adds 0.02 + 0.1 V.
    assert rows[0][3] == "+0.120"


def test_equal_width_rows_skip_a_width_whose_fold_did_not_generate():
    variants, results, facts, failed = sweep_results(failed=["nfoot_w090_f2"])
    rows = study.equal_width_rows(CORNERS, variants, results, failed)
    assert {row[0] for row in rows} == {"0.80"}


def test_plot_draws_no_line_across_the_fold():
    variants, results, facts, failed = sweep_results(failed=["nfoot_w040"])
    svg = study.plot(CORNERS, variants, results, failed)
    lines = re.findall(r'<polyline class="series-(\d)" points="([^"]*)"', svg)
    assert len(lines) == 2 * 2 * 2
    assert sorted({(fingers, len(points.split())) for fingers, points in lines}) == [("1", 5), ("2", 3)]


@pytest.mark.parametrize("first, second", [(2.0275e-9, 2.0335e-9), (2.0335e-9, 2.0275e-9)])
def test_peak_delays_span_every_run_in_either_order(first, second):
    results = {("a", "typ"): figures(nfoot_peak_one_at=first, nfoot_peak_all_at=2.03e-9),
               ("b", "typ"): figures(nfoot_peak_one_at=2.03e-9, nfoot_peak_all_at=second)}
    assert study.peak_delays(results, 2e-9) == "27.5 to 33.5"


def test_peak_delays_of_one_time_give_one_figure():
    results = {("a", "typ"): figures(nfoot_peak_one_at=2.03e-9, nfoot_peak_all_at=2.03e-9)}
    assert study.peak_delays(results, 2e-9) == "30.0"

@pytest.mark.parametrize("low, high", [(0.2, 0.9), (80.0, 160.0), (0.05, 0.051)])
def test_ticks_lie_inside_the_axis(low, high):
    ticks = study.ticks(low, high)
    assert 2 <= len(ticks) <= 11
    assert all(low <= tick <= high + 1e-12 for tick in ticks)


# Builds

def fake_generator(tmp_path, failing):
    script = tmp_path / "domino"
    script.write_text(f"""#!/bin/sh
if [ "$2" = "{failing}" ]; then
  echo "domino: $2: solve: the solver did not decide the model"
  exit 1
fi
echo "$2: built"
""")
    script.chmod(0o755)
    return str(script)


def test_variant_that_does_not_generate_does_not_stop_the_others(tmp_path):
    variants = study.sweep({1: (400, 500), 2: (1000,)})
    failed = study.build_variants(tmp_path, variants, fake_generator(tmp_path, "nfoot_w050"), 2)
    assert failed == {"nfoot_w050": "domino: nfoot_w050: solve: the solver did not decide the model"}
    logs = sorted(path.name for path in (tmp_path / study.BUILD / "logs").iterdir())
    assert logs == ["nfoot_w040.build.log", "nfoot_w050.build.log", "nfoot_w100_f2.build.log"]


def test_unset_kit_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert study.main(["--measure-only"], root=tmp_path) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_measure_only_without_a_build_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert study.main(["--measure-only"], root=tmp_path) == 1
    assert "cannot read generator problem" in capsys.readouterr().err

