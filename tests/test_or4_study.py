import importlib.util
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "doc" / "studies" / "or4_sizing" / "study.py"

spec = importlib.util.spec_from_file_location("or4_study", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

FIGURES = ("clk_z_rise", "ung_v")

# Lines as ngspice prints them: a measure with its trig and targ, then the print of the same vector.
LOG = """\
Note: No compatibility mode selected!
z_peak              =  5.632143e-03 at=  2.029000e-09
ung_v = 6.829834e-01
clk_z_rise          =  1.432190e-10 targ=  2.168219e-09 trig=  2.025000e-09
clk_z_rise = 1.432190e-10
"""

CDL = """\
* header
.SUBCKT or4_test Z A B C D CLK VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w={a} l=0.13u ng=1
MNB DYN B N_FOOT VSS sg13_lv_nmos m=1 w={b} l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=2.79u l=0.13u ng=3
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=2.79u l=0.13u ng=3
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
"""

LEF = """\
MACRO other
  SIZE 9.6 BY 3.78 ;
END other

MACRO or4_test
  CLASS CORE ;
  SIZE {width} BY 3.78 ;
  SITE CoreSite ;
END or4_test
"""


# Measure lines

def test_figures_are_read_from_measure_and_print_lines():
    figures = study.parse_figures(LOG, FIGURES, "deck")
    assert figures == {"clk_z_rise": pytest.approx(1.43219e-10), "ung_v": pytest.approx(0.6829834)}


def test_failed_measure_fails():
    log = LOG + " meas tran a_z_rise trig v(A) val=0.6 td=6.5n rise=1 targ v(Z) val=0.6 td=6.5n rise=1 failed!\n"
    with pytest.raises(study.StudyError, match="a measure failed"):
        study.parse_figures(log, FIGURES, "deck")


def test_missing_figure_fails():
    with pytest.raises(study.StudyError, match="no value for a_z_rise"):
        study.parse_figures(LOG, FIGURES + ("a_z_rise",), "deck")


@pytest.mark.parametrize("value", ["nan", "1.2.3", "-"])
def test_garbled_figure_fails(value):
    with pytest.raises(study.StudyError, match="ung_v"):
        study.parse_figures(LOG.replace("6.829834e-01", value), FIGURES, "deck")


def test_two_different_values_for_one_name_fail():
    log = LOG.replace("clk_z_rise = 1.432190e-10", "clk_z_rise = 1.532190e-10")
    with pytest.raises(study.StudyError, match="printed as"):
        study.parse_figures(log, FIGURES, "deck")


# Noise gain search

@pytest.mark.parametrize("low, high, slope", [(0.0, 0.7, -0.1), (0.6, 1.2, -0.1), (0.6, 0.7, 1e-6)])
def test_noise_search_past_a_limit_fails(low, high, slope):
    with pytest.raises(study.StudyError):
        study.check_noise_search({"ung_low": low, "ung_high": high, "z_slope": slope}, 1.2, "deck")


def test_noise_search_just_inside_its_limits_passes():
    study.check_noise_search({"ung_low": 1e-6, "ung_high": 1.2 - 1e-6, "z_slope": 0.0}, 1.2, "deck")


# Kit edges

@pytest.mark.parametrize("rise, fall", [(96.9e-12, 212.7e-12), (212.7e-12, 96.9e-12)])
def test_slower_kit_edge_in_both_orders(rise, fall):
    assert study.slower_edge(rise, fall) == 212.7e-12


# Keeper ratio

def test_keeper_ratio_from_cdl():
    text = CDL.format(a="0.93u", b="0.93u")
    assert study.keeper_ratio(text, "or4_test", ["MPKEEP"]) == pytest.approx(0.30 / 0.93)


@pytest.mark.parametrize("a, b", [("0.74u", "0.93u"), ("0.93u", "0.74u")])
def test_keeper_ratio_takes_the_widest_evaluation_device(a, b):
    text = CDL.format(a=a, b=b)
    assert study.keeper_ratio(text, "or4_test", ["MPKEEP"]) == pytest.approx(0.30 / 0.93)


def test_keeper_ratio_needs_the_keeper_device():
    with pytest.raises(study.StudyError, match="MPKEEP2"):
        study.keeper_ratio(CDL.format(a="0.93u", b="0.93u"), "or4_test", ["MPKEEP2"])


def test_keeper_ratio_needs_the_subcircuit():
    with pytest.raises(study.StudyError, match="no subcircuit"):
        study.keeper_ratio(CDL.format(a="0.93u", b="0.93u"), "or4_other", ["MPKEEP"])


def test_garbled_width_fails():
    with pytest.raises(study.StudyError, match="not a number"):
        study.keeper_ratio(CDL.format(a="0.9x3u", b="0.93u"), "or4_test", ["MPKEEP"])


@pytest.mark.parametrize("text, value", [("0.74u", 0.74e-6), ("740.00n", 0.74e-6), ("2.79U", 2.79e-6),
                                         ("1meg", 1e6), ("1e-10", 1e-10)])
def test_spice_numbers(text, value):
    assert study.spice_number(text) == pytest.approx(value)


# Sites from the LEF

def test_sites_from_lef():
    width, height = study.lef_size(LEF.format(width="5.76"), "or4_test")
    assert (study.sites(width, 0.48), width * height) == (12, pytest.approx(21.7728))


def test_width_off_the_site_grid_fails():
    width, _ = study.lef_size(LEF.format(width="5.77"), "or4_test")
    with pytest.raises(study.StudyError, match="whole number"):
        study.sites(width, 0.48)


def test_lef_without_the_macro_fails():
    with pytest.raises(study.StudyError, match="no MACRO"):
        study.lef_size(LEF.format(width="5.76"), "or4_size_a")


def test_lef_without_size_fails():
    with pytest.raises(study.StudyError, match="no SIZE"):
        study.lef_size(LEF.format(width="5.76").replace("  SIZE 5.76 BY 3.78 ;\n", ""), "or4_test")


# Deck templates

def test_unfilled_template_field_fails():
    with pytest.raises(study.StudyError, match="@LOAD@"):
        study.fill("C1 Z 0 @LOAD@\nX1 Z @CELL@\n", {"CELL": "or4_test"})


# The whole script

def make_root(tmp_path):
    variant = tmp_path / "doc" / "studies" / "or4_sizing" / "cells" / "or4_test"
    variant.mkdir(parents=True)
    (variant / "or4_test.cdl").write_text(CDL.format(a="0.93u", b="0.93u"))
    (variant / "cell.toml").write_text('keeper = ["MPKEEP"]\n')
    return tmp_path


def test_missing_extracted_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert study.main(["--measure-only"], root=make_root(tmp_path)) == 1
    assert "build/extracted/or4_test.spice is missing" in capsys.readouterr().err


def test_netlist_without_the_subcircuit_fails(tmp_path, monkeypatch, capsys):
    root = make_root(tmp_path)
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "or4_test.spice").write_text(".subckt or4_other Z A\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert study.main(["--measure-only"], root=root) == 1
    assert "holds no subcircuit or4_test" in capsys.readouterr().err


def test_unset_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert study.main(["--measure-only"], root=make_root(tmp_path)) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_missing_generator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert study.main(["--domino", str(tmp_path / "no_domino")], root=make_root(tmp_path)) == 1
    assert "cannot run" in capsys.readouterr().err


def test_variant_named_like_a_library_cell_fails(tmp_path, monkeypatch, capsys):
    root = make_root(tmp_path)
    (root / "cells" / "or4_test").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert study.main(["--measure-only"], root=root) == 1
    assert "name of a library cell" in capsys.readouterr().err
