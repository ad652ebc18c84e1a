import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BINARY = REPO / "target" / "release" / "domino"
CASES = REPO / "tests" / "cases"
OR4 = "domino_or4_fdl_1"
OR16 = "or16_cmf_case"
PAD = "pad_bound_case"
EXTRACTED = REPO / "build" / "extracted" / f"{OR4}.spice"
CELLS = sorted(path.parent.name for path in (REPO / "cells").glob("*/cell.toml"))
KEEPER_CELLS = [cell for cell in CELLS if tomllib.loads((REPO / "cells" / cell / "cell.toml").read_text())["keeper"]]


def views(build, cell):
    return [build / cell / name for name in ("problem.json", "model.smt2", "solution.json", "report.json")] + [
        build / "gds" / f"{cell}.gds",
        build / "lef" / f"{cell}.lef",
    ]


def domino(*args, cwd):
    # An interpreter named relative to the project would not hold in another folder.
    env = dict(os.environ, DOMINO_PYTHON=str(REPO / ".venv" / "bin" / "python"))
    return subprocess.run([str(BINARY), *map(str, args)], cwd=cwd, env=env, capture_output=True, text=True)


def built(*parts):
    """A file that `make cells` left under build/."""
    path = REPO.joinpath("build", *parts)
    if not path.is_file():
        pytest.fail(f"missing {path.relative_to(REPO)}; run `make cells` first")
    return path


@pytest.fixture(scope="module")
def generator():
    result = subprocess.run(["cargo", "build", "--release"], cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.fixture(scope="module")
def elsewhere(generator, tmp_path_factory):
    """The pad bound case built whole by a run whose working folder is outside the project."""
    folder = tmp_path_factory.mktemp("elsewhere")
    build = tmp_path_factory.mktemp("build")
    result = domino("build", PAD, "--cells", CASES, "--build", build, cwd=folder)
    assert result.returncode == 0, result.stderr
    return folder, build


def test_build_from_another_folder(elsewhere, tmp_path):
    folder, build = elsewhere
    assert list(folder.iterdir()) == []
    assert all(path.is_file() for path in views(build, PAD))

    # The same build from the project root writes the same bytes.
    home = tmp_path / "build"
    result = domino("build", PAD, "--cells", CASES, "--build", home, cwd=REPO)
    assert result.returncode == 0, result.stderr
    for there, here in zip(views(build, PAD), views(home, PAD)):
        assert there.read_bytes() == here.read_bytes(), f"{there.name} differs"


def test_parse_from_another_folder_finds_the_cells(generator, tmp_path):
    # Without --cells the program finds cells/ from the project's root, wherever it is run.
    folder = tmp_path / "elsewhere"
    folder.mkdir()
    build = tmp_path / "build"
    for stage in ("parse", "model"):
        result = domino(stage, OR4, "--build", build, cwd=folder)
        assert result.returncode == 0, result.stderr
    assert list(folder.iterdir()) == []
    assert (build / OR4 / "model.smt2").read_text() == built(OR4, "model.smt2").read_text()


def copy_case(tmp_path, cell, name=None):
    """A copy of a case under tests/cases, renamed to name if given, in a cells folder of the test's own."""
    name = name or cell
    folder = tmp_path / "cells" / name
    shutil.copytree(CASES / cell, folder)
    cdl = folder / f"{cell}.cdl"
    text = cdl.read_text().replace(f".SUBCKT {cell} ", f".SUBCKT {name} ")
    cdl.unlink()
    (folder / f"{name}.cdl").write_text(text)
    return tmp_path / "cells", folder / f"{name}.cdl"


def test_failed_build_leaves_no_stale_views(elsewhere, tmp_path):
    _, good = elsewhere
    build = tmp_path / "build"
    shutil.copytree(good, build)
    cells, cdl = copy_case(tmp_path, PAD)
    lines = cdl.read_text().splitlines()
    number = next(n for n, line in enumerate(lines, 1) if line.startswith("MNA "))
    lines[number - 1] = "MNA DYN A N_FOOT sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1"
    cdl.write_text("\n".join(lines) + "\n")

    result = domino("build", PAD, "--cells", cells, "--build", build, cwd=tmp_path)
    assert result.returncode == 1
    assert f"{cdl}:{number}: device MNA has 3 nodes before model sg13_lv_nmos, one too few" in result.stderr, \
        result.stderr
    assert [path for path in views(build, PAD) if path.exists()] == []
    assert sorted(build.rglob("*.partial")) == []


def test_unknown_cell_leaves_no_folder(tmp_path):
    build = tmp_path / "build"
    result = domino("build", "nosuch", "--build", build, cwd=tmp_path)
    assert result.returncode == 1
    assert "nosuch: parse: " in result.stderr and "nosuch.cdl" in result.stderr
    assert not build.exists()


@pytest.mark.parametrize("stage", ["model", "draw"])
@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_bad_problem_fails_the_stage_naming_the_file(elsewhere, tmp_path, stage, damage):
    build = tmp_path / "build"
    shutil.copytree(elsewhere[1], build)
    problem = build / PAD / "problem.json"
    if damage == "garbled":
        problem.write_text(problem.read_text()[:200])
    else:
        problem.unlink()

    result = domino(stage, PAD, "--cells", CASES, "--build", build, cwd=tmp_path)
    assert result.returncode == 1
    assert f"{PAD}: {stage}: {problem}: " in result.stderr, result.stderr
    own = {"model": [build / PAD / "model.smt2"], "draw": views(build, PAD)[3:]}[stage]
    assert [path for path in own if path.exists()] == []


def test_garbled_solution_fails_draw_naming_the_file(elsewhere, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(elsewhere[1], build)
    solution = build / PAD / "solution.json"
    solution.write_text(solution.read_text()[:200])

    result = domino("draw", PAD, "--cells", CASES, "--build", build, cwd=tmp_path)
    assert result.returncode == 1
    assert f"{PAD}: draw: {solution}: " in result.stderr, result.stderr
    assert [path for path in views(build, PAD)[3:] if path.exists()] == []


def snapshot(folder):
    return {path.relative_to(folder): (path.read_bytes(), path.stat().st_mtime_ns) for path in folder.rglob("*") if path.is_file()}


def test_one_cell_build_touches_only_its_own_files(elsewhere, tmp_path):
    # R20: a build folder that already holds the pad bound case's views gains those of a renamed copy
    # and keeps every other file as it was.
    build = tmp_path / "build"
    shutil.copytree(elsewhere[1], build)
    cells, _ = copy_case(tmp_path, PAD, "pad_bound_twin")
    before = snapshot(build)
    result = domino("build", "pad_bound_twin", "--cells", cells, "--build", build, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    after = snapshot(build)
    changed = {path for path in before.keys() | after.keys() if before.get(path) != after.get(path)}
    assert changed == {path.relative_to(build) for path in views(build, "pad_bound_twin")}


def without_keeper(tmp_path, source, cell):
    """A copy of a cell with its keeper devices gone from the CDL and cell.toml, as the keeper-deletion
    fault builds it, and the devices' names."""
    cells = tmp_path / "cells"
    shutil.copytree(source / cell, cells / cell)

    toml = cells / cell / "cell.toml"
    keepers = tomllib.loads(toml.read_text())["keeper"]
    toml.write_text(re.sub(r"^keeper\s*=.*$", "keeper = []", toml.read_text(), flags=re.M))
    assert tomllib.loads(toml.read_text())["keeper"] == []

    cdl = cells / cell / f"{cell}.cdl"
    lines = cdl.read_text().splitlines()
    kept = [line for line in lines if line.split()[:1] not in [[name] for name in keepers]]
    assert len(lines) - len(kept) == len(keepers)
    cdl.write_text("\n".join(kept) + "\n")
    return cells, keepers


@pytest.mark.long
@pytest.mark.parametrize("cell", KEEPER_CELLS)
def test_cell_builds_without_its_keeper(generator, tmp_path, cell):
    # R17
    cells, keepers = without_keeper(tmp_path, REPO / "cells", cell)

    build = tmp_path / "build"
    result = domino("build", cell, "--cells", cells, "--build", build, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert all(path.is_file() for path in views(build, cell)[-2:])
    fingers = json.loads((build / cell / "problem.json").read_text())["fingers"]
    assert [f["device"] for f in fingers if f["device"] in keepers] == []


@pytest.mark.parametrize("cell", CELLS)
def test_floor_is_at_most_the_width(cell):
    # R21: the program's floor holds for every cell that `make cells` built.
    report = json.loads(built(cell, "report.json").read_text())
    floor, sites = report["floor_sites"], report["sites"]
    assert floor <= sites, f"{cell}: floor {floor} sites over its width of {sites} sites"


# The listed miss of plan:generator:or16_case, one check at a width that z3 leaves undecided when it
# starts there. The build's climb refutes the floor of 22 sites and gives up at 23, after more than five
# minutes; the check at 31 alone costs about as much and keeps the message that the row names. The full
# build of the case, with DRC and LVS, is `make study-or16`, which CI does not run.
OR16_WIDTH = 31
OR16_MISS = f"{OR16}: solve: sites <= {OR16_WIDTH}: solver returned unknown"


def solve_or16(build, *options):
    for stage in ("parse", "model"):
        result = domino(stage, OR16, "--cells", CASES, "--build", build, cwd=build)
        assert result.returncode == 0, result.stderr
    return domino("solve", OR16, "--cells", CASES, "--build", build, *options, cwd=build)


def expect_or16_placed(result):
    if result.returncode != 0 and OR16_MISS not in result.stderr:
        pytest.fail(f"{OR16} failed for a reason other than the listed one:\n{result.stderr}")
    assert result.returncode == 0, result.stderr


@pytest.mark.long
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    f"{OR16} is not placed at {OR16_WIDTH} sites within the committed count: z3 returns unknown there "
    "(signoff/pending, plan:generator:or16_case)"))
def test_or16_places_at_thirty_one_sites(generator, tmp_path):
    expect_or16_placed(solve_or16(tmp_path, "--min-sites", OR16_WIDTH))


def test_or16_miss_names_its_width(generator, tmp_path):
    # With a count this small z3 gives up at the case's floor, so the listed miss must not match.
    result = solve_or16(tmp_path, "--rlimit", 1000)
    assert result.returncode != 0
    assert f"{OR16}: solve: sites <= " in result.stderr and OR16_MISS not in result.stderr, result.stderr
    with pytest.raises(pytest.fail.Exception, match="other than the listed one"):
        expect_or16_placed(result)


def test_generator_builds_without_warnings():
    # cargo repeats a crate's warnings on a build that has nothing to compile.
    result = subprocess.run(["cargo", "build", "--release"], cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr, result.stderr


def lef_pins(path):
    """Each pin's antenna lines and rectangles, and the obstruction rectangles by layer."""
    pins, obstructions, current, layer = {}, {}, None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = pins.setdefault(words[1], {"antenna": {}, "rects": []})
        elif words[:1] == ["OBS"]:
            current = None
        elif words[:1] == ["LAYER"] and current is None:
            layer = words[1]
        elif words[:1] in (["ANTENNAGATEAREA"], ["ANTENNADIFFAREA"]):
            current["antenna"][words[0]] = float(words[1])
        elif words[:1] == ["RECT"]:
            rect = tuple(float(w) for w in words[1:5])
            if current is not None:
                current["rects"].append(rect)
            else:
                obstructions.setdefault(layer, []).append(rect)
    return pins, obstructions


def test_antenna_gate_area_matches_the_schematic():
    pins, _ = lef_pins(REPO / "lef" / f"{OR4}.lef")
    length = 0.13

    # Each input drives one evaluation device of 0.93 um; CLK drives the 0.50 um precharge and
    # both 0.93 um fingers of the 1.86 um footer.
    for pin in "ABCD":
        assert pins[pin]["antenna"] == {"ANTENNAGATEAREA": pytest.approx(0.93 * length, abs=1e-6)}
    assert pins["CLK"]["antenna"] == {"ANTENNAGATEAREA": pytest.approx((0.50 + 2 * 0.93) * length, abs=1e-6)}
    assert "ANTENNAGATEAREA" not in pins["Z"]["antenna"]


def test_antenna_diffusion_matches_the_extraction():
    if not EXTRACTED.is_file():
        pytest.fail(f"missing {EXTRACTED.relative_to(REPO)}; run `make extract` first")

    # Magic gives each device its share of the drain and source areas, so the shares of the
    # terminals on Z add up to Z's diffusion.
    scale = {"p": 1.0, "f": 1e-3}
    total, terminals = 0.0, 0
    for line in EXTRACTED.read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        params = dict(f.split("=", 1) for f in fields[6:])
        for node, key in ((fields[1], "ad"), (fields[3], "as")):
            if node == "Z":
                value = re.fullmatch(r"([0-9.eE+-]+)([pf])", params[key])
                assert value, f"cannot read {key}={params[key]}"
                total += float(value[1]) * scale[value[2]]
                terminals += 1
    assert terminals == 3, "Z should reach the drains of both output PMOS fingers and the output NMOS"

    pins, _ = lef_pins(REPO / "lef" / f"{OR4}.lef")
    assert pins["Z"]["antenna"]["ANTENNADIFFAREA"] == pytest.approx(total, rel=0.01)


def contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


@pytest.mark.parametrize("lef", sorted((REPO / "lef").glob("*.lef")), ids=lambda p: p.name)
def test_no_rectangle_inside_another(lef):
    pins, obstructions = lef_pins(lef)
    groups = {f"pin {name}": pin["rects"] for name, pin in pins.items()}
    groups.update({f"OBS {layer}": rects for layer, rects in obstructions.items()})
    for group, rects in groups.items():
        inside = [(a, b) for i, a in enumerate(rects) for j, b in enumerate(rects) if i != j and contains(b, a)]
        assert inside == [], f"{group}: {inside[:3]}"
