"""Solve a placement model from `domino model` with z3 and prove the optimum.

The model names its objectives in a comment line ("; objective sites metal2 wirelength"). Each is
minimised in turn: the bridge finds a solution at value v and shows the model unsatisfiable at
v - 1. Every check runs under a resource count, never a time limit, so a run is repeatable.
The first objective is proved over the whole model. The later ones are proved with the variables
that the model lists on its "; placement-variables" line held at the first optimum's values.
"""

import argparse
import json
import re
import sys

import z3

# Calibrated on domino_or4_fdl_1, whose largest check, its placement at its floor of 10 sites, takes
# 628 million units. The sixteen-input stand-in in tests/cases needs more than this and does not build
# (signoff/pending).
DEFAULT_RLIMIT = 650_000_000


class Undecided(Exception):
    pass


def header(text, key):
    for line in text.splitlines():
        if line.startswith("; " + key + " "):
            return line[len(key) + 3:].split()
    raise Undecided(f"model has no '; {key}' line")


def check(solver, rlimit, label, log):
    before = rlimit_count(solver)
    solver.set("rlimit", rlimit)
    result = solver.check()
    used = rlimit_count(solver) - before
    log.append({"check": label, "result": str(result), "rlimit_used": used})
    if result == z3.unknown:
        raise Undecided(f"{label}: solver returned unknown ({solver.reason_unknown()})")
    return result


def rlimit_count(solver):
    stats = solver.statistics()
    for key in stats.keys():
        if key == "rlimit count":
            return stats.get_key_value(key)
    return 0


def solve(text, rlimit, seed=1, min_sites=None):
    z3.set_param("smt.random_seed", seed)
    z3.set_param("sat.random_seed", seed)
    objectives = header(text, "objective")
    prefixes = header(text, "placement-variables")
    placement = re.compile("(" + "|".join(map(re.escape, prefixes)) + r")\d+") if prefixes else None
    lower = int(header(text, "lower-bound-sites")[0])
    upper = int(header(text, "max-sites")[0])

    solver = z3.Solver()
    solver.add(z3.parse_smt2_string(text))
    names = {str(d): d for d in _declarations(solver)}

    # A study may ask for a wider cell than the optimum.
    if min_sites is not None:
        if "sites" not in names:
            raise Undecided("the model declares no sites")
        solver.add(z3.Int("sites") >= min_sites)
        lower = max(lower, min_sites)

    log = []
    optimum = {}

    for objective in objectives:
        if objective not in names:
            raise Undecided(f"objective {objective} is not declared")
        variable = z3.Int(objective)

        # First objective: climb from the program's lower bound.
        if objective == objectives[0]:
            value, refuted = lower, None
            while True:
                if value > upper:
                    raise Undecided(f"no solution with {objective} up to {upper}")
                solver.push()
                solver.add(variable <= value)
                result = check(solver, rlimit, f"{objective} <= {value}", log)
                if result == z3.sat:
                    model = solver.model()
                    value = model.eval(variable).as_long()
                    solver.pop()
                    break
                solver.pop()
                refuted = value
                value += 1
        else:
            result = check(solver, rlimit, f"{objective} any", log)
            if result != z3.sat:
                raise Undecided(f"{objective}: model became unsatisfiable")
            model = solver.model()
            value = model.eval(variable).as_long()

            # Bisect between a refuted value and a satisfied one; below zero counts as refuted
            # for the search, but only a check below the optimum proves it.
            refuted = None
            while True:
                low = -1 if refuted is None else refuted
                if value - low <= 1:
                    break
                middle = (value + low) // 2
                solver.push()
                solver.add(variable <= middle)
                result = check(solver, rlimit, f"{objective} <= {middle}", log)
                if result == z3.sat:
                    model = solver.model()
                    value = model.eval(variable).as_long()
                else:
                    refuted = middle
                solver.pop()

        # The optimum is proved by an unsat check just below it, which the search above has
        # made already unless the optimum is the first value it tried.
        if refuted != value - 1:
            solver.push()
            solver.add(variable <= value - 1)
            result = check(solver, rlimit, f"proof {objective} <= {value - 1}", log)
            solver.pop()
            if result != z3.unsat:
                raise Undecided(f"{objective}: value {value - 1} was not refuted")
        solver.add(variable == value)

        # Later objectives are proved for the placement found here, not over every placement of
        # this width; the model names the placement's variables.
        if objective == objectives[0] and placement:
            for name, declaration in sorted(names.items()):
                if placement.fullmatch(name):
                    solver.add(declaration() == model.eval(declaration(), model_completion=True))
        optimum[objective] = value

    values = {}
    for name, declaration in sorted(names.items()):
        result = model.eval(declaration(), model_completion=True)
        values[name] = bool(z3.is_true(result)) if z3.is_bool(result) else result.as_long()
    return {"solver": "z3", "version": z3.get_version_string(), "rlimit": rlimit, "seed": seed,
            "min_sites": min_sites, "optimum": optimum, "checks": log, "values": values}


def _declarations(solver):
    seen = {}
    for assertion in solver.assertions():
        _collect(assertion, seen)
    return list(seen.values())


def _collect(expression, seen):
    stack = [expression]
    while stack:
        e = stack.pop()
        if z3.is_const(e) and e.decl().kind() == z3.Z3_OP_UNINTERPRETED:
            seen.setdefault(e.decl().name(), e.decl())
        else:
            stack.extend(e.children())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("model")
    parser.add_argument("solution")
    parser.add_argument("--rlimit", type=int, default=DEFAULT_RLIMIT)
    parser.add_argument("--cell", default="?")
    parser.add_argument("--min-sites", type=int, help="the narrowest cell to consider, in sites")
    args = parser.parse_args(argv)
    try:
        with open(args.model) as handle:
            text = handle.read()
        result = solve(text, args.rlimit, min_sites=args.min_sites)
    except (OSError, ValueError, Undecided, z3.Z3Exception) as error:
        print(f"{args.cell}: solve: {error}", file=sys.stderr)
        return 1
    with open(args.solution, "w") as handle:
        json.dump(result, handle, indent=1, sort_keys=True)
        handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
