import json
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import z3

REPO = Path(__file__).resolve().parents[1]
BINARY = REPO / "target" / "release" / "domino"
CASES = REPO / "tests" / "cases"
OR4 = "domino_or4_fdl_1"
OR16 = "or16_cmf_case"
PAD = "pad_bound_case"

sys.path.insert(0, str(REPO / "solve"))
import z3_bridge  # noqa: E402


def domino(*args, env=None):
    return subprocess.run([str(BINARY), *map(str, args)], cwd=REPO, capture_output=True, text=True, env=env)


@pytest.fixture(scope="module", autouse=True)
def binary():
    # Build from the current source; a build that fails fails every test here.
    result = subprocess.run(["cargo", "build", "--release"], cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert BINARY.is_file()


def build_model(cell, build, cells=None):
    options = ["--build", build] + (["--cells", cells] if cells else [])
    for stage in ("parse", "model"):
        result = domino(stage, cell, *options)
        assert result.returncode == 0, result.stderr
    problem = json.loads((build / cell / "problem.json").read_text())
    return problem, (build / cell / "model.smt2").read_text()


def without_bound(text):
    lines = text.splitlines()
    marker = lines.index("; own lower bound")
    assert lines[marker + 1].startswith("(assert (>= slots "), lines[marker + 1]
    return "\n".join(lines[:marker + 1] + lines[marker + 2:])


def without_group_order(text, problem, group):
    chain = next(c for c in problem["ordered"] if all(problem["fingers"][i]["gate"] in group for i in c))
    ordering = {f"(assert (< pos{a} pos{b}))" for a, b in zip(chain, chain[1:])}
    lines = text.splitlines()
    kept = [line for line in lines if line not in ordering]
    assert len(lines) - len(kept) == len(group) - 1
    return "\n".join(kept)


def decide(text, rlimit=z3_bridge.DEFAULT_RLIMIT):
    # A fresh context per check, with the bridge's seeds, so the count used does not depend
    # on which test ran before. The bridge's own check raises Undecided on unknown.
    z3.set_param("smt.random_seed", 1)
    z3.set_param("sat.random_seed", 1)
    context = z3.Context()
    solver = z3.Solver(ctx=context)
    solver.add(z3.parse_smt2_string(text, ctx=context))
    log = []
    result = z3_bridge.check(solver, rlimit, "test", log)
    return result, log[0]["rlimit_used"]


# Bridge failures

@pytest.mark.parametrize("cell, body, reason", [
    ("unsat_case", "(assert (>= sites 5))", "no solution with sites up to 3"),
    # Real exponentiation is outside z3's complete arithmetic, so it answers unknown at once.
    ("unknown_case", "(declare-const x Real)\n(assert (= (^ 2.0 x) 3.0))\n(assert (>= sites 1))", "solver returned unknown"),
], ids=["unsat", "unknown"])
def test_undecided_hand_model_fails(tmp_path, cell, body, reason):
    folder = tmp_path / cell
    folder.mkdir()
    header = "; objective sites\n; placement-variables pos\n; lower-bound-sites 1\n; max-sites 3\n(declare-const sites Int)\n"
    (folder / "model.smt2").write_text(header + body + "\n")
    (folder / "solution.json").write_text("{}\n")

    result = domino("solve", cell, "--build", tmp_path)
    assert result.returncode != 0
    assert f"{cell}: solve: " in result.stderr, result.stderr
    assert reason in result.stderr, result.stderr
    assert not (folder / "solution.json").exists()


def test_or16_fails_just_below_its_first_check(tmp_path):
    # decide() counts the first check of the climb, sites at the floor, in a fresh context. The
    # bridge makes it after a push and needs fewer units, so it refutes the floor and stops at the
    # next width, which needs more.
    problem, text = build_model(OR16, tmp_path, CASES)
    result, used = decide(text + f"\n(assert (<= sites {problem['lower_bound_sites']}))\n")
    assert result == z3.unsat, f"{result} after {used} units"

    result = domino("solve", OR16, "--cells", CASES, "--build", tmp_path, "--rlimit", used - 1)
    assert result.returncode != 0, f"decided with {used - 1} units"
    assert f"{OR16}: solve: " in result.stderr, result.stderr
    assert "solver returned unknown" in result.stderr, result.stderr
    assert not (tmp_path / OR16 / "solution.json").exists()


def test_min_sites_widens_a_cell(tmp_path):
    # The pad bound case is placed at its floor of 6 sites; asked for 7, the bridge starts there.
    build_model(PAD, tmp_path, CASES)
    result = domino("solve", PAD, "--cells", CASES, "--build", tmp_path, "--min-sites", 7)
    assert result.returncode == 0, result.stderr
    solution = json.loads((tmp_path / PAD / "solution.json").read_text())
    assert (solution["values"]["sites"], solution["optimum"]["sites"], solution["min_sites"]) == (7, 7, 7)


def test_min_sites_needs_a_count(tmp_path):
    result = domino("solve", OR4, "--build", tmp_path, "--min-sites", "wide")
    assert result.returncode != 0
    assert "--min-sites wide is not a count" in result.stderr, result.stderr


# Interchangeable devices

@pytest.fixture(scope="module")
def or16(tmp_path_factory):
    return build_model(OR16, tmp_path_factory.mktemp("or16"), CASES)


def test_sixteen_into_fifteen_refuted(or16):
    problem, text = or16
    result, used = decide(without_bound(text) + "\n(assert (<= slots 15))\n")
    assert result == z3.unsat, f"{result} after {used} units"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "unsat in 143 million units with six levels: the 0.50u fingers' straps cross the NMOS inner track, where "
    "DYN and N_FOOT alternate, so sixteen slots leave no room for both nets and the sixteen gate pads "
    "(signoff/pending, plan:test:r2_sixteen_placed)"))
def test_sixteen_into_sixteen_placed(tmp_path):
    # The OR16's NMOS row also holds the footer and the inverter, nineteen fingers in all, so
    # the sixteen-slot case uses the evaluation network on its own.
    problem, text = build_model("eval16_case", tmp_path, CASES)
    result, used = decide(without_bound(text) + "\n(assert (<= slots 16))\n")
    assert result == z3.sat, f"{result} after {used} units"


def test_fifteen_slots_need_the_order(or16):
    # R2: with the ordering z3 refutes fifteen slots at once; without it the refutation is a
    # pigeonhole proof that ten times that count does not finish (nor did a billion units, in
    # some 400 s).
    problem, text = or16
    text = without_bound(text) + "\n(assert (<= slots 15))\n"
    result, used = decide(text)
    assert result == z3.unsat, f"{result} after {used} units"

    description = tomllib.loads((CASES / OR16 / "cell.toml").read_text())
    unordered = without_group_order(text, problem, description["interchangeable"][0])
    try:
        result, more = decide(unordered, 10 * used)
    except z3_bridge.Undecided:
        return
    pytest.fail(f"decided as {result} in {more} units without the ordering, against {used} with it")


# Program's lower bound

@pytest.mark.parametrize("cell, cells", [(OR4, None), ("or3_break_case", CASES), (OR16, CASES), (PAD, CASES)],
                         ids=[OR4, "or3_break_case", OR16, PAD])
def test_lower_bound_is_valid(tmp_path, cell, cells):
    # One slot below the bound is refuted by the model without its own bound line.
    problem, text = build_model(cell, tmp_path, cells)
    bound = problem["lower_bound_slots"]
    result, used = decide(without_bound(text) + f"\n(assert (<= slots {bound - 1}))\n")
    assert result == z3.unsat, f"{bound - 1} slots: {result} after {used} units"


def test_pad_bound_binds_and_is_reached(tmp_path):
    # R12: the rows need three slots, five sites, the pads four, six sites (pad_bound_case.cdl).
    problem, text = build_model(PAD, tmp_path, CASES)
    bounds = {key: problem[key] for key in ("row_bound_slots", "pad_bound_slots", "lower_bound_slots", "lower_bound_sites")}
    assert bounds == {"row_bound_slots": 3, "pad_bound_slots": 4, "lower_bound_slots": 4, "lower_bound_sites": 6}

    text = without_bound(text)
    result, used = decide(text + "\n(assert (<= sites 5))\n")
    assert result == z3.unsat, f"5 sites: {result} after {used} units"
    result, used = decide(text + "\n(assert (<= sites 6))\n")
    assert result == z3.sat, f"6 sites: {result} after {used} units"


def test_pads_that_cannot_fit_fail_the_solve(tmp_path):
    # Six gate nets, no column that may split and five slots at most (pad_overflow_case.cdl).
    cell = "pad_overflow_case"
    result = domino("build", cell, "--cells", CASES, "--build", tmp_path)
    assert result.returncode != 0
    assert f"{cell}: solve: no solution with sites up to 7" in result.stderr, result.stderr
    assert (tmp_path / cell / "model.smt2").exists()
    assert not (tmp_path / cell / "solution.json").exists()
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()


# Parse and rule loading

def copy_or4(tmp_path, device, line):
    folder = tmp_path / "cells" / OR4
    folder.mkdir(parents=True)
    source = REPO / "cells" / OR4
    (folder / "cell.toml").write_text((source / "cell.toml").read_text())
    lines = (source / f"{OR4}.cdl").read_text().splitlines()
    number = next(n for n, text in enumerate(lines, 1) if text.startswith(device + " "))
    lines[number - 1] = line
    path = folder / f"{OR4}.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path, number


@pytest.mark.parametrize("device, line, reason", [
    ("MNB", "MNB DYN B N_FOOT", "2 too few for drain, gate, source, body and a model"),
    ("MNC", "MNC DYN C N_FOOT VSS sg13_hv_nmos m=1 w=0.50u l=0.13u ng=1", "unknown model 'sg13_hv_nmos'"),
], ids=["garbled", "unknown_model"])
def test_bad_device_line_names_file_and_line(tmp_path, device, line, reason):
    path, number = copy_or4(tmp_path, device, line)
    result = domino("parse", OR4, "--cells", tmp_path / "cells", "--build", tmp_path / "build")
    assert result.returncode != 0
    assert f"{path}:{number}: " in result.stderr, result.stderr
    assert reason in result.stderr, result.stderr


def test_unknown_kit_is_named(tmp_path):
    result = domino("parse", OR4, "--kit", "nokit", "--build", tmp_path)
    assert result.returncode != 0
    assert "nokit" in result.stderr, result.stderr


def test_empty_pdk_root_names_rule_file(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    result = domino("parse", OR4, "--build", tmp_path / "build", env=dict(os.environ, PDK_ROOT=str(empty)))
    assert result.returncode != 0
    rule_file = empty / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    assert str(rule_file) in result.stderr, result.stderr


def test_unset_pdk_root_is_refused(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    result = domino("parse", OR4, "--build", tmp_path, env=env)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr, result.stderr
    assert not (tmp_path / OR4 / "problem.json").exists()


# OR4 floor by hand

def test_or4_floor_is_eight_slots_and_ten_sites(tmp_path):
    # R21 and R29. The NMOS row holds each 0.93 um evaluation device as one finger, the footer as
    # two and the inverter NMOS as one: one diffusion chain of seven fingers, so seven slots. The
    # pads need eight: the second 0.93 um finger of the output PMOS can share a gate column only
    # with MNOUT, which the first takes (tracks::pad_bound counts them by hand). Eight slots and
    # half a slot on each side are nine contacted pitches of Gat.a 130 + 2 Cnt.f 110 + Cnt.a 160
    # nm, rounded up to whole 480 nm sites.
    pitch = 130 + 2 * 110 + 160
    sites = math.ceil(9 * pitch / 480)
    assert (pitch, sites) == (510, 10)

    problem, model = build_model(OR4, tmp_path)
    bounds = {key: problem[key] for key in ("row_bound_slots", "pad_bound_slots", "lower_bound_slots", "lower_bound_sites")}
    assert bounds == {"row_bound_slots": 7, "pad_bound_slots": 8, "lower_bound_slots": 8, "lower_bound_sites": sites}
    assert f"; lower-bound-sites {sites}\n" in model
