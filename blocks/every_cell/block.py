#!/usr/bin/env python3
"""Place, clock and route the every-cell block in OpenROAD-flow-scripts, one stage at a time."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

import klayout.db

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))

from liberty_file import LibertyError, read_liberty  # noqa: E402

CONFIG = HERE / "config.mk"
CTS_REPORT_SCRIPT = HERE / "cts_report.tcl"
CTS_CHECK = HERE / "check_cts.py"

STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
VARIABLES = ["VERILOG_FILES", "SC_LEF", "ADDITIONAL_LEFS", "ADDITIONAL_GDS",
             "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS", "DONT_USE_CELLS", "RESULTS_DIR", "LOG_DIR"]

KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "supply0", "supply1"}
INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$\[\]]*)\s*\(")
MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.MULTILINE)
ITERATION = re.compile(r"Start \d+(?:st|nd|rd|th) optimization iteration")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")

QUOTED_LINES = 20


class BlockError(Exception):
    pass


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BlockError(f"{what} {path}: {error.strerror}") from None


def cell_counts(path):
    """Instances of each master in a flat structural Verilog netlist."""
    counts = Counter()
    for line in read(path, "netlist").splitlines():
        found = INSTANCE.match(line)
        if found and found.group(1) not in KEYWORDS:
            counts[found.group(1)] += 1
    return counts


def macros(paths):
    return {name for path in paths for name in MACRO.findall(read(path, "LEF"))}


def gds_cells(paths):
    names = set()
    for path in paths:
        if not Path(path).is_file():
            raise BlockError(f"ADDITIONAL_GDS names {path}, which does not exist")
        layout = klayout.db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise BlockError(f"GDS {path} does not read: {error}") from None
        names.update(cell.name for cell in layout.each_cell())
    return names


def liberty_cells(paths):
    names = set()
    for path in paths:
        try:
            library = read_liberty(path)
        except (LibertyError, OSError) as error:
            raise BlockError(f"Liberty {path} does not read: {error}") from None
        names.update(cell.name for cell in library.children("cell"))
    return names


class Flow:
    def __init__(self, config, work, cores):
        self.home = os.environ.get("FLOW_HOME")
        if not self.home:
            raise BlockError("FLOW_HOME is not set. Set it to the flow folder of OpenROAD-flow-scripts.")
        if not (Path(self.home) / "Makefile").is_file():
            raise BlockError(f"FLOW_HOME ({self.home}) holds no Makefile of OpenROAD-flow-scripts")
        self.arguments = [f"DESIGN_CONFIG={config.resolve()}", f"WORK_HOME={work.resolve()}",
                          f"NUM_CORES={cores}"]

    def make(self, *targets, log=None, env=None):
        command = ["make", "-C", self.home, *self.arguments, *targets]
        if log is None:
            return subprocess.run(command, capture_output=True, text=True, env=env)
        with open(log, "w") as stream:
            return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True, env=env)

    def variables(self):
        """The values that ORFS itself resolves from the design's config.mk and the platform's."""
        result = self.make("-s", *(f"print-{name}" for name in VARIABLES))
        if result.returncode != 0:
            raise BlockError(f"ORFS could not read the configuration:\n{result.stderr.strip()}")
        values = {}
        for line in result.stdout.splitlines():
            name, colon, value = line.partition(": ")
            if colon and name in VARIABLES:
                values[name] = value.split()
        missing = [name for name in VARIABLES if name not in values]
        if missing:
            raise BlockError(f"ORFS printed no value for {', '.join(missing)}")
        return values


def check_views(values):
    """Every master of the netlist has a LEF, and each of ours also a Liberty at both corners, a GDS and a
    place in DONT_USE_CELLS. Returns our cells in the netlist and the count of every master."""
    netlist = values["VERILOG_FILES"]
    if len(netlist) != 1:
        raise BlockError(f"VERILOG_FILES names {len(netlist)} files, not one structural netlist")
    counts = cell_counts(netlist[0])

    kit = macros(values["SC_LEF"])
    ours = macros(values["ADDITIONAL_LEFS"])
    typical = liberty_cells(values["ADDITIONAL_TYP_LIBS"])
    slow = liberty_cells(values["ADDITIONAL_SLOW_LIBS"])
    layouts = gds_cells(values["ADDITIONAL_GDS"])

    problems = []
    domino = []
    for master in sorted(counts):
        if master in kit:
            continue
        if master not in ours:
            problems.append(f"{master} has no LEF in ADDITIONAL_LEFS")
            continue
        domino.append(master)
        if master not in typical:
            problems.append(f"{master} has no Liberty in ADDITIONAL_TYP_LIBS")
        if master not in slow:
            problems.append(f"{master} has no Liberty in ADDITIONAL_SLOW_LIBS")
        if master not in layouts:
            problems.append(f"{master} has no layout in ADDITIONAL_GDS")
        if master not in values["DONT_USE_CELLS"]:
            problems.append(f"{master} is not in DONT_USE_CELLS, so synthesis may map logic onto it")
    if problems:
        raise BlockError("\n".join(problems))
    if not domino:
        raise BlockError(f"{netlist[0]} instantiates none of our cells")
    return domino, counts


def check_synthesis(source, synthesised, domino):
    """Synthesis keeps every domino instance of the source and adds none (R7)."""
    before = cell_counts(source)
    after = cell_counts(synthesised)
    problems = [f"{cell}: {before[cell]} in {source}, {after[cell]} after synthesis"
                for cell in domino if before[cell] != after[cell]]
    if problems:
        raise BlockError("\n".join(problems))
    return {cell: after[cell] for cell in domino}


def route_summary(log):
    text = read(log, "detailed-route log")
    iterations = len(ITERATION.findall(text))
    violations = VIOLATIONS.findall(text)
    if not iterations or not violations:
        raise BlockError(f"{log}: no detailed-route iteration found")
    return iterations, int(violations[-1])


def final_summary(report):
    try:
        metrics = json.loads(read(report, "final report"))
        return (metrics["finish__design__core__area"], metrics["finish__design__instance__area__stdcell"],
                metrics["finish__design__instance__utilization"])
    except (json.JSONDecodeError, KeyError) as error:
        raise BlockError(f"{report}: no area or utilisation ({error})") from None


def quote(log):
    lines = read(log, "log").splitlines()[-QUOTED_LINES:]
    return "\n".join("    " + line for line in lines)


def run(args):
    flow = Flow(args.config, args.work, args.cores)
    values = flow.variables()
    domino, counts = check_views(values)
    print(f"block: {sum(counts.values())} instances, of which "
          + ", ".join(f"{counts[cell]} {cell}" for cell in domino))

    # One run folder, emptied first
    if args.work.exists():
        shutil.rmtree(args.work)
    args.work.mkdir(parents=True)
    results = Path(values["RESULTS_DIR"][0])
    logs = Path(values["LOG_DIR"][0])
    liberty = values["ADDITIONAL_TYP_LIBS"]

    total = 0.0
    for stage in STAGES:
        log = args.work / f"{stage}.log"
        started = time.monotonic()
        result = flow.make(stage, log=log)
        seconds = time.monotonic() - started
        total += seconds
        if result.returncode != 0:
            raise BlockError(f"ORFS stage {stage} failed after {seconds:.0f} s; the end of {log}:\n{quote(log)}")
        print(f"block: {stage} {seconds:.0f} s", flush=True)

        if stage == "synth":
            kept = check_synthesis(values["VERILOG_FILES"][0], results / "1_2_yosys.v", domino)
            print("block: after synthesis " + ", ".join(f"{count} {cell}" for cell, count in kept.items()))

        if stage == "cts":
            report = args.work / "cts_report.txt"
            env = dict(os.environ, CTS_REPORT=str(report.resolve()), CTS_CELLS=" ".join(domino))
            log = args.work / "cts_report.log"
            result = flow.make("run", f"RUN_SCRIPT={CTS_REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=cts_report",
                               log=log, env=env)
            if result.returncode != 0:
                raise BlockError(f"the CTS report failed; the end of {log}:\n{quote(log)}")
            check = subprocess.run([sys.executable, str(CTS_CHECK), str(report),
                                    *(word for path in liberty for word in ("--liberty", path))],
                                   capture_output=True, text=True)
            for line in check.stdout.splitlines():
                print(f"cts: {line}")
            if check.returncode != 0:
                raise BlockError(f"the CTS check failed on {report}\n{check.stderr.strip()}")

    iterations, violations = route_summary(logs / "5_2_route.log")
    core, cells, utilisation = final_summary(logs / "6_report.json")
    print(f"block: core {core:.1f} um2, cells {cells:.1f} um2, utilisation {100 * utilisation:.1f} %, "
          f"{iterations} detailed-route iterations, {violations} violations left")
    print(f"block: {total:.0f} s in all; {results / '6_final.odb'} and {results / '6_final.gds'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "block")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    try:
        run(args)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        print("BLOCK FAIL", file=sys.stderr)
        return 1
    print("BLOCK PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
