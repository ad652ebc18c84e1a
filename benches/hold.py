"""Hold and droop figures of a domino cell, from the log of its hold bench.

Run by signoff after each run of a hold deck (post = "python3 benches/hold.py DECK"), it reads
$SIGNOFF_DIR/run.log, or a log given after the deck. The deck names its hold states in its measures,
a z_peak_STATE and a dyn_drop_STATE for each, and prints VDD as supply.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import BenchError, log_path, parse_figures, read_log  # noqa: E402

ALL_LOW = "all_low"
KINDS = ("z_peak", "dyn_drop")
STATE_MEASURE = re.compile(r"(?im)^[ \t]*\.meas\w*[ \t]+tran[ \t]+(z_peak|dyn_drop)_(\w+)\s")


def hold_states(deck_text, deck):
    """The states in the order of the deck, each with both of its measures."""
    named = {kind: [] for kind in KINDS}
    for kind, state in STATE_MEASURE.findall(deck_text):
        named[kind.lower()].append(state.lower())

    states = list(dict.fromkeys(named["z_peak"] + named["dyn_drop"]))
    for state in states:
        for kind in KINDS:
            if state not in named[kind]:
                raise BenchError(f"{deck}: state {state} has no {kind}_{state} measure")
    if ALL_LOW not in states:
        raise BenchError(f"{deck}: no state {ALL_LOW}, the one that z_peak_pct is taken from")
    return states


def raw_names(states):
    return ["supply"] + [f"{kind}_{state}" for state in states for kind in KINDS]


def hold_figures(raw, states):
    vdd = raw["supply"]
    if vdd <= 0:
        raise BenchError(f"supply = {vdd:g} is not positive")

    def share(volts):
        return 100 * volts / vdd

    return {
        "z_peak_pct": share(raw[f"z_peak_{ALL_LOW}"]),
        "z_peak_worst_pct": share(max(raw[f"z_peak_{state}"] for state in states)),
        "dyn_droop_pct": share(max(raw[f"dyn_drop_{state}"] for state in states)),
    }


def main(argv):
    try:
        if len(argv) < 2:
            raise BenchError("usage: hold.py DECK [LOG]")
        deck = Path(argv[1])
        states = hold_states(read_log(deck), deck)
        path = log_path([argv[0], *argv[2:]], "hold.py DECK")
        raw = parse_figures(read_log(path), raw_names(states), f"{path.name} of {deck}")
        results = hold_figures(raw, states)
    except BenchError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
