#!/usr/bin/env python3
"""Check that our LEFs read cleanly in OpenROAD and that every pin of every domino cell has an access point."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

HERE = Path(__file__).resolve().parent
READ_TEMPLATE = HERE / "read.tcl"
ACCESS_TEMPLATE = HERE / "access.tcl"

KIT = "ihp-sg13g2"
KIT_LEF_DIR = Path("libs.ref") / "sg13g2_stdcell" / "lef"
TECH_LEF = "sg13g2_tech.lef"
CELL_LEF = "sg13g2_stdcell.lef"
SITE = "CoreSite"
BUFFER = "sg13g2_buf_1"
LAYERS = {"Metal1": "HORIZONTAL", "Metal2": "VERTICAL", "Metal3": "HORIZONTAL"}
TOP = "pin_access_top"

MARK = "pin_access:"
DONE = f"{MARK} done"
PASS = "PIN ACCESS PASS"
FAIL = "PIN ACCESS FAIL"

# One run takes about 2 s, so a run this long has hung.
TIMEOUT = 300
QUOTED_LINES = 5

INFO = re.compile(r"\[INFO [A-Z]+-\d+\] ")
ERROR = re.compile(r"\[ERROR |^Error")
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
FIELD = re.compile(r"@[A-Z_]+@")


class CheckError(Exception):
    """A fault that stops the check; the message goes into the report as it is."""


@dataclass
class Pin:
    name: str
    io: str
    signal: str


@dataclass
class Macro:
    owner: str
    name: str
    width: int
    height: int
    pins: list = field(default_factory=list)

    def signal_pins(self):
        return [pin for pin in self.pins if pin.signal not in ("POWER", "GROUND")]


@dataclass
class Kit:
    units: int
    site: tuple
    layers: dict
    buffer: Macro


@dataclass
class Section:
    name: str
    begin: list
    end: list = field(default_factory=list)
    records: list = field(default_factory=list)
    output: list = field(default_factory=list)


@dataclass
class ReadResult:
    kit: Kit
    problems: dict
    macros: dict


@dataclass
class AccessResult:
    missing: tuple
    points: dict


def say(line):
    print(line, flush=True)


def quote(lines, log=None):
    shown = [f"    {line}" for line in lines[:QUOTED_LINES]]
    if len(lines) > QUOTED_LINES:
        where = f" in {log}" if log else ""
        shown.append(f"    ({len(lines) - QUOTED_LINES} more lines{where})")
    return "\n".join(shown)


def microns(dbu, units):
    return str(Decimal(dbu) / Decimal(units))


def tcl_word(text):
    if any(ord(char) < 32 for char in text):
        raise CheckError(f"path {text!r} holds a control character")
    return "".join("\\" + char if char in ' ;"$[]{}\\' else char for char in text)


def tcl_list(words):
    return "[list " + " ".join(tcl_word(str(word)) for word in words) + "]"


def fill(template, values):
    text = template.read_text()
    for key, value in values.items():
        name = f"@{key}@"
        if name not in text:
            raise CheckError(f"{template.name} has no field {name}")
        text = text.replace(name, value)
    left = FIELD.search(text)
    if left:
        raise CheckError(f"{template.name}: field {left.group()} is not filled")
    return text


# Tools and kit

def find_openroad():
    openroad = os.environ.get("OPENROAD") or shutil.which("openroad")
    if not openroad:
        raise CheckError("openroad is not on PATH; install OpenROAD or set $OPENROAD")
    if not shutil.which(openroad):
        raise CheckError(f"$OPENROAD is {openroad}, which is not an executable")
    return openroad


def kit_lefs():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError(f"$PDK_ROOT is not set; point it at the folder that holds {KIT}")
    folder = Path(root) / KIT / KIT_LEF_DIR
    paths = [folder / TECH_LEF, folder / CELL_LEF]
    for path in paths:
        if not path.is_file():
            raise CheckError(f"kit file {path} does not exist; check $PDK_ROOT")
    return paths


# Running OpenROAD

def run_openroad(openroad, script_text, work, stem):
    script = work / f"{stem}.tcl"
    log = work / f"{stem}.log"
    script.write_text(script_text)
    try:
        result = subprocess.run([openroad, "-no_init", "-exit", script.name], cwd=work,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"OpenROAD did not finish {script} within {TIMEOUT} s")
    except OSError as error:
        raise CheckError(f"cannot run {openroad}: {error}")
    log.write_text(result.stdout)
    check_finished(result.returncode, result.stdout, log)
    return result.stdout


def check_finished(returncode, text, log):
    lines = text.splitlines()
    if returncode == 0 and DONE in lines:
        return
    if returncode != 0:
        reason = f"OpenROAD exited with status {returncode}"
    else:
        reason = "OpenROAD stopped before the closing marker"
    errors = [line for line in lines if ERROR.search(line)]
    message = f"{reason}, see {log}"
    if errors:
        message += "\n" + quote(errors, log)
    raise CheckError(message)


# Reading the logs

def split_sections(text):
    """Return the sections between our markers, and the OpenROAD lines outside them."""
    sections = []
    outside = []
    current = None
    for line in text.splitlines():
        if not line.startswith(MARK + " "):
            (current.output if current else outside).append(line)
            continue
        words = line[len(MARK):].split()
        if len(words) >= 2 and words[0] == "begin" and current is None:
            current = Section(words[1], words[2:])
        elif len(words) >= 2 and words[0] == "end" and current and words[1] == current.name:
            current.end = words[2:]
            sections.append(current)
            current = None
        elif words == ["done"] and current is None:
            break
        elif current and words and words[0] not in ("begin", "end", "done"):
            current.records.append(words)
        else:
            raise CheckError(f"unparsed line in the OpenROAD log: {line}")
    if current:
        raise CheckError(f"section {current.name} of the OpenROAD log is not closed")
    return sections, outside


def only_records(section):
    extra = [line for line in section.output if line.strip()]
    if extra:
        raise CheckError(f"unparsed line in section {section.name} of the OpenROAD log: {extra[0]}")


def unparsed(record):
    return CheckError(f"unparsed line in the OpenROAD log: {MARK} {' '.join(record)}")


def number(word, record):
    if not word.isdigit():
        raise unparsed(record)
    return int(word)


def read_macros(records, owners):
    macros = []
    for record in records:
        if record[0] == "macro" and len(record) == 5 and record[1] in owners:
            macros.append(Macro(record[1], record[2], number(record[3], record), number(record[4], record)))
        elif record[0] == "pin" and len(record) == 5 and macros and record[1] == macros[-1].name:
            macros[-1].pins.append(Pin(*record[2:]))
        else:
            raise unparsed(record)
    return macros


def parse_kit(section):
    only_records(section)
    units = site = None
    layers = {}
    macro_records = []
    for record in section.records:
        if record[0] == "units" and len(record) == 2:
            units = number(record[1], record)
        elif record[0] == "site" and len(record) == 4 and record[1] == SITE:
            site = (number(record[2], record), number(record[3], record))
        elif record[0] == "layer" and len(record) == 5 and record[1] in LAYERS:
            layers[record[1]] = (record[2], number(record[3], record), number(record[4], record))
        elif record[0] in ("macro", "pin"):
            macro_records.append(record)
        else:
            raise unparsed(record)
    buffer = next((macro for macro in read_macros(macro_records, ["kit"]) if macro.name == BUFFER), None)

    if not units:
        raise CheckError("the kit section of the OpenROAD log gives no database units")
    if not site:
        raise CheckError(f"the kit LEFs define no site {SITE}")
    for name, direction in LAYERS.items():
        if name not in layers:
            raise CheckError(f"the kit's tech LEF defines no layer {name}")
        if layers[name][0] != direction:
            raise CheckError(f"the kit's tech LEF makes {name} {layers[name][0]}, where the tracks assume {direction}")
    if not buffer:
        raise CheckError(f"the kit's cell LEF defines no macro {BUFFER}")
    return Kit(units, site, layers, buffer)


def judge_read(section, index):
    if section.begin != [str(index)] or len(section.end) != 2 or section.end[0] != str(index):
        raise CheckError(f"read markers out of order in the OpenROAD log near LEF {index}")
    if section.end[1] not in ("0", "1"):
        raise CheckError(f"unparsed read status {section.end[1]} in the OpenROAD log")
    problems = [line.strip() for line in section.output if line.strip() and not INFO.match(line.strip())]
    if section.end[1] == "1" and not problems:
        problems = ["read_lef failed without a message"]
    return problems


def parse_read(text, count):
    sections, outside = split_sections(text)
    errors = [line for line in outside if ERROR.search(line)]
    if errors:
        raise CheckError("OpenROAD reported an error outside our LEFs\n" + quote(errors))
    names = [section.name for section in sections]
    if names != ["kit"] + ["read"] * count + ["macros"]:
        raise CheckError(f"the read log has sections {' '.join(names) or 'none'}, "
                         f"expected kit, {count} read and macros")
    kit = parse_kit(sections[0])
    problems = {index: judge_read(section, index) for index, section in enumerate(sections[1:-1])}
    only_records(sections[-1])
    macros = {index: [] for index in range(count)}
    for macro in read_macros(sections[-1].records, [str(index) for index in range(count)]):
        macros[int(macro.owner)].append(macro)
    return ReadResult(kit, problems, macros)


def parse_access(text):
    sections, outside = split_sections(text)
    errors = [line for line in outside if ERROR.search(line)]
    if errors:
        raise CheckError("OpenROAD reported an error outside pin_access\n" + quote(errors))
    names = [section.name for section in sections]
    if names not in (["access"], ["access", "points"]):
        raise CheckError(f"the access log has sections {' '.join(names) or 'none'}, expected access and points")
    access = sections[0]
    if access.begin or access.end not in (["0"], ["1"]):
        raise CheckError(f"unparsed access markers in the OpenROAD log: {access.begin} {access.end}")
    errors = [line.strip() for line in access.output if ERROR.search(line)]

    if access.end == ["1"]:
        found = NO_ACCESS.search(errors[0]) if len(errors) == 1 else None
        if names != ["access"] or not found:
            raise CheckError("pin_access failed\n" + quote(errors or ["(without a message)"]))
        return AccessResult(found.groups(), {})

    if errors:
        raise CheckError("pin_access reported errors\n" + quote(errors))
    if names != ["access", "points"]:
        raise CheckError("pin_access passed but the log lists no access points")
    only_records(sections[1])
    points = {}
    for record in sections[1].records:
        if record[0] != "points" or len(record) != 4:
            raise unparsed(record)
        points[(record[1], record[2])] = number(record[3], record)
    return AccessResult(None, points)


# Netlist and layout

def instance(cell):
    return f"u_{cell.name}"


def buffers(cell):
    drivers = [(f"d_{cell.name}_{pin.name}", pin) for pin in cell.signal_pins() if pin.io == "INPUT"]
    loads = [(f"l_{cell.name}_{pin.name}", pin) for pin in cell.signal_pins() if pin.io == "OUTPUT"]
    return drivers + loads


def check_cells(cells, kit):
    inputs = [pin.name for pin in kit.buffer.signal_pins() if pin.io == "INPUT"]
    outputs = [pin.name for pin in kit.buffer.signal_pins() if pin.io == "OUTPUT"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise CheckError(f"{BUFFER} should have one input and one output pin")
    site_width, row_height = kit.site
    for macro in [kit.buffer, *cells]:
        if macro.width % site_width or macro.height != row_height:
            raise CheckError(f"{macro.name} measures {microns(macro.width, kit.units)} by "
                             f"{microns(macro.height, kit.units)} um, which is not a whole number of {SITE} sites")
    for cell in cells:
        if not IDENTIFIER.fullmatch(cell.name):
            raise CheckError(f"cell name {cell.name} is not a plain Verilog identifier")
        if not cell.signal_pins():
            raise CheckError(f"cell {cell.name} has no signal pins")
        for pin in cell.signal_pins():
            if not IDENTIFIER.fullmatch(pin.name):
                raise CheckError(f"pin {pin.name} of {cell.name} is not a plain Verilog identifier")
            if pin.io not in ("INPUT", "OUTPUT"):
                raise CheckError(f"pin {pin.name} of {cell.name} is {pin.io}; the check handles INPUT and OUTPUT pins")
    return inputs[0], outputs[0]


def write_netlist(cells, kit, disconnected):
    buffer_input, buffer_output = check_cells(cells, kit)
    inputs, outputs, wires, lines = [], [], [], []
    for cell in cells:
        connections = []
        for name, pin in buffers(cell):
            net = f"n_{cell.name}_{pin.name}"
            wires.append(net)
            if (cell.name, pin.name) not in disconnected:
                connections.append(f".{pin.name}({net})")
            if pin.io == "INPUT":
                port = f"p_{cell.name}_{pin.name}"
                inputs.append(port)
                lines.append(f"  {BUFFER} {name} (.{buffer_input}({port}), .{buffer_output}({net}));")
            else:
                port = f"q_{cell.name}_{pin.name}"
                outputs.append(port)
                lines.append(f"  {BUFFER} {name} (.{buffer_input}({net}), .{buffer_output}({port}));")
        lines.append(f"  {cell.name} {instance(cell)} ({', '.join(connections)});")
    head = [f"module {TOP} ({', '.join(inputs + outputs)});"]
    head += [f"  input {port};" for port in inputs]
    head += [f"  output {port};" for port in outputs]
    head += [f"  wire {net};" for net in wires]
    return "\n".join(head + lines + ["endmodule", ""])


def plan_band(cell, buffer_width, site_width):
    # The domino cell sits in the middle row between two kit buffers that abut it, and the other
    # buffers abut one another in the rows below and above, centred on the domino cell.
    names = [name for name, _ in buffers(cell)]
    places = [(names[0], 1, -buffer_width, buffer_width), (instance(cell), 1, 0, cell.width)]
    if len(names) > 1:
        places.append((names[-1], 1, cell.width, buffer_width))
    rest = names[1:-1]
    half = (len(rest) + 1) // 2
    for row, group in ((0, rest[:half]), (2, rest[half:])):
        start = (cell.width - len(group) * buffer_width) // 2 // site_width * site_width
        places += [(name, row, start + k * buffer_width, buffer_width) for k, name in enumerate(group)]
    left = min(x for _, _, x, _ in places)
    right = max(x + width for _, _, x, width in places)
    return [(name, row, x - left) for name, row, x, _ in places], right - left


def plan_layout(cells, kit):
    check_cells(cells, kit)
    site_width, row_height = kit.site
    pitch = kit.layers["Metal1"][1]
    margin_x = 4 * site_width
    margin_y = row_height

    # Three rows for each domino cell
    places = []
    core_width = 0
    for band, cell in enumerate(cells):
        band_places, width = plan_band(cell, kit.buffer.width, site_width)
        places += [(name, 3 * band + row, margin_x + x) for name, row, x in band_places]
        core_width = max(core_width, width)
    rows = 3 * len(cells)
    core = (margin_x, margin_y, margin_x + core_width, margin_y + rows * row_height)

    # Ports on the Metal3 tracks of the left and right die edges, two tracks apart
    inputs = [f"p_{cell.name}_{pin.name}" for cell in cells for pin in cell.signal_pins() if pin.io == "INPUT"]
    outputs = [f"q_{cell.name}_{pin.name}" for cell in cells for pin in cell.signal_pins() if pin.io == "OUTPUT"]
    die_width = core[2] + margin_x
    die_height = max(core[3] + margin_y, (2 * max(len(inputs), len(outputs)) + 2) * pitch)
    ports = [(port, 0, (2 * k + 2) * pitch) for k, port in enumerate(inputs)]
    ports += [(port, die_width, (2 * k + 2) * pitch) for k, port in enumerate(outputs)]
    return places, ports, (0, 0, die_width, die_height), core, rows


def access_script(cells, kit, kit_paths, lef_paths, netlist):
    places, ports, die, core, rows = plan_layout(cells, kit)

    def um(dbu):
        return microns(dbu, kit.units)

    width = kit.layers["Metal3"][2]
    return fill(ACCESS_TEMPLATE, {
        "TECH_LEF": tcl_word(str(kit_paths[0])),
        "CELL_LEF": tcl_word(str(kit_paths[1])),
        "LEFS": tcl_list(lef_paths),
        "NETLIST": tcl_word(netlist),
        "TOP": TOP,
        "SITE": SITE,
        "DIE_AREA": tcl_list(um(value) for value in die),
        "CORE_AREA": tcl_list(um(value) for value in core),
        "ROWS": str(rows),
        "X_PITCH": um(kit.layers["Metal2"][1]),
        "Y_PITCH": um(kit.layers["Metal1"][1]),
        "PLACES": tcl_list(word for name, row, x in places for word in (name, row, um(x))),
        "PORTS": tcl_list(word for name, x, y in ports for word in (name, um(x), um(y))),
        "PIN_SIZE": tcl_list([um(2 * width), um(width)]),
        "CELL_INSTANCES": tcl_list(instance(cell) for cell in cells),
    })


# Pin access

def find_missing_access(cells, run):
    """Run pin access until no pin lacks an access point, and return the pins that lack one, by cell.

    pin_access stops at the first pin without an access point (DRT-0073) and does not analyse
    pins that are left unconnected. So we leave each such pin unconnected and run again.
    """
    by_instance = {instance(cell): cell for cell in cells}
    disconnected = set()
    limit = sum(len(cell.signal_pins()) for cell in cells) + 1
    for _ in range(limit):
        result = parse_access(run(disconnected))
        if result.missing is None:
            check_points(cells, disconnected, result.points)
            return {cell.name: [pin.name for pin in cell.signal_pins() if (cell.name, pin.name) in disconnected]
                    for cell in cells}
        name, pin, master = result.missing
        cell = by_instance.get(name)
        if not cell or cell.name != master or pin not in [p.name for p in cell.signal_pins()]:
            raise CheckError(f"no access point for {name}/{pin} ({master}), which is not a pin under test")
        if (master, pin) in disconnected:
            raise CheckError(f"pin_access reports {name}/{pin} again although it is left unconnected")
        disconnected.add((master, pin))
    raise CheckError(f"pin access still fails after {limit} runs")


def check_points(cells, disconnected, points):
    expected = {(instance(cell), pin.name) for cell in cells for pin in cell.signal_pins()}
    if set(points) != expected:
        odd = sorted(set(points) ^ expected)
        raise CheckError(f"the access points section does not list the pins under test, for example {odd[0]}")
    for cell in cells:
        for pin in cell.signal_pins():
            if (cell.name, pin.name) not in disconnected and points[(instance(cell), pin.name)] < 1:
                raise CheckError(f"pin_access passed but {instance(cell)}/{pin.name} has no preferred access point")


# The check

def clear(work):
    for pattern in ("read.tcl", "read.log", "access_*.tcl", "access_*.log", "netlist_*.v"):
        for path in work.glob(pattern):
            path.unlink()


def read_lefs(openroad, kit_paths, lefs, work):
    """Read every LEF, report one line each, and return the kit and the macros of the clean LEFs by position."""
    problems = {}
    readable = []
    seen = set()
    for position, given in enumerate(lefs):
        path = Path(given)
        if path.suffix != ".lef":
            problems[position] = ["is not named CELL.lef"]
        elif not path.is_file():
            problems[position] = ["does not exist"]
        elif path.resolve() in seen:
            problems[position] = ["is given twice"]
        else:
            seen.add(path.resolve())
            readable.append(position)

    kit = None
    macros = {}
    if readable:
        values = {
            "TECH_LEF": tcl_word(str(kit_paths[0])),
            "CELL_LEF": tcl_word(str(kit_paths[1])),
            "SITE": SITE,
            "BUFFER": BUFFER,
            "LEFS": tcl_list(Path(lefs[position]).resolve() for position in readable),
        }
        result = parse_read(run_openroad(openroad, fill(READ_TEMPLATE, values), work, "read"), len(readable))
        kit = result.kit
        owner = {}
        for index, position in enumerate(readable):
            names = [macro.name for macro in result.macros[index]]
            cell = Path(lefs[position]).stem
            if result.problems[index]:
                problems[position] = ["OpenROAD reported"] + result.problems[index]
            elif cell not in names:
                defines = f"it defines {' '.join(names)}" if names else "it defines no macro"
                problems[position] = [f"does not define macro {cell} ({defines})"]
            elif any(name in owner for name in names):
                twice = next(name for name in names if name in owner)
                problems[position] = [f"defines macro {twice}, which {owner[twice]} defines too"]
            else:
                macros[position] = result.macros[index]
                owner.update((name, lefs[position]) for name in names)

    for position, given in enumerate(lefs):
        if position in problems:
            first, *rest = problems[position]
            say(f"lef {given}: FAIL, {first}")
            if rest:
                say(quote(rest, work / "read.log"))
        else:
            say(f"lef {given}: read, macro {' '.join(macro.name for macro in macros[position])}")
    return kit, macros, not problems


def check(lefs, work):
    openroad = find_openroad()
    kit_paths = kit_lefs()
    work.mkdir(parents=True, exist_ok=True)
    clear(work)

    kit, macros, passed = read_lefs(openroad, kit_paths, lefs, work)
    cells = [macro for position in macros for macro in macros[position]]
    if not cells:
        return False
    lef_paths = [Path(lefs[position]).resolve() for position in macros]

    runs = []

    def run(disconnected):
        runs.append(len(runs) + 1)
        netlist = f"netlist_{runs[-1]}.v"
        (work / netlist).write_text(write_netlist(cells, kit, disconnected))
        script = access_script(cells, kit, kit_paths, lef_paths, netlist)
        return run_openroad(openroad, script, work, f"access_{runs[-1]}")

    missing = find_missing_access(cells, run)
    for cell in cells:
        pins = " ".join(pin.name for pin in cell.signal_pins())
        if missing[cell.name]:
            say(f"cell {cell.name}: pins {pins}, no access point for {' '.join(missing[cell.name])}")
            passed = False
        else:
            say(f"cell {cell.name}: pins {pins}, access pass")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that our LEFs read in OpenROAD and that every pin of every domino cell has an access point.")
    parser.add_argument("--work", default="build/pin_access", help="folder for scripts, netlists and logs "
                        "(default %(default)s)")
    parser.add_argument("lefs", nargs="+", metavar="LEF", help="LEF files, each named after the macro it defines")
    args = parser.parse_args(argv)
    try:
        passed = check(args.lefs, Path(args.work))
    except CheckError as error:
        say(f"error: {error}")
        passed = False
    say(PASS if passed else FAIL)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
