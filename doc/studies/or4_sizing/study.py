#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]

# The kit bench's choice of the slower kit edge, so that delay_ratio has one definition.
sys.path.insert(0, str(ROOT / "benches"))
from kit_ratios import slower_edge  # noqa: E402

sys.path.insert(0, str(ROOT / "doc" / "studies"))
from variant_cells import (  # noqa: E402
    EXTRACTED, SPICEINIT, Corner, StudyError, check_netlists, check_variant_name, extract, fill, generate,
    keeper_ratio, lef_size, ngspice_version, read_corners, read_text, require_kit, run_deck, site_width_um, sites,
    spice_number,
)

STUDY = Path("doc/studies/or4_sizing")
CELLS = STUDY / "cells"
BUILD = Path("build/study")
KIT_GATE = "sg13g2_or4_1"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
LOAD_FF = 10
UNG_STEPS = 14
MAX_JOBS = 3

VARIANT_FIGURES = ("clk_z_rise", "clk_z_fall", "a_z_rise", "ung_v", "ung_low", "ung_high", "z_slope")
KIT_FIGURES = ("a_x_rise", "a_x_fall")


@dataclass(frozen=True)
class Run:
    cell: str
    corner: Corner
    template: str
    figures: tuple


# Simulation results

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def parse_figures(text, names, deck):
    found = {}
    for line in text.splitlines():
        if "failed!" in line:
            raise StudyError(f"{deck}: a measure failed: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{deck}: {name} does not parse: {line.strip()}") from None
        if not math.isfinite(value):
            raise StudyError(f"{deck}: {name} is {match.group(2)}")
        if name in found and not math.isclose(found[name], value, rel_tol=1e-5):
            raise StudyError(f"{deck}: {name} printed as {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{deck}: no value for {', '.join(missing)}")
    return found


def check_noise_search(figures, vdd, deck):
    if figures["ung_low"] <= 0 or figures["ung_high"] >= vdd:
        raise StudyError(f"{deck}: the noise gain sits at the edge of the bracket 0 to {vdd} V")
    if figures["z_slope"] > 0:
        raise StudyError(f"{deck}: Z is still rising when CLK falls ({figures['z_slope']:.3g} V/ns)")


# Configuration

def find_variants(root):
    folder = root / CELLS
    if not folder.is_dir():
        raise StudyError(f"{CELLS} does not exist")
    names = sorted(path.name for path in folder.iterdir() if path.is_dir())
    if not names:
        raise StudyError(f"no variant under {CELLS}")
    for name in names:
        for needed in (f"{name}.cdl", "cell.toml"):
            if not (folder / name / needed).is_file():
                raise StudyError(f"variant {name} has no {needed}")
        check_variant_name(root, name)
    return names


# Steps

def simulate(root, pdk_root, kit, run):
    folder = root / BUILD / "runs" / f"{run.cell}_{run.corner.name}"
    netlist = os.path.relpath(root / EXTRACTED / f"{run.cell}.spice", folder)
    template = read_text(root / STUDY / run.template, "deck template")
    deck = fill(template, {
        "CELL": run.cell, "CORNER": run.corner.name, "MODELS": run.corner.models, "NETLIST": netlist,
        "TEMP": f"{run.corner.temp:g}", "VDD": f"{run.corner.vdd:g}", "HALF": f"{run.corner.vdd / 2:g}",
        "LOAD": f"{LOAD_FF}f", "UNG_STEPS": UNG_STEPS,
    })

    name = f"{run.template} for {run.cell} at {run.corner.name}"
    log = run_deck(folder, deck, pdk_root, kit, name)
    figures = parse_figures(log, run.figures, name)
    if "ung_v" in figures:
        check_noise_search(figures, run.corner.vdd, name)
    return figures


def measure(root, pdk_root, kit, corners, variants, jobs):
    if not (pdk_root / SPICEINIT).is_file():
        raise StudyError(f"the kit has no {SPICEINIT} under PDK_ROOT")
    runs = [Run(KIT_GATE, corner, "kit.sp", KIT_FIGURES) for corner in corners]
    runs += [Run(name, corner, "variant.sp", VARIANT_FIGURES) for corner in corners for name in variants]
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, root, pdk_root, kit, run): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            try:
                results[run.cell, run.corner.name] = future.result()
            except StudyError as error:
                errors.append(str(error))
    if errors:
        raise StudyError("\n".join(sorted(errors)))
    return results


# Report

def layout_facts(root, pdk_root, variants):
    site_um = site_width_um(root)
    facts = {}
    for name in variants:
        lef = root / BUILD / "lef" / f"{name}.lef"
        width, height = lef_size(read_text(lef, "LEF"), name)
        cell_toml = tomllib.loads(read_text(root / CELLS / name / "cell.toml", "cell description"))
        cdl = read_text(root / CELLS / name / f"{name}.cdl", "CDL")
        facts[name] = {"sites": sites(width, site_um), "area": width * height,
                       "kr": keeper_ratio(cdl, name, cell_toml.get("keeper", []))}
    width, height = lef_size(read_text(pdk_root / KIT_LEF, "kit LEF"), KIT_GATE)
    facts[KIT_GATE] = {"sites": sites(width, site_um), "area": width * height}
    return facts


def ps(seconds):
    return f"{seconds * 1e12:.1f}"


def report(corners, variants, results, facts, failed, version):
    about = (f"Every variant and the kit gate were simulated as the netlists from `signoff extract`, with "
             f"{version}. The load is {LOAD_FF} fF, the CLK and input edges take 50 ps from 0 to 100 %, and "
             f"delays are taken at half VDD. The noise gain search takes {UNG_STEPS} steps. rise_ratio divides "
             "CLK to Z rise by the kit gate's A to X rise, and delay_ratio divides it by the slower of the kit "
             "gate's two edges. The decks of this run are in build/study/runs.")
    lines = [
        "Generated by `make study-or4` (doc/studies/or4_sizing/study.py with variant.sp and kit.sp). "
        "Do not edit by hand.",
        "",
        "# OR4 sizing results",
        "",
        *textwrap.wrap(about, 110),
    ]
    heading = ("| cell | CLK to Z rise (ps) | CLK to Z fall (ps) | A to Z rise (ps) | A to X rise (ps) "
               "| A to X fall (ps) | rise_ratio | delay_ratio | UNG (V) | KR | width (sites) | area (um²) |")
    for corner in corners:
        kit = results[KIT_GATE, corner.name]
        slower = slower_edge(kit["a_x_rise"], kit["a_x_fall"])
        lines += ["", f"## {corner.name} ({corner.models}, {corner.vdd:g} V, {corner.temp:g} C)", "",
                  heading, "|---" * 12 + "|"]
        for name in variants:
            if name in failed:
                continue
            figures, fact = results[name, corner.name], facts[name]
            lines.append(
                f"| {name} | {ps(figures['clk_z_rise'])} | {ps(figures['clk_z_fall'])} "
                f"| {ps(figures['a_z_rise'])} | | "
                f"| {figures['clk_z_rise'] / kit['a_x_rise']:.3f} | {figures['clk_z_rise'] / slower:.3f} "
                f"| {figures['ung_v']:.3f} | {fact['kr']:.2f} | {fact['sites']} | {fact['area']:.2f} |")
        fact = facts[KIT_GATE]
        lines.append(f"| {KIT_GATE} | | | | {ps(kit['a_x_rise'])} | {ps(kit['a_x_fall'])} | | | | "
                     f"| {fact['sites']} | {fact['area']:.2f} |")
    if failed:
        lines += ["", "## Variants that did not generate", "", "| variant | error |", "|---|---|"]
        lines += [f"| {name} | {message.replace('|', '/')} |" for name, message in sorted(failed.items())]
    return "\n".join(lines) + "\n"


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(
        description="Generate, extract and measure the OR4 sizing variants beside the extracted sg13g2_or4_1.")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help="processes at a time, builds and ngspice alike (default 3)")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the netlists already in build/extracted, without generating or extracting")
    parser.add_argument("--domino", default="target/release/domino")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    start = time.monotonic()

    try:
        pdk_root = require_kit()
        variants = find_variants(root)
        failed = {}
        if not args.measure_only:
            with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
                outcomes = dict(zip(variants, pool.map(
                    lambda name: generate(root, name, args.domino, CELLS, BUILD), variants)))
            failed = {name: message for name, message in outcomes.items() if message}
            for name, message in failed.items():
                print(f"study.py: {name} did not generate: {message}", file=sys.stderr)
            built = [name for name in variants if name not in failed]
            if not built:
                raise StudyError("no variant generated")
            extract(root, BUILD, STUDY / "study.toml", built, args.signoff, [KIT_GATE])
        built = [name for name in variants if name not in failed]
        check_netlists(root, built + [KIT_GATE])

        kit, corners = read_corners(root)
        version = ngspice_version()
        results = measure(root, pdk_root, kit, corners, built, args.jobs)
        facts = layout_facts(root, pdk_root, built)
        (root / STUDY / "results.md").write_text(report(corners, variants, results, facts, failed, version))
    except StudyError as error:
        print(f"study.py: error: {error}", file=sys.stderr)
        return 1

    print(f"study.py: wrote {STUDY / 'results.md'} in {time.monotonic() - start:.0f} s")
    if failed:
        print(f"study.py: error: {len(failed)} variant(s) did not generate", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
