#!/usr/bin/env python3
import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import shutil
import subprocess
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
STUDY = Path("doc/studies/or4_sizing")
CELLS = STUDY / "cells"
BUILD = Path("build/study")
EXTRACTED = Path("build/extracted")
KIT_GATE = "sg13g2_or4_1"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
LOAD_FF = 10
UNG_STEPS = 14
MAX_JOBS = 3

VARIANT_FIGURES = ("clk_z_rise", "clk_z_fall", "a_z_rise", "ung_v", "ung_low", "ung_high", "z_slope")
KIT_FIGURES = ("a_x_rise", "a_x_fall")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Run:
    cell: str
    corner: Corner
    template: str
    figures: tuple


# Numbers and files

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise StudyError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {what} {path}: {error.strerror}") from None


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.exists() else None


# Schematic

def subcircuit(text, cell):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports, directions, devices = None, {}, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if ports is None:
            if head == ".SUBCKT" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
            continue
        if head == ".ENDS":
            return ports, directions, devices
        if head == "*.PININFO":
            for item in words[1:]:
                pin, _, direction = item.partition(":")
                directions[pin] = direction.upper()
        elif head.startswith("M"):
            if len(words) < 6:
                raise StudyError(f"{cell}: device line does not parse: {line}")
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params:
                raise StudyError(f"{cell}: device {words[0]} has no w")
            devices.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                            "model": words[5], "w": spice_number(params["w"])})
    if ports is None:
        raise StudyError(f"no subcircuit {cell} in its CDL")
    raise StudyError(f"{cell}: subcircuit has no .ENDS")


def keeper_ratio(text, cell, keepers):
    """KR = keeper width over the widest evaluation device, the lower and safer figure."""
    _, directions, devices = subcircuit(text, cell)
    by_name = {device["name"]: device for device in devices}
    missing = [name for name in keepers if name not in by_name]
    if not keepers or missing:
        raise StudyError(f"{cell}: keeper devices {missing or keepers} are not in the CDL")
    keeper_width = sum(by_name[name]["w"] for name in keepers)

    inputs = {pin for pin, direction in directions.items() if direction == "I" and pin != "CLK"}
    evaluation = [device["w"] for device in devices
                  if "nmos" in device["model"] and device["gate"] in inputs
                  and "DYN" in (device["drain"], device["source"])]
    if not evaluation:
        raise StudyError(f"{cell}: no evaluation device found on DYN")
    return keeper_width / max(evaluation)


# Abstract

def lef_size(text, macro):
    match = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise StudyError(f"no MACRO {macro} in its LEF")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise StudyError(f"MACRO {macro} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def sites(width_um, site_um):
    count = width_um / site_um
    if abs(count - round(count)) > 1e-6:
        raise StudyError(f"width {width_um} um is not a whole number of {site_um} um sites")
    return round(count)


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


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise StudyError(f"deck template has unfilled fields {' '.join(left)}")
    return text


# Configuration

def require_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set; point it at the kit root")
    if not Path(pdk_root).is_dir():
        raise StudyError(f"PDK_ROOT {pdk_root} is not a folder")
    return Path(pdk_root)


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
        # A variant named like a library cell would replace that cell's extracted netlist.
        if (root / "cells" / name).exists():
            raise StudyError(f"variant {name} has the name of a library cell; rename it")
    return names


def read_corners(root):
    limits = tomllib.loads(read_text(root / "signoff/domino.limits.toml", "the limits file"))
    corners = [Corner(item["name"], "mos_" + item["process"], float(item["vdd"]), float(item["temp"]))
               for item in limits.get("corner", [])]
    if not corners:
        raise StudyError("signoff/domino.limits.toml has no corner")
    return limits["kit"], corners


def check_netlists(root, names):
    for name in names:
        path = EXTRACTED / f"{name}.spice"
        if not (root / path).is_file():
            raise StudyError(f"{path} is missing; signoff extract did not write it")
        text = read_text(root / path, "extracted netlist")
        if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE):
            raise StudyError(f"{path} holds no subcircuit {name}")


# Steps

def run_logged(command, root, log, env=None):
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(log, "w") as out:
            return subprocess.run(command, cwd=root, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    except FileNotFoundError:
        raise StudyError(f"cannot run {command[0]}") from None


def generate(root, name, domino):
    for stale in (BUILD / "gds" / f"{name}.gds", BUILD / "lef" / f"{name}.lef"):
        (root / stale).unlink(missing_ok=True)
    log = root / BUILD / "logs" / f"{name}.build.log"
    command = [domino, "build", name, "--cells", str(CELLS), "--build", str(BUILD)]
    if run_logged(command, root, log) == 0:
        return None
    lines = read_text(log, "build log").splitlines()
    errors = [line for line in lines if line.startswith("domino:")]
    return (errors or lines or ["no output"])[-1]


def extract(root, names, signoff):
    config = root / BUILD / "cells.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    listed = ", ".join(f'"{name}"' for name in names)
    config.write_text(f'include = "{STUDY}/study.toml"\n\n[library]\ncells = [{listed}]\n')

    library = sorted((root / EXTRACTED).glob("*.spice")) if (root / EXTRACTED).is_dir() else []
    guarded = {path: digest(path) for path in library if (root / "cells" / path.stem).is_dir()}
    for name in names:
        (root / EXTRACTED / f"{name}.spice").unlink(missing_ok=True)

    log = root / BUILD / "logs" / "extract.log"
    command = [signoff, "extract", str(BUILD / "cells.toml"), *names, KIT_GATE]
    if run_logged(command, root, log) != 0:
        raise StudyError(f"signoff extract failed; see {log.relative_to(root)}")
    for path, before in guarded.items():
        if digest(path) != before:
            raise StudyError(f"signoff extract changed {path.relative_to(root)}")


def simulate(root, pdk_root, kit, run):
    folder = root / BUILD / "runs" / f"{run.cell}_{run.corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(pdk_root / SPICEINIT, folder / ".spiceinit")

    netlist = os.path.relpath(root / EXTRACTED / f"{run.cell}.spice", folder)
    template = read_text(root / STUDY / run.template, "deck template")
    deck = fill(template, {
        "CELL": run.cell, "CORNER": run.corner.name, "MODELS": run.corner.models, "NETLIST": netlist,
        "TEMP": f"{run.corner.temp:g}", "VDD": f"{run.corner.vdd:g}", "HALF": f"{run.corner.vdd / 2:g}",
        "LOAD": f"{LOAD_FF}f", "UNG_STEPS": UNG_STEPS,
    })
    (folder / "deck.sp").write_text(deck)

    name = f"{run.template} for {run.cell} at {run.corner.name}"
    env = dict(os.environ, PDK=kit)
    with open(folder / "deck.log", "w") as out, open(folder / "deck.err", "w") as err:
        try:
            code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=err,
                                  env=env).returncode
        except FileNotFoundError:
            raise StudyError("cannot run ngspice") from None
    log = read_text(folder / "deck.log", "ngspice log")
    complaints = read_text(folder / "deck.err", "ngspice log").splitlines()
    errors = [line for line in complaints if "error" in line.lower()]
    if code != 0 or errors:
        raise StudyError(f"{name}: ngspice {'exited with ' + str(code) if code else errors[0]}")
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
    template = tomllib.loads(read_text(root / "template/sg13g2.toml", "row template"))
    site_um = template["row"]["site_width_nm"] / 1000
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


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise StudyError("cannot run ngspice") from None
    match = re.search(r"ngspice-\S+", text)
    if not match:
        raise StudyError("ngspice -v printed no version")
    return match.group(0)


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
                outcomes = dict(zip(variants, pool.map(lambda name: generate(root, name, args.domino), variants)))
            failed = {name: message for name, message in outcomes.items() if message}
            for name, message in failed.items():
                print(f"study.py: {name} did not generate: {message}", file=sys.stderr)
            built = [name for name in variants if name not in failed]
            if not built:
                raise StudyError("no variant generated")
            extract(root, built, args.signoff)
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
