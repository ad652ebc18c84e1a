"""Tests for template/measure.py and the committed row template template/sg13g2.toml.

Run from the repository root with a python that has the KLayout module:
    $PYTHON_EXE -m pytest tests/test_template.py -q
Nothing here is skipped: without klayout or without the kit (PDK_ROOT) the tests fail.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "template" / "measure.py"
TEMPLATE = REPO / "template" / "sg13g2.toml"
KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# A kit cell whose frame differs from sg13g2_inv_1 in exactly one measured item: its pSD tap strip
# overhangs the side edges by 300 nm instead of 70 nm (everything else matches).
ODD_CELL = "sg13g2_ebufn_2"


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=REPO, env=env)


def test_python_has_klayout():
    # Must fail, not skip, when the interpreter running the tests lacks klayout.
    import klayout.db as db
    assert db.Layout().dbu > 0


def test_committed_template_matches_fresh_measurement():
    assert TEMPLATE.is_file(), f"{TEMPLATE} is not committed"
    r = run("--check")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "matches" in r.stdout


def test_check_fails_on_height_changed_by_5nm(tmp_path):
    text = TEMPLATE.read_text()
    m = re.search(r"^height_nm = (\d+)", text, re.M)
    assert m, "no height_nm line in the template"
    changed = text[:m.start(1)] + str(int(m.group(1)) + 5) + text[m.end(1):]
    copy = tmp_path / "sg13g2.toml"
    copy.write_text(changed)

    r = run("--check", "--template", copy)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "row.height_nm" in r.stdout
    assert f"file has {int(m.group(1)) + 5}, measured {m.group(1)}" in r.stdout
    diff_lines = [ln for ln in r.stdout.splitlines() if ln.startswith("  ")]
    assert len(diff_lines) == 1, r.stdout  # only the changed key is reported
    assert copy.read_text() == changed     # --check never writes


def test_missing_kit_gds_fails_and_names_it(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    r = run("--check", "--template", TEMPLATE, env=env)
    assert r.returncode != 0
    assert str(tmp_path / KIT_GDS) in r.stderr, r.stderr
    assert "missing kit file" in r.stderr


def test_missing_gds_option_file_fails_and_names_it(tmp_path):
    gds = tmp_path / "nothing.gds"
    r = run("--check", "--gds", gds)
    assert r.returncode != 0
    assert str(gds) in r.stderr, r.stderr


def test_one_cell_disagreeing_fails(tmp_path):
    out = tmp_path / "out.toml"
    r = run("--cells", "sg13g2_inv_1", ODD_CELL, "--template", out)
    assert r.returncode != 0, r.stdout + r.stderr
    # The message names the cell and the item, and only that item.
    problems = [ln.strip() for ln in r.stderr.splitlines() if ln.startswith("  ")]
    assert problems == [f"{ODD_CELL}: psd.tap_side_overhang_nm: 300, but sg13g2_inv_1 has 70"], \
        r.stderr
    assert not out.exists()


def test_the_three_cells_agree_pairwise(tmp_path):
    # Each pair of the three reference cells gives the same frame as the committed file.
    cells = ["sg13g2_inv_1", "sg13g2_or4_1", "sg13g2_a22oi_1"]
    for pair in ([cells[0], cells[1]], [cells[0], cells[2]], [cells[1], cells[2]]):
        r = run("--check", "--cells", *pair)
        assert r.returncode == 0, (pair, r.stdout + r.stderr)
