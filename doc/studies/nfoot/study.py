#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import json
import math
import os
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]

sys.path.insert(0, str(ROOT / "benches"))
from figures import BenchError, parse_figures  # noqa: E402

sys.path.insert(0, str(ROOT / "doc" / "studies"))
from variant_cells import (  # noqa: E402
    EXTRACTED, SPICEINIT, StudyError, check_netlists, check_variant_name, evaluation_devices, extract, fill,
    generate, keeper_ratio, lef_size, ngspice_version, read_corners, read_text, require_kit, run_deck,
    run_logged, site_width_um, sites, subcircuit,
)

LIBRARY_CELL = "domino_or4_fdl_1"
STUDY = Path("doc/studies/nfoot")
BUILD = Path("build/study-nfoot")
CELLS = BUILD / "cells"
RESULTS = Path("doc/studies/nfoot.md")
PLOT = STUDY / "nfoot.svg"
UNG_DECK = Path(f"benches/{LIBRARY_CELL}/ung.sp")
UNG_POST = Path("benches/ung.py")
MAX_JOBS = 3
SIMULATIONS = 2

# Evaluation widths in nm by finger count. The two series overlap at 800 and 900 nm.
WIDTHS = {1: (400, 500, 600, 700, 800, 900), 2: (800, 900, 1000)}

# Stimulus, in seconds. Every edge takes 50 ps from 0 to 100 %.
EDGE = 50e-12
SETUP_RISE = 1e-9
CLK_RISE = 2e-9
EDGE_STOP = 4e-9
STEP = 1e-12
LOAD_FF = 10

# The precharge instance evaluates until 1 ns and then precharges for 100 us, as long as the hold
# bench holds CLK. Its level counts as settled when the last 10 us moved it by at most 1 mV.
REST_FALL = 1e-9
PRECHARGE = 100e-6
SETTLE = 10e-6
REST_STEP = 10e-9
SETTLED_V = 1e-3

# Z must reach 90 % of VDD in an evaluate that fires, and stay under 10 % in the precharge.
Z_HIGH = 0.9
Z_LOW = 0.1

SERIES_NAMES = {1: "one finger", 2: "two fingers"}
PEAK_CASES = ("one", "all")
NFOOT_FIGURES = (
    "clk_z_rise", "nfoot_peak_one", "nfoot_peak_one_at", "nfoot_peak_all", "nfoot_peak_all_at", "nfoot_edge",
    "z_one", "z_all", "nfoot_precharge", "nfoot_precharge_before", "z_rest",
)


@dataclass(frozen=True)
class Variant:
    width_nm: int
    fingers: int

    @property
    def name(self):
        folded = f"_f{self.fingers}" if self.fingers > 1 else ""
        return f"nfoot_w{self.width_nm // 10:03d}{folded}"

    @property
    def series(self):
        return SERIES_NAMES[self.fingers]

    @property
    def width(self):
        return f"{self.width_nm / 1000:.2f}u"


# Variants and series

def sweep(widths=WIDTHS):
    variants = []
    for fingers, series in sorted(widths.items()):
        for width_nm in series:
            if fingers not in SERIES_NAMES:
                raise StudyError(f"the sweep has no series of {fingers} fingers")
            if width_nm % (5 * fingers):
                raise StudyError(f"{width_nm} nm does not split into {fingers} fingers on the 5 nm grid")
            variants.append(Variant(width_nm, fingers))
    names = [variant.name for variant in variants]
    if len(set(names)) != len(names):
        raise StudyError("two variants of the sweep share a name")
    return variants


def series_of(variants):
    """The variants of each finger count in order of width, so that no series runs across the fold."""
    groups = {}
    for variant in sorted(variants, key=lambda variant: (variant.fingers, variant.width_nm)):
        groups.setdefault(variant.fingers, []).append(variant)
    return groups


def check_folding(variant, problem, finger_limit_nm):
    """Holds the generator's reading of the evaluation devices to the variant's width and fingers."""
    if variant.fingers == 1 and variant.width_nm > finger_limit_nm:
        raise StudyError(f"{variant.name}: {variant.width_nm} nm is past the row's finger limit of "
                         f"{finger_limit_nm} nm, so it cannot stay in one finger")
    evaluation = evaluation_devices(problem["directions"], problem["devices"])
    if not evaluation:
        raise StudyError(f"{variant.name}: the generator's problem has no evaluation device")
    for device in evaluation:
        if device["w_nm"] != variant.width_nm:
            raise StudyError(f"{variant.name}: the generator read {device['name']} as {device['w_nm']} nm, "
                             f"not {variant.width_nm} nm")
        count = sum(1 for finger in problem["fingers"] if finger["device"] == device["name"])
        if count != variant.fingers:
            raise StudyError(f"{variant.name}: the generator drew {device['name']} in {count} fingers, "
                             f"not {variant.fingers}")


def fold_point(problems):
    limits = {problem["geometry"]["n_max_finger"] for problem in problems}
    if len(limits) != 1:
        raise StudyError(f"the variants' problems disagree on the NMOS finger limit: {sorted(limits)}")
    return limits.pop()


# Variant schematics

def variant_cdl(text, cell, keepers, variant):
    """The library cell's CDL with the evaluation devices at the variant's width and fingers."""
    _, directions, devices = subcircuit(text, cell)
    evaluation = {device["name"] for device in evaluation_devices(directions, devices)}
    if not evaluation:
        raise StudyError(f"{cell}: no evaluation device found on DYN")

    body, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            inside = True
            line = " ".join([".SUBCKT", variant.name] + words[2:])
        elif inside and words and words[0] in evaluation:
            line = " ".join(evaluation_line(words, variant))
        if inside:
            body.append(line)
    text = "\n".join(body) + "\n"

    ratio = keeper_ratio(text, variant.name, keepers)
    keeper = sum(device["w"] for device in devices if device["name"] in keepers)
    header = [
        f"* {variant.name}: {cell} with evaluation devices of {variant.width} in {variant.series}",
        "*",
        f"* KR = Wkeeper / Weval = {keeper * 1e6:.2f}u / {variant.width} = {ratio:.2f}",
        "*",
        f"* Written by {STUDY}/study.py for the N-FOOT study from the CDL of {cell}, whose other",
        "* devices it keeps. Each run of the study writes it again.",
        "*",
    ]
    return "\n".join(header) + "\n" + text


def evaluation_line(words, variant):
    """A device line with the variant's width and, in CDL's way, the total width over ng fingers."""
    line = [f"w={variant.width}" if word.startswith("w=") else
            f"ng={variant.fingers}" if word.startswith("ng=") else word for word in words]
    if not any(word.startswith("ng=") for word in words):
        line.append(f"ng={variant.fingers}")
    return line


def write_variants(root, variants):
    cell_folder = root / "cells" / LIBRARY_CELL
    text = read_text(cell_folder / f"{LIBRARY_CELL}.cdl", "CDL")
    description = tomllib.loads(read_text(cell_folder / "cell.toml", "cell description"))
    keepers = description.get("keeper", [])
    if (root / CELLS).exists():
        shutil.rmtree(root / CELLS)
    for variant in variants:
        check_variant_name(root, variant.name)
        folder = root / CELLS / variant.name
        folder.mkdir(parents=True)
        (folder / f"{variant.name}.cdl").write_text(variant_cdl(text, LIBRARY_CELL, keepers, variant))
        shutil.copyfile(cell_folder / "cell.toml", folder / "cell.toml")


def parse_variants(root, variants, domino):
    """Runs the generator's parse alone, which folds the devices, and checks each variant's folding."""
    problems = {}
    for variant in variants:
        log = root / BUILD / "logs" / f"{variant.name}.parse.log"
        command = [domino, "parse", variant.name, "--cells", str(CELLS), "--build", str(BUILD)]
        if run_logged(command, root, log) != 0:
            raise StudyError(f"{variant.name}: the generator's parse failed; see {log.relative_to(root)}")
    for variant in variants:
        problems[variant.name] = read_problem(root, variant)
    return problems


def build_variants(root, variants, domino, jobs):
    """Builds every variant and returns the generator's message for each that failed."""
    # The folded variants have the most fingers and go first, so that they do not start last.
    order = sorted(variants, key=lambda variant: -variant.fingers)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        messages = pool.map(lambda variant: generate(root, variant.name, domino, CELLS, BUILD), order)
        outcomes = dict(zip([variant.name for variant in order], messages))
    return {variant.name: outcomes[variant.name] for variant in variants if outcomes[variant.name]}


def read_problem(root, variant):
    path = root / BUILD / variant.name / "problem.json"
    try:
        return json.loads(read_text(path, "generator problem"))
    except json.JSONDecodeError as error:
        raise StudyError(f"{path.relative_to(root)} does not parse: {error}") from None


# Simulation

def seconds(value):
    return f"{value * 1e9:.6g}n"


def peak_window():
    """The peak is sought over the first evaluate, from the start of the CLK edge."""
    return CLK_RISE, EDGE_STOP


def nfoot_deck(template, cell, corner, netlist):
    start, stop = peak_window()
    return fill(template, {
        "CELL": cell, "CORNER": corner.name, "MODELS": corner.models, "NETLIST": netlist,
        "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}", "HALF": f"{corner.vdd / 2:g}", "LOAD": f"{LOAD_FF}f",
        "SETUP_RISE": seconds(SETUP_RISE), "SETUP_HIGH": seconds(SETUP_RISE + EDGE),
        "CLK_RISE": seconds(CLK_RISE), "CLK_HIGH": seconds(CLK_RISE + EDGE),
        "STEP": seconds(STEP), "EDGE_STOP": seconds(EDGE_STOP),
        "WINDOW_FROM": seconds(start), "WINDOW_TO": seconds(stop),
        "REST_FALL": seconds(REST_FALL), "REST_LOW": seconds(REST_FALL + EDGE), "REST_STEP": seconds(REST_STEP),
        "REST_STOP": seconds(REST_FALL + PRECHARGE), "REST_SETTLE": seconds(REST_FALL + PRECHARGE - SETTLE),
    })


def ung_deck(template, cell, corner, netlist):
    """The bench deck behind the header that signoff writes, with the variant in its instance lines."""
    lines = template.splitlines()[1:]
    renamed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper().startswith("X") and words[-1] == LIBRARY_CELL:
            lines[index] = " ".join(words[:-1] + [cell])
            renamed += 1
    if not renamed:
        raise StudyError(f"{UNG_DECK} has no instance of {LIBRARY_CELL}")
    header = [f"UNG of {cell} at {corner.name}", f".lib cornerMOSlv.lib {corner.models}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", f".include {netlist}"]
    return "\n".join(header + lines) + "\n"


def figures_of(text, names, deck):
    try:
        return parse_figures(text, names, deck)
    except BenchError as error:
        raise StudyError(str(error)) from None


def check_nfoot(figures, vdd, deck):
    """Refuses a run whose figures do not mean what the table says."""
    start, stop = peak_window()
    for case in PEAK_CASES:
        at = figures[f"nfoot_peak_{case}_at"]
        if at <= start + STEP:
            raise StudyError(f"{deck}: N_FOOT ({case}) is highest at the start of the CLK edge, so the peak "
                             "is not the evaluate's")
        if at >= stop - STEP:
            raise StudyError(f"{deck}: N_FOOT ({case}) is still rising at the end of the window")
        if figures[f"z_{case}"] < Z_HIGH * vdd:
            raise StudyError(f"{deck}: Z ({case}) reached only {figures[f'z_{case}']:.3g} V in evaluate")
    if figures["z_rest"] > Z_LOW * vdd:
        raise StudyError(f"{deck}: Z rose to {figures['z_rest']:.3g} V in the long precharge")
    drift = abs(figures["nfoot_precharge"] - figures["nfoot_precharge_before"])
    if drift > SETTLED_V:
        raise StudyError(f"{deck}: N_FOOT moved {drift * 1e3:.3g} mV in the last {SETTLE * 1e6:g} us of the "
                         "precharge")
    offset = abs(figures["nfoot_edge"] - figures["nfoot_precharge"])
    if offset > SETTLED_V:
        raise StudyError(f"{deck}: N_FOOT starts the evaluate {offset * 1e3:.3g} mV away from its level at the "
                         "end of the long precharge")


def simulate_nfoot(root, pdk_root, kit, template, cell, corner):
    folder = root / BUILD / "runs" / f"{cell}_{corner.name}" / "nfoot"
    netlist = os.path.relpath(root / EXTRACTED / f"{cell}.spice", folder)
    name = f"nfoot.sp for {cell} at {corner.name}"
    log = run_deck(folder, nfoot_deck(template, cell, corner, netlist), pdk_root, kit, name)
    figures = figures_of(log, NFOOT_FIGURES, name)
    check_nfoot(figures, corner.vdd, name)
    return figures


def simulate_ung(root, pdk_root, kit, template, cell, corner):
    folder = root / BUILD / "runs" / f"{cell}_{corner.name}" / "ung"
    netlist = os.path.relpath(root / EXTRACTED / f"{cell}.spice", folder)
    name = f"ung.sp for {cell} at {corner.name}"
    run_deck(folder, ung_deck(template, cell, corner, netlist), pdk_root, kit, name)
    post = subprocess.run([sys.executable, str(root / UNG_POST), str(folder / "deck.log")],
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        complaint = (post.stderr.strip().splitlines() or ["no message"])[-1]
        raise StudyError(f"{name}: {UNG_POST} failed: {complaint}")
    return figures_of(post.stdout, ("ung_v",), f"{UNG_POST} on {name}")


def measure(root, pdk_root, kit, corners, names, simulations):
    if not (pdk_root / SPICEINIT).is_file():
        raise StudyError(f"the kit has no {SPICEINIT} under PDK_ROOT")
    nfoot_template = read_text(root / STUDY / "nfoot.sp", "deck template")
    ung_template = read_text(root / UNG_DECK, "UNG bench deck")
    if not (root / UNG_POST).is_file():
        raise StudyError(f"{UNG_POST} is missing")

    jobs = [(simulate_nfoot, nfoot_template, name, corner) for corner in corners for name in names]
    jobs += [(simulate_ung, ung_template, name, corner) for corner in corners for name in names]
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=simulations) as pool:
        futures = {pool.submit(work, root, pdk_root, kit, template, name, corner): (name, corner.name)
                   for work, template, name, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                results.setdefault(futures[future], {}).update(future.result())
            except StudyError as error:
                errors.append(str(error))
    if errors:
        raise StudyError("\n".join(sorted(errors)))
    return results


# Report

def layout_facts(root, variants):
    site_um = site_width_um(root)
    keepers = tomllib.loads(read_text(root / "cells" / LIBRARY_CELL / "cell.toml", "cell description"))["keeper"]
    facts = {}
    for variant in variants:
        width, _ = lef_size(read_text(root / BUILD / "lef" / f"{variant.name}.lef", "LEF"), variant.name)
        cdl = read_text(root / CELLS / variant.name / f"{variant.name}.cdl", "CDL")
        facts[variant.name] = {"sites": sites(width, site_um), "kr": keeper_ratio(cdl, variant.name, keepers)}
    return facts


def fixed_devices(text, cell):
    _, directions, devices = subcircuit(text, cell)
    evaluation = {device["name"] for device in evaluation_devices(directions, devices)}
    return [device for device in devices if device["name"] not in evaluation]


def table_rows(corner, variants, results, facts, failed):
    """One row a variant in series order; a variant that did not generate keeps its row."""
    rows = []
    for fingers, members in series_of(variants).items():
        for variant in members:
            cells = [members[0].series, f"{variant.width_nm / 1000:.2f}", variant.name]
            if variant.name in failed:
                rows.append(cells + ["did not generate"] + [""] * 6)
                continue
            figures, fact = results[variant.name, corner.name], facts[variant.name]
            rows.append(cells + [
                f"{figures['nfoot_peak_one']:.3f}", f"{figures['nfoot_peak_all']:.3f}",
                f"{figures['nfoot_precharge'] * 1e3:.1f}", f"{figures['clk_z_rise'] * 1e12:.1f}",
                f"{figures['ung_v']:.3f}", str(fact["sites"]), f"{fact['kr']:.2f}",
            ])
    return rows


TABLE_HEADING = ("| series | width (um) | variant | N_FOOT peak, one input (V) | N_FOOT peak, four inputs (V) "
                 "| N_FOOT after precharge (mV) | CLK to Z rise (ps) | UNG (V) | width (sites) | KR |")


def equal_width_rows(corners, variants, results, failed):
    """Folded minus one finger at each width that both series hold."""
    by_width = {}
    for variant in variants:
        if variant.name not in failed:
            by_width.setdefault(variant.width_nm, {})[variant.fingers] = variant
    rows = []
    for width_nm, members in sorted(by_width.items()):
        if len(members) < 2:
            continue
        single, folded = members[1], members[max(members)]
        for corner in corners:
            one, two = results[single.name, corner.name], results[folded.name, corner.name]
            rows.append([f"{width_nm / 1000:.2f}", corner.name,
                         f"{two['nfoot_peak_one'] - one['nfoot_peak_one']:+.3f}",
                         f"{two['nfoot_peak_all'] - one['nfoot_peak_all']:+.3f}",
                         f"{(two['nfoot_precharge'] - one['nfoot_precharge']) * 1e3:+.1f}",
                         f"{(two['clk_z_rise'] - one['clk_z_rise']) * 1e12:+.1f}",
                         f"{two['ung_v'] - one['ung_v']:+.3f}"])
    return rows


def peak_delays(results, start):
    """The range of the peaks' times after the CLK edge starts, over every run and case, in ps."""
    delays = [(figures[f"nfoot_peak_{case}_at"] - start) * 1e12 for figures in results.values() for case in PEAK_CASES]
    low, high = min(delays), max(delays)
    return f"{low:.1f}" if round(low, 1) == round(high, 1) else f"{low:.1f} to {high:.1f}"


def markdown_table(heading, rows):
    columns = heading.count("|") - 1
    return [heading, "|---" * columns + "|"] + ["| " + " | ".join(row) + " |" for row in rows]


def paragraph(text):
    return textwrap.wrap(text, 110)


def report(corners, variants, results, facts, failed, fixed, limit_nm, run):
    start, stop = peak_window()
    fold = [variant for variant in variants if variant.fingers > 1]
    overlap = sorted({v.width_nm for v in fold} & {v.width_nm for v in variants if v.fingers == 1})
    lines = [f"Generated by `make study-nfoot` ({STUDY}/study.py with {STUDY}/nfoot.sp and {UNG_DECK}). "
             "Do not edit by hand.", "", "# N-FOOT study of domino_or4_fdl_1", ""]
    lines += paragraph(
        f"We sweep the width of the four evaluation devices of {LIBRARY_CELL} and keep every other device "
        "at the cell's own size. Each variant is drawn by our generator, extracted by `signoff extract` and "
        "simulated at both locked corners. The row holds NMOS fingers of up to "
        f"{limit_nm / 1000:.3f} um, so a wider evaluation device folds into two fingers, which doubles the DYN "
        "and N_FOOT columns. Widths in one finger and widths folded into two are therefore separate series. "
        f"They overlap at {' and '.join(f'{w / 1000:.2f}' for w in overlap)} um, where the change of topology "
        "shows at equal width, and nothing is fitted across the fold.")
    lines += ["", "| device | gate | width (um) | fingers |", "|---|---|---|---|"]
    lines += [f"| {d['name']} | {d['gate']} | {d['w'] * 1e6:.2f} | {d['ng']} |" for d in fixed]

    lines += ["", "## Measurement", ""]
    lines += paragraph(
        f"Every run uses the extracted netlist, a {LOAD_FF} fF load on Z, ideal sources with edges of "
        f"{EDGE * 1e12:.0f} ps from 0 to 100 % and one ngspice thread. CLK to Z is the evaluate edge at half VDD "
        f"with A high {(CLK_RISE - SETUP_RISE) * 1e9:g} ns before CLK rises, as in the OR4 sizing study. For the "
        "N_FOOT peak the inputs stay low through the precharge and rise on the CLK edge, either A alone or all "
        "four, and the peak is the highest N_FOOT from the start of that edge to "
        f"{(stop - start) * 1e9:g} ns into evaluate. This is the bump at the start of evaluation of "
        "\"Domino logic designs for high-performance and leakage-tolerant applications\" (section 3.3 and "
        "Fig. 13). Our footer is switched by CLK itself, and in this run every peak came "
        f"{peak_delays(results, start)} ps after the start of the CLK edge. The reference's figure is from a "
        "65 nm process and serves as context, not as a mark that the study must meet. The run fails if the "
        "peak sits at either end of its window or if Z does not fire. The precharge level is N_FOOT after "
        f"{PRECHARGE * 1e6:g} us of precharge with every input low, which must have moved by at most "
        f"{SETTLED_V * 1e3:g} mV in its last {SETTLE * 1e6:g} us and must match the level from which the peak "
        f"runs start. UNG is the figure of the bench {UNG_DECK} with its post script {UNG_POST}, run on each "
        "variant behind the header that signoff writes. KR is the keeper width over one evaluation device's "
        "width.")

    for corner in corners:
        lines += ["", f"## {corner.name} ({corner.models}, {corner.vdd:g} V, {corner.temp:g} C)", ""]
        lines += markdown_table(TABLE_HEADING, table_rows(corner, variants, results, facts, failed))

    equal = equal_width_rows(corners, variants, results, failed)
    if equal:
        lines += ["", "## Folded against one finger at equal width", ""]
        lines += paragraph("Each figure of the folded variant less that of the variant in one finger.")
        lines += [""] + markdown_table(
            "| width (um) | corner | N_FOOT peak, one input (V) | N_FOOT peak, four inputs (V) "
            "| N_FOOT after precharge (mV) | CLK to Z rise (ps) | UNG (V) |", equal)

    image = os.path.relpath(PLOT, RESULTS.parent)
    lines += ["", "## Plot", "", f"![N_FOOT peak and CLK to Z against evaluation width]({image})", ""]
    lines += paragraph(
        "Solid lines join the variants in one finger and dashed lines the folded ones. No line crosses the fold.")

    if failed:
        lines += ["", "## Variants that did not generate", "", "| variant | generator's message |", "|---|---|"]
        lines += [f"| {name} | {message.replace('|', '/')} |" for name, message in sorted(failed.items())]

    lines += ["", "## Run", ""]
    lines += paragraph(
        f"`{run['command']}` on commit {run['commit']}, started {run['started']} and finished after "
        f"{run['wall']}, with {run['ngspice']}, at most {run['jobs']} builds and {run['simulations']} ngspice "
        f"processes at a time. The build and extraction logs are in {BUILD}/logs and each deck with its log in "
        f"{BUILD}/runs.")
    return "\n".join(lines) + "\n"


# Plot

PLOT_WIDTH, PANEL_HEIGHT = 720, 240
MARGIN_LEFT, MARGIN_RIGHT, MARGIN_TOP, PANEL_GAP = 70, 210, 20, 50
CORNER_COLOURS = ("#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad")


def plot(corners, variants, results, failed):
    panels = [("N_FOOT peak, four inputs (V)", lambda f: f["nfoot_peak_all"]),
              ("CLK to Z rise (ps)", lambda f: f["clk_z_rise"] * 1e12)]
    built = [variant for variant in variants if variant.name not in failed]
    widths = [variant.width_nm / 1000 for variant in variants]
    x_low, x_high = min(widths) - 0.05, max(widths) + 0.05
    plot_width = PLOT_WIDTH - MARGIN_LEFT - MARGIN_RIGHT
    height = MARGIN_TOP + len(panels) * (PANEL_HEIGHT + PANEL_GAP)
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{PLOT_WIDTH}" height="{height}" '
             f'viewBox="0 0 {PLOT_WIDTH} {height}" font-family="sans-serif" font-size="11">',
             f'<rect width="{PLOT_WIDTH}" height="{height}" fill="white"/>']

    def x_of(value):
        return MARGIN_LEFT + (value - x_low) / (x_high - x_low) * plot_width

    for index, (label, value_of) in enumerate(panels):
        top = MARGIN_TOP + index * (PANEL_HEIGHT + PANEL_GAP)
        values = [value_of(results[v.name, c.name]) for v in built for c in corners]
        low, high = axis_range(values)

        def y_of(value):
            return top + PANEL_HEIGHT - (value - low) / (high - low) * PANEL_HEIGHT

        parts.append(f'<rect x="{MARGIN_LEFT}" y="{top}" width="{plot_width}" height="{PANEL_HEIGHT}" '
                     'fill="none" stroke="black"/>')
        for tick in ticks(low, high):
            y = y_of(tick)
            parts.append(f'<line x1="{MARGIN_LEFT - 4}" y1="{y:.1f}" x2="{MARGIN_LEFT}" y2="{y:.1f}" stroke="black"/>')
            parts.append(f'<text x="{MARGIN_LEFT - 7}" y="{y + 4:.1f}" text-anchor="end">{tick:g}</text>')
        for width_nm in sorted({variant.width_nm for variant in variants}):
            x = x_of(width_nm / 1000)
            bottom = top + PANEL_HEIGHT
            parts.append(f'<line x1="{x:.1f}" y1="{bottom}" x2="{x:.1f}" y2="{bottom + 4}" stroke="black"/>')
            parts.append(f'<text x="{x:.1f}" y="{bottom + 16}" text-anchor="middle">{width_nm / 1000:.1f}</text>')
        parts.append(f'<text x="{MARGIN_LEFT - 50}" y="{top + PANEL_HEIGHT / 2}" text-anchor="middle" '
                     f'transform="rotate(-90 {MARGIN_LEFT - 50} {top + PANEL_HEIGHT / 2})">{label}</text>')
        parts.append(f'<text x="{MARGIN_LEFT + plot_width / 2}" y="{top + PANEL_HEIGHT + 32}" '
                     'text-anchor="middle">evaluation width (um)</text>')

        for corner, colour in zip(corners, CORNER_COLOURS):
            for fingers, members in series_of(built).items():
                points = [(x_of(v.width_nm / 1000), y_of(value_of(results[v.name, corner.name]))) for v in members]
                dash = "" if fingers == 1 else ' stroke-dasharray="6 4"'
                path = " ".join(f"{x:.1f},{y:.1f}" for x, y in points)
                parts.append(f'<polyline class="series-{fingers}" points="{path}" fill="none" '
                             f'stroke="{colour}" stroke-width="1.5"{dash}/>')
                marker = "circle" if fingers == 1 else "rect"
                for x, y in points:
                    if marker == "circle":
                        parts.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="3" fill="{colour}"/>')
                    else:
                        parts.append(f'<rect x="{x - 3:.1f}" y="{y - 3:.1f}" width="6" height="6" fill="white" '
                                     f'stroke="{colour}"/>')

    legend_x = PLOT_WIDTH - MARGIN_RIGHT + 15
    entries = [(corner.name, colour, fingers) for corner, colour in zip(corners, CORNER_COLOURS)
               for fingers in sorted(series_of(built))]
    for index, (name, colour, fingers) in enumerate(entries):
        y = MARGIN_TOP + 10 + index * 18
        dash = "" if fingers == 1 else ' stroke-dasharray="6 4"'
        label = SERIES_NAMES[fingers]
        parts.append(f'<line x1="{legend_x}" y1="{y}" x2="{legend_x + 24}" y2="{y}" stroke="{colour}" '
                     f'stroke-width="1.5"{dash}/>')
        parts.append(f'<text x="{legend_x + 30}" y="{y + 4}">{name}, {label}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def axis_range(values):
    low, high = min(values), max(values)
    pad = (high - low) * 0.1 or abs(high) * 0.1 or 1
    return low - pad, high + pad


def ticks(low, high, count=5):
    step = nice_step((high - low) / count)
    first = -(-low // step) * step
    values = []
    value = first
    while value <= high + step * 1e-9:
        values.append(round(value, 12))
        value += step
    return values


def nice_step(raw):
    power = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 5):
        if raw <= factor * power:
            return factor * power
    return 10 * power


# Run

def commit(root):
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("cannot run git") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise StudyError("git describe named no commit")
    return result.stdout.strip()


def wall_time(elapsed):
    minutes, rest = divmod(round(elapsed), 60)
    return f"{minutes} min {rest} s" if minutes else f"{rest} s"


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(
        description="Generate, extract and measure domino_or4_fdl_1 at each evaluation width of the N-FOOT study.")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help="builds at a time (default 3)")
    parser.add_argument("--simulations", type=int, default=SIMULATIONS, choices=range(1, MAX_JOBS + 1),
                        help="ngspice processes at a time (default 2)")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the netlists already in build/extracted, without generating or extracting")
    parser.add_argument("--domino", default="target/release/domino")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    start = time.monotonic()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    try:
        pdk_root = require_kit()
        variants = sweep()
        failed = {}
        if not args.measure_only:
            write_variants(root, variants)
            parse_variants(root, variants, args.domino)
            failed = build_variants(root, variants, args.domino, args.jobs)
            for name, message in failed.items():
                print(f"study.py: {name} did not generate: {message}", file=sys.stderr)
            built = [v.name for v in variants if v.name not in failed]
            if not built:
                raise StudyError("no variant generated")
            extract(root, BUILD, STUDY / "study.toml", built, args.signoff)

        problems = {variant.name: read_problem(root, variant) for variant in variants}
        limit_nm = fold_point(problems.values())
        for variant in variants:
            check_folding(variant, problems[variant.name], limit_nm)
        built_variants = [variant for variant in variants if variant.name not in failed]
        built = [variant.name for variant in built_variants]
        check_netlists(root, built)

        kit, corners = read_corners(root)
        version = ngspice_version()
        results = measure(root, pdk_root, kit, corners, built, args.simulations)
        facts = layout_facts(root, built_variants)
        fixed = fixed_devices(read_text(root / "cells" / LIBRARY_CELL / f"{LIBRARY_CELL}.cdl", "CDL"), LIBRARY_CELL)
        command = " ".join([str(STUDY / "study.py")] + (sys.argv[1:] if argv is None else argv))
        run = {"command": command,
               "commit": commit(root), "started": started, "wall": wall_time(time.monotonic() - start),
               "ngspice": version, "jobs": args.jobs, "simulations": args.simulations}
        (root / PLOT).write_text(plot(corners, variants, results, failed))
        (root / RESULTS).write_text(report(corners, variants, results, facts, failed, fixed, limit_nm, run))
    except StudyError as error:
        print(f"study.py: error: {error}", file=sys.stderr)
        return 1

    print(f"study.py: wrote {RESULTS} and {PLOT} in {wall_time(time.monotonic() - start)}")
    if failed:
        print(f"study.py: error: {len(failed)} variant(s) did not generate", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
