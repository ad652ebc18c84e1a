"""The unity noise gain of a domino cell, the lowest over the input states that its ung.sp searched.

Run by signoff after each run of an UNG deck (post = "python3 benches/ung.py"), it reads
$SIGNOFF_DIR/run.log. A log given as the only argument is read instead. The deck names its states on
a line "ung states: STATE ...", and prints ung_STATE, ung_STATE_low, ung_STATE_high and
ung_STATE_slope for each, and ung_supply once.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import BenchError, log_path, parse_figures, read_log  # noqa: E402

STATES_LINE = re.compile(r"^\s*ung states:(.*)$", re.MULTILINE)
STATE_NAME = re.compile(r"\w+")

# Z counts as still rising when CLK falls if it climbs faster than this, in V/ns, over the last 90 ps of
# evaluate, one step below the final bracket. A settled Z drifts by some nV/ns in ngspice, and at this
# rate Z would gain less than 2 mV over another whole evaluate phase.
RISING_SLOPE = 1e-3


def deck_states(text, source):
    lines = STATES_LINE.findall(text)
    if len(lines) != 1:
        raise BenchError(f"{source}: expected one line 'ung states: ...', found {len(lines)}")
    states = lines[0].split()
    if not states:
        raise BenchError(f"{source}: the line 'ung states:' names no state")
    if bad := [state for state in states if not STATE_NAME.fullmatch(state)]:
        raise BenchError(f"{source}: the line 'ung states:' has names that no figure can take: {' '.join(bad)}")
    if len(set(states)) != len(states):
        raise BenchError(f"{source}: the line 'ung states:' names a state twice")
    return states


def state_figures(states):
    return [f"ung_{state}{part}" for state in states for part in ("", "_low", "_high", "_slope")] + ["ung_supply"]


def state_faults(state, figures):
    """What makes one state's search worthless, as sentences; none for a sound search."""
    result = figures[f"ung_{state}"]
    low, high = figures[f"ung_{state}_low"], figures[f"ung_{state}_high"]
    slope = figures[f"ung_{state}_slope"]
    supply = figures["ung_supply"]
    if not low < high or not low <= result <= high:
        return [f"the bracket {low:g} to {high:g} V does not hold the result {result:g} V"]

    # After a fixed count of halvings, an end that never moved lies within half the final width of the bracket.
    faults = []
    width = high - low
    if low < width / 2:
        faults.append(f"every amplitude down to {high:g} V failed, so the crossing is at 0 V or below")
    if supply - high < width / 2:
        faults.append(f"every amplitude up to {low:g} V passed, so the crossing is at VDD ({supply:g} V) or above")
    if slope > RISING_SLOPE:
        faults.append(f"Z is still rising at {slope:.3g} V/ns when CLK falls")
    return faults


def lowest_state(results):
    return min(results, key=results.get)


def noise_gain(text, source):
    """The lowest state and its figure, once every state's search has been checked."""
    states = deck_states(text, source)
    figures = parse_figures(text, state_figures(states), source)
    if figures["ung_supply"] <= 0:
        raise BenchError(f"{source}: ung_supply = {figures['ung_supply']:g} is not a supply")

    faults = [f"state {state}: {fault}" for state in states for fault in state_faults(state, figures)]
    if faults:
        raise BenchError(f"{source}: " + "; ".join(faults))
    results = {state: figures[f"ung_{state}"] for state in states}
    state = lowest_state(results)
    return state, results[state]


def main(argv):
    try:
        path = log_path(argv, "ung.py")
        state, value = noise_gain(read_log(path), f"the ung.sp log {path}")
    except BenchError as error:
        print(f"ung: {error}", file=sys.stderr)
        return 1

    print(f"ung_v = {value:.6g}")
    print(f"# ung_v is the state {state}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
