import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BINARY = REPO / "target" / "release" / "domino"
OR4 = "domino_or4_fdl_1"


def solved_copy(tmp_path):
    """The OR4's stages as `make cells` left them, in a build folder of the test's own."""
    source = REPO / "build" / OR4
    if not (source / "solution.json").is_file():
        pytest.fail(f"missing build/{OR4}/solution.json; run `make cells` first")
    build = tmp_path / "build"
    shutil.copytree(source, build / OR4)
    return build


def draw(build):
    env = dict(os.environ, DOMINO_PYTHON=str(REPO / ".venv" / "bin" / "python"))
    return subprocess.run([str(BINARY), "draw", OR4, "--build", str(build)], cwd=REPO, env=env, capture_output=True, text=True)


def edit(build, change):
    path = build / OR4 / "solution.json"
    solution = json.loads(path.read_text())
    change(solution["values"])
    path.write_text(json.dumps(solution))


def net_number(build, name):
    problem = json.loads((build / OR4 / "problem.json").read_text())
    nets = sorted({net for f in problem["fingers"] for net in (f["drain"], f["gate"], f["source"])} - {"VDD", "VSS"})
    return nets.index(name) + 1


def test_solution_draws_as_committed(tmp_path):
    build = solved_copy(tmp_path)
    result = draw(build)
    assert result.returncode == 0, result.stderr
    assert (build / "lef" / f"{OR4}.lef").read_text() == (REPO / "lef" / f"{OR4}.lef").read_text()


LEVEL_NAMES = ["the NMOS inner track", "the NMOS row level", "the lower channel level", "the upper channel level",
               "the PMOS row level", "the PMOS inner track"]


def test_gate_off_its_stretch_names_the_gate(tmp_path):
    # Pin A's stretch moved off A's gate column: draw must refuse rather than leave the gate open.
    build = solved_copy(tmp_path)
    a = net_number(build, "A")
    problem = json.loads((build / OR4 / "problem.json").read_text())
    values = json.loads((build / OR4 / "solution.json").read_text())["values"]
    finger = next(i for i, f in enumerate(problem["fingers"]) if f["device"] == "MNA")
    column = 2 * values[f"pos{finger}"] + 1
    level = values[f"pad{finger}"]
    assert values[f"lo{a}_{level}"] <= column <= values[f"hi{a}_{level}"]

    def away(v):
        v[f"lo{a}_{level}"], v[f"hi{a}_{level}"] = column + 1, column + 2

    edit(build, away)
    result = draw(build)
    assert result.returncode == 1
    assert f"{OR4}: draw: the gate of MNA in column {column} reaches no stretch of A on {LEVEL_NAMES[level]}" in result.stderr, result.stderr
    assert not (build / "gds" / f"{OR4}.gds").exists()


def test_strap_over_another_nets_stretch_names_both(tmp_path):
    # A strap edited to reach its row level where another net's stretch runs: draw must refuse,
    # naming both nets and the place, rather than short them.
    build = solved_copy(tmp_path)
    problem = json.loads((build / OR4 / "problem.json").read_text())
    values = json.loads((build / OR4 / "solution.json").read_text())["values"]
    nets = sorted({net for f in problem["fingers"] for net in (f["drain"], f["gate"], f["source"])} - {"VDD", "VSS"})
    found = None
    for row, level in (("N", 1), ("P", 4)):
        for column in range(0, 2 * values["slots"] + 1, 2):
            strap, held = values[f"c{row}{column // 2}"], values[f"o{level}_{column}"]
            if 0 < strap <= len(nets) and 0 < held <= len(nets) and held != strap:
                found = (level, column, nets[strap - 1], nets[held - 1], strap)
                break
        if found:
            break
    if found is None:
        pytest.fail("the committed OR4 has no strap under another net's stretch on a row level")
    level, column, strap_net, stretch_net, strap = found

    def reach(v):
        v[f"o{level}_{column}"] = strap

    edit(build, reach)
    result = draw(build)
    assert result.returncode == 1
    assert f"{OR4}: draw: Metal1 of " in result.stderr and strap_net in result.stderr and stretch_net in result.stderr, result.stderr
    assert "comes within" in result.stderr, result.stderr
    assert not (build / "gds" / f"{OR4}.gds").exists()


def test_incomplete_solution_fails_draw_with_the_file_named(tmp_path):
    build = solved_copy(tmp_path)
    path = build / OR4 / "solution.json"
    path.write_text('{"values": {"slots": 10}}')
    result = draw(build)
    assert result.returncode == 1
    assert f"{OR4}: draw: {path}: solution has no integer sites" in result.stderr, result.stderr
