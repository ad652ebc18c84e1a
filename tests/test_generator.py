import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BINARY = REPO / "target" / "release" / "domino"
OR4 = "domino_or4_fdl_1"
EXTRACTED = REPO / "build" / "extracted" / f"{OR4}.spice"


def views(build, cell):
    return [build / cell / name for name in ("problem.json", "model.smt2", "blocked.json", "solution.json", "route.json")] + [
        build / "gds" / f"{cell}.gds",
        build / "lef" / f"{cell}.lef",
    ]


def domino(*args, cwd):
    # An interpreter named relative to the project would not hold in another folder.
    env = dict(os.environ, DOMINO_PYTHON=str(REPO / ".venv" / "bin" / "python"))
    return subprocess.run([str(BINARY), *map(str, args)], cwd=cwd, env=env, capture_output=True, text=True)


@pytest.fixture(scope="module")
def elsewhere(tmp_path_factory):
    """The OR4 built by a run whose working folder is outside the project."""
    result = subprocess.run(["cargo", "build", "--release"], cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    folder = tmp_path_factory.mktemp("elsewhere")
    build = tmp_path_factory.mktemp("build")
    result = domino("build", OR4, "--build", build, cwd=folder)
    assert result.returncode == 0, result.stderr
    return folder, build


def test_build_from_another_folder(elsewhere):
    folder, build = elsewhere
    assert list(folder.iterdir()) == []
    assert all(path.is_file() for path in views(build, OR4))
    assert (build / "lef" / f"{OR4}.lef").read_text() == (REPO / "lef" / f"{OR4}.lef").read_text()


def test_failed_build_leaves_no_stale_views(elsewhere, tmp_path):
    _, good = elsewhere
    build = tmp_path / "build"
    shutil.copytree(good, build)
    cells = tmp_path / "cells"
    shutil.copytree(REPO / "cells" / OR4, cells / OR4)
    cdl = cells / OR4 / f"{OR4}.cdl"
    cdl.write_text(cdl.read_text().replace("MNB DYN B N_FOOT VSS", "MNB DYN B N_FOOT"))

    result = domino("build", OR4, "--cells", cells, "--build", build, cwd=tmp_path)
    assert result.returncode == 1
    assert f"{cdl}:22: device MNB has 3 nodes before model sg13_lv_nmos, one too few" in result.stderr
    assert [path for path in views(build, OR4) if path.exists()] == []
    assert sorted(build.rglob("*.partial")) == []


def test_unknown_cell_leaves_no_folder(tmp_path):
    build = tmp_path / "build"
    result = domino("build", "nosuch", "--build", build, cwd=tmp_path)
    assert result.returncode == 1
    assert "nosuch: parse: " in result.stderr and "nosuch.cdl" in result.stderr
    assert not build.exists()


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
