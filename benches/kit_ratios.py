"""Ratios of a domino cell to its nearest kit gate, from the log of a kit bench.

Run by signoff after each run of a kit deck (post = "python3 benches/kit_ratios.py"), it reads
$SIGNOFF_DIR/run.log. A log given as the only argument is read instead.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import BenchError, log_path, parse_figures, read_log  # noqa: E402

DELAYS = ("clk_z_rise", "clk_z_fall", "a_z_rise", "kit_rise", "kit_fall")
ENERGIES = ("domino_fire_energy", "domino_clock_energy", "kit_toggle_energy", "kit_idle_energy",
            "clk_pin_energy", "twin_buffer_energy")
DOMINO_LEAKAGE = ("leak_precharge", "leak_evaluate_low", "leak_evaluate_high")
KIT_LEAKAGE = ("leak_kit_low", "leak_kit_high")
LOW_LEVELS = ("level_precharge", "level_evaluate_low", "level_kit_low", "level_clock_only")
HIGH_LEVELS = ("level_evaluate_high", "level_kit_high")
FIGURES = DELAYS + ENERGIES + DOMINO_LEAKAGE + KIT_LEAKAGE + LOW_LEVELS + HIGH_LEVELS

# Each domino leakage state and the kit state with the same inputs
LEAKAGE_PAIRS = {
    "precharge": ("leak_precharge", "leak_kit_low"),
    "evaluate_low": ("leak_evaluate_low", "leak_kit_low"),
    "evaluate_high": ("leak_evaluate_high", "leak_kit_high"),
}

# A leakage state counts only with its output within this share of VDD of the intended rail, and the
# clock-only cycle only with Z below it.
LEVEL_MARGIN = 0.1


def slower_edge(rise, fall):
    return max(rise, fall)


def worst_state(state_ratios):
    return max(state_ratios, key=state_ratios.get)


def check_figures(figures):
    for name in DELAYS + ENERGIES + DOMINO_LEAKAGE + KIT_LEAKAGE:
        if figures[name] <= 0:
            raise BenchError(f"{name} = {figures[name]:g} is not positive")
    for name in LOW_LEVELS:
        if figures[name] > LEVEL_MARGIN:
            raise BenchError(f"{name} = {figures[name]:g}: the output should be low in this state")
    for name in HIGH_LEVELS:
        if figures[name] < 1 - LEVEL_MARGIN:
            raise BenchError(f"{name} = {figures[name]:g}: the output should be high in this state")


def ratios(figures):
    check_figures(figures)
    domino_leakage = sum(figures[name] for name in DOMINO_LEAKAGE) / len(DOMINO_LEAKAGE)
    kit_leakage = sum(figures[name] for name in KIT_LEAKAGE) / len(KIT_LEAKAGE)
    state_ratios = {state: figures[domino] / figures[kit] for state, (domino, kit) in LEAKAGE_PAIRS.items()}

    results = {
        "delay_ratio": figures["clk_z_rise"] / slower_edge(figures["kit_rise"], figures["kit_fall"]),
        "rise_ratio": figures["clk_z_rise"] / figures["kit_rise"],
        "energy_ratio": figures["domino_fire_energy"] / figures["kit_toggle_energy"],
        "leakage_ratio": domino_leakage / kit_leakage,
    }
    for state, ratio in state_ratios.items():
        results[f"leakage_ratio_{state}"] = ratio
    results["leakage_ratio_worst"] = state_ratios[worst_state(state_ratios)]
    return results


def main(argv):
    try:
        path = log_path(argv, "kit_ratios.py")
        results = ratios(parse_figures(read_log(path), FIGURES, path.name))
    except BenchError as error:
        print(f"kit_ratios: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
