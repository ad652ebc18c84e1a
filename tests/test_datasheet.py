import re
import subprocess
from pathlib import Path

import pytest

from liberty_file import read_liberty

REPO = Path(__file__).resolve().parents[1]
BINARY = REPO / "target" / "release" / "domino"
OR4 = "domino_or4_fdl_1"
CASE = REPO / "tests" / "cases" / "datasheet"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def domino(*args):
    return subprocess.run([str(BINARY), *map(str, args)], cwd=REPO, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built():
    result = subprocess.run(["cargo", "build", "--release"], cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.fixture
def page(built, tmp_path):
    """The page and plot of the OR4 from the made-up specification table."""
    result = domino("datasheet", OR4, "--spec", CASE / "table.md", "--spec-rows", CASE / "limits.toml", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    return tmp_path / f"{OR4}.md", tmp_path / f"{OR4}_clk_z.svg"


def test_the_case_page_is_the_expected_one(page):
    written, plot = page
    # The expected files follow the committed CDL, LEF and Liberty. After a deliberate change to
    # those, read the new page through before it replaces the expected one.
    assert written.read_text() == (CASE / written.name).read_text(), "the page differs from tests/cases/datasheet"
    assert plot.read_text() == (CASE / plot.name).read_text(), "the plot differs from tests/cases/datasheet"


def test_a_delay_on_the_page_is_the_liberty_entry_at_its_index(page):
    text = page[0].read_text()
    point = re.search(r"Each delay is the middle entry of its Liberty table, at an input slew of ([\d.]+) ps "
                      r"\(index_1\[(\d)\]\) and a load of ([\d.]+) fF \(index_2\[(\d)\]\)\.", text)
    assert point, "the timing section names no index point"
    slew, row, load, column = float(point[1]), int(point[2]), float(point[3]), int(point[4])
    line = re.search(r"^\| CLK to Z, evaluate \(rising_edge, cell_rise\) \| ([\d.]+) ps \| ([\d.]+) ps \|$", text, re.M)
    assert line, "the timing table has no evaluate row"
    for corner, shown in zip(CORNERS, line.groups()):
        z = read_liberty(REPO / "lib" / f"domino_{corner}.lib").child("cell", OR4).child("pin", "Z")
        table = z.child("timing", related_pin="CLK", timing_type="rising_edge").child("cell_rise")
        assert table.index(1)[row] * 1000 == pytest.approx(slew, abs=1e-9), corner
        assert table.index(2)[column] * 1000 == pytest.approx(load, abs=1e-9), corner
        assert float(shown) == pytest.approx(table.rows()[row][column] * 1000, abs=1e-9), corner


def test_the_rows_without_a_value_show_as_not_measured(page):
    text = page[0].read_text()
    assert "| highest Z over 100 us of evaluate in the leakiest state that keeps Z low (`hold_worst_or4_fdl_1`) " \
           "| at most 10 % |  |  | not measured |" in text
    assert "ung_or8_ckl_1" not in text


def test_a_missing_spec_table_fails_naming_make_signoff(built, tmp_path):
    absent = tmp_path / "signoff" / "spec" / "table.md"
    result = domino("datasheet", OR4, "--spec", absent, "--spec-rows", CASE / "limits.toml", "--out", tmp_path / "out")
    assert result.returncode == 1
    assert result.stderr == (f"domino: {OR4}: datasheet: {absent}: the specification table is missing; "
                             "`make signoff` (or `make`) writes it\n")
    assert not (tmp_path / "out").exists()


def test_a_garbled_spec_table_fails_with_its_line(built, tmp_path):
    table = tmp_path / "table.md"
    table.write_text((CASE / "table.md").read_text().replace("| 0.5312 | V |", "| 0.53l2 | V |"))
    result = domino("datasheet", OR4, "--spec", table, "--spec-rows", CASE / "limits.toml", "--out", tmp_path / "out")
    assert result.returncode == 1
    assert result.stderr == f"domino: {OR4}: datasheet: {table}:3: the worst value '0.53l2' is not a number\n"
    assert not (tmp_path / "out").exists()
