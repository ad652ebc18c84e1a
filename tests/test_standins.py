import json
import os
import subprocess
from pathlib import Path

import pytest

from test_generator import without_keeper

REPO = Path(__file__).resolve().parents[1]
BINARY = REPO / "target" / "release" / "domino"
CASES = REPO / "tests" / "cases"
CONFIGURATION = Path("tests") / "cases" / "case_signoff" / "case_signoff.toml"
PAD = "pad_bound_case"
AO22 = "ao22_standin_case"
OR8 = "or8_ckl_standin_case"

# The listed miss of plan:generator:or8_standin. The build's first check is at the case's floor of 19
# sites, and z3 leaves it undecided within the committed count, so each run of the case costs that one
# check.
OR8_MISS = f"{OR8}: solve: sites <= 19: solver returned unknown"
OR8_XFAIL = pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    f"{OR8} is not placed: z3 leaves its floor of 19 sites undecided within the committed count "
    "(signoff/pending, plan:generator:or8_standin)"))
STANDINS = [pytest.param(AO22, marks=pytest.mark.long), pytest.param(OR8, marks=[pytest.mark.long, OR8_XFAIL])]

# The pad bound case is a small control that builds in seconds.
CHECKED = [PAD] + STANDINS


def domino(*args, cwd):
    # An interpreter named relative to the project would not hold in another folder.
    env = dict(os.environ, DOMINO_PYTHON=str(REPO / ".venv" / "bin" / "python"))
    return subprocess.run([str(BINARY), *map(str, args)], cwd=cwd, env=env, capture_output=True, text=True)


def expect_built(cell, result):
    """A build that must succeed; the OR8 stand-in may fail only for its listed reason."""
    if cell == OR8 and result.returncode != 0 and OR8_MISS not in result.stderr:
        pytest.fail(f"{OR8} failed for a reason other than the listed one:\n{result.stderr}")
    assert result.returncode == 0, result.stderr


def signoff(cell, build):
    """DRC, LVS and extraction of a case built into build, run from the project root as the configuration needs."""
    command = ["signoff", "run", str(CONFIGURATION), "--only", "drc,lvs,pex", "-D", f"cell={cell}",
               "-D", f"build={build}"]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True)


@pytest.fixture(scope="module")
def generator():
    result = subprocess.run(["cargo", "build", "--release"], cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("cell", CHECKED)
def test_case_passes_drc_lvs_and_extraction(generator, tmp_path, cell):
    build = tmp_path / "build"
    result = domino("build", cell, "--cells", CASES, "--build", build, cwd=tmp_path)
    expect_built(cell, result)

    result = signoff(cell, build)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines and lines[-1].startswith("SIGNOFF PARTIAL"), result.stdout

    # Each run of the configuration has a folder named after its case.
    report = json.loads((REPO / "build" / "signoff" / f"case-{cell}" / "report.json").read_text())
    for check in ("drc", "lvs", "pex"):
        items = report["checks"][check]["items"]
        failed = [f"{item['name']}: {item['text']}" for item in items if item["status"] != "pass"]
        assert items and failed == [], f"{check}: {failed}"
        assert report["checks"][check]["status"] == "pass", f"{check}: {report['checks'][check]}"


@pytest.mark.parametrize("cell", STANDINS)
def test_standin_builds_without_its_keeper(generator, tmp_path, cell):
    cells, keepers = without_keeper(tmp_path, CASES, cell)
    build = tmp_path / "build"
    result = domino("build", cell, "--cells", cells, "--build", build, cwd=tmp_path)
    expect_built(cell, result)
    assert (build / "gds" / f"{cell}.gds").is_file() and (build / "lef" / f"{cell}.lef").is_file()
    fingers = json.loads((build / cell / "problem.json").read_text())["fingers"]
    assert [finger["device"] for finger in fingers if finger["device"] in keepers] == []
