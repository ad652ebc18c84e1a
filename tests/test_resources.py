import math
import subprocess
from pathlib import Path

import pytest
import z3

import test_solve as solve_tests
from test_solve import decide, without_bound

REPO = Path(__file__).resolve().parents[1]
BINARY = REPO / "target" / "release" / "domino"
CASES = REPO / "tests" / "cases"
STRAP = "strap_cut_case"
WIDE_OR2 = "wide_or2_case"

# Levels from the bottom, as the model numbers them.
INNER, ROW, LOWER, UPPER = 0, 1, 2, 3

# The NMOS row of the buffer cases as one chain in slots 0 to 2: contact columns 0 to 3 hold DYN,
# N_FOOT, VSS and Z. The PMOS row is left to z3.
NMOS_CHAIN = {"MNA": (0, False), "MNFOOT": (1, False), "MNOUT": (2, True)}


@pytest.fixture(scope="module", autouse=True)
def binary():
    # Build from the current source; a build that fails fails every test here.
    result = subprocess.run(["cargo", "build", "--release"], cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert BINARY.is_file()


def build_model(cell, build):
    return solve_tests.build_model(cell, build, CASES)


def net(problem, name):
    # Signal nets in name order from 1, then ground and power (tracks::Nets).
    rails = (problem["ground"], problem["power"])
    signals = sorted({f[key] for f in problem["fingers"] for key in ("drain", "gate", "source")} - set(rails))
    return (signals + list(rails)).index(name) + 1


def finger(problem, device):
    return next(i for i, f in enumerate(problem["fingers"]) if f["device"] == device and f["index"] == 0)


def place(problem, slots):
    terms = []
    for device, (slot, flipped) in slots.items():
        i = finger(problem, device)
        terms.append(f"(= pos{i} {slot})")
        terms.append(f"flip{i}" if flipped else f"(not flip{i})")
    return f"(assert (and {' '.join(terms)}))"


def covers(problem, name, level, column):
    n = net(problem, name)
    return f"(and u{n}_{level} (<= lo{n}_{level} {column}) (<= {column} hi{n}_{level}))"


def check(text, *asserts):
    return decide(text + "\n" + "\n".join(asserts) + "\n")


@pytest.fixture(scope="module")
def strap_case(tmp_path_factory):
    return build_model(STRAP, tmp_path_factory.mktemp("strap"))


# Stretch over a cut-back strap

@pytest.mark.parametrize("stretch, strap, expected", [
    (False, ("distinct", INNER), z3.sat),
    (True, None, z3.sat),
    (True, ("=", ROW), z3.unsat),
    (True, ("distinct", INNER), z3.unsat),
], ids=["strap_off_inner_track", "stretch_over_strap", "strap_reaches_row_level", "strap_misses_inner_track"])
def test_row_level_stretch_over_a_wide_strap(strap_case, stretch, strap, expected):
    # Contact column 1 holds N_FOOT between the 0.93u fingers MNA and MNFOOT, whose strap may
    # leave the inner track free by holding the row level. With DYN on the row level over that
    # column the strap is cut back and must cross the inner track instead, so a strap held at the
    # row level, or one kept off the inner track, is refused.
    problem, text = strap_case
    foot = net(problem, "N_FOOT")
    asserts = [place(problem, NMOS_CHAIN), f"(assert (= cN1 {foot}))"]
    if stretch:
        asserts.append(f"(assert {covers(problem, 'DYN', ROW, 2)})")
    if strap:
        relation, level = strap
        asserts.append(f"(assert ({relation} o{level}_2 {foot}))")
    result, used = check(text, *asserts)
    assert result == expected, f"{result} after {used} units"


# Jogs

@pytest.mark.parametrize("jog, pad, expected", [
    (("Z", 0, 8), None, z3.sat),
    (("Z", 0, 6), None, z3.unsat),
    (("DYN", 1, 1), UPPER, z3.sat),
    (("DYN", 1, 1), LOWER, z3.unsat),
    (("DYN", 1, 2), UPPER, z3.sat),
    (("DYN", 1, 2), LOWER, z3.unsat),
], ids=["over_empty_column", "over_diffusion", "under_pad", "on_pad", "clear_of_pad", "beside_pad"])
def test_jog(strap_case, jog, pad, expected):
    # A jog over the NMOS diffusion stands only where the row has none: column 8 lies past the
    # row, column 6 is Z's own contact. Between the row level and the lower channel level a DYN
    # jog sits on the gate column of MNA (1) or beside it (2). It is refused where the pad of A
    # holds the same node or the neighbouring one on the lower level, and allowed with the pad
    # on the upper level.
    problem, text = strap_case
    name, gap, column = jog
    asserts = [place(problem, NMOS_CHAIN), f"(assert (= v{gap}_{column} {net(problem, name)}))"]
    if pad is not None:
        asserts.append(f"(assert (= pad{finger(problem, 'MNA')} {pad}))")
    result, used = check(text, *asserts)
    assert result == expected, f"{result} after {used} units"


# Gate pad on the NMOS row level

def test_footer_widths_stay_one_finger(tmp_path):
    # 0.565u reads as 565 nm, within the 935 nm finger limit and on the 5 nm grid, so both
    # footers stay one finger and the two problems differ in that width alone.
    narrow, _ = build_model("row_pad_560_case", tmp_path)
    wide, _ = build_model("row_pad_565_case", tmp_path)
    footers = [[f for f in p["fingers"] if f["device"] == "MNFOOT"] for p in (narrow, wide)]
    assert [[f["w"] for f in fingers] for fingers in footers] == [[560], [565]]

    for f in wide["fingers"]:
        if f["device"] == "MNFOOT":
            f["w"] = 560
    assert wide["fingers"] == narrow["fingers"]


@pytest.mark.parametrize("cell, expected", [("row_pad_560_case", z3.sat), ("row_pad_565_case", z3.unsat)],
                         ids=["560", "565"])
def test_row_level_pad_beside_the_footer(tmp_path, cell, expected):
    # MNOUT's pad on the NMOS row level, with the footer in the slot beside it. The model allows
    # it up to tracks::row_pad_max_finger, 560 nm. The pad on y = 1260 nm has poly from 1110 nm
    # and its contact from 1180 nm, and Gat.d 70 nm and Cnt.e 140 nm end the diffusion at 1040 nm,
    # 560 nm above its bottom edge at 480 nm.
    problem, text = build_model(cell, tmp_path)
    result, used = check(text, place(problem, NMOS_CHAIN), f"(assert (= pad{finger(problem, 'MNOUT')} {ROW}))")
    assert result == expected, f"{result} after {used} units"


# Floor

def sites(slots):
    # Half a slot of margin on each side, at the 510 nm contacted pitch and 480 nm sites.
    return math.ceil(510 * (slots + 1) / 480)


FLOORS = {
    # The NMOS row runs DYN, N_FOOT, VSS and Z, whose ends are its only nets of odd degree, so it
    # is one chain of three fingers. In the PMOS row VDD and Z are odd, three again. CLK and DYN
    # pair by net and the 0.30u keeper's gate Z may join A, so six gates in three pairs need three
    # columns.
    STRAP: (3, 3),
    # N_FOOT and Z are the NMOS row's odd nets, one chain of four fingers. Every finger is 0.93u,
    # past the 875 nm that a moved pad allows beside it, so only CLK and DYN pair and seven gates
    # need five columns.
    WIDE_OR2: (4, 5),
}


@pytest.mark.parametrize("cell", FLOORS)
def test_floor_matches_a_hand_count(tmp_path, cell):
    problem, text = build_model(cell, tmp_path)
    rows, pads = FLOORS[cell]
    floor = max(rows, pads)
    bounds = {key: problem[key] for key in ("row_bound_slots", "pad_bound_slots", "lower_bound_slots", "lower_bound_sites")}
    assert bounds == {"row_bound_slots": rows, "pad_bound_slots": pads, "lower_bound_slots": floor, "lower_bound_sites": sites(floor)}
    assert f"; lower-bound-sites {sites(floor)}\n" in text


def test_wide_or2_is_placed_at_its_floor(tmp_path):
    # Seven sites place the cell, and six are refuted even without the model's own bound.
    problem, text = build_model(WIDE_OR2, tmp_path)
    floor = problem["lower_bound_sites"]
    assert floor == 7

    result, used = check(text, f"(assert (<= sites {floor}))")
    assert result == z3.sat, f"{floor} sites: {result} after {used} units"
    result, used = check(without_bound(text), f"(assert (<= sites {floor - 1}))")
    assert result == z3.unsat, f"{floor - 1} sites: {result} after {used} units"
