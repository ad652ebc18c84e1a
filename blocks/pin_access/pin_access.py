#!/usr/bin/env python3
"""Check that our LEFs read cleanly in OpenROAD and that every pin of every cell under test has an access
point at every offset against the block's Metal2 tracks."""

import argparse
import math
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

# ORFS's floorplan sources this file of the platform, and its routing layers come from config.mk.
PLATFORM_DIR = Path("platforms") / KIT
TRACKS = "make_tracks.tcl"
PLATFORM_CONFIG = "config.mk"

# A row of either kind holds a cell in two orientations, R0 and MY or MX and R180, since CoreSite is
# symmetric in Y and ORFS's detailed placement mirrors cells.
ORIENTATION_ORDER = ["R0", "MY", "MX", "R180"]

MARK = "pin_access:"
DONE = f"{MARK} done"
PASS = "PIN ACCESS PASS"
FAIL = "PIN ACCESS FAIL"

# One run takes a few seconds, so a run this long has hung.
TIMEOUT = 300
QUOTED_LINES = 5

INFO = re.compile(r"\[INFO [A-Z]+-\d+\] ")
ERROR = re.compile(r"\[ERROR |^Error")
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$")
NO_PATTERN = re.compile(r"\[ERROR DRT-0085\] Valid access pattern combination not found for\s*$")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
FIELD = re.compile(r"@[A-Z_]+@")
MAKE_TRACKS = re.compile(r"^\s*make_tracks\s+(\S+)\s+(.*?)\s*$")
CONFIG_VALUE = re.compile(r"^\s*export\s+([A-Z_]+)\s*\??=\s*(\S+)\s*$")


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
    cells: dict = field(default_factory=dict)


@dataclass
class Platform:
    tracks_file: Path
    tracks: dict
    routing_layers: str

    def metal2_grid(self, units):
        x_offset, x_pitch, _, _ = self.tracks["Metal2"]
        return round(x_offset * units), round(x_pitch * units)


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
    missing: list
    points: dict
    places: dict
    patterns: list = field(default_factory=list)


@dataclass
class Place:
    instance: str
    cell: Macro
    step: int
    mirrored: bool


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


def platform_file(name):
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise CheckError(f"$FLOW_HOME is not set; point it at the flow folder of OpenROAD-flow-scripts, "
                         f"which holds {PLATFORM_DIR}")
    path = Path(root) / PLATFORM_DIR / name
    if not path.is_file():
        raise CheckError(f"platform file {path} does not exist; check $FLOW_HOME")
    return path


def parse_tracks(text, path):
    """The offsets and pitches of each layer's tracks, from the make_tracks lines of the platform's file."""
    tracks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = MAKE_TRACKS.match(line)
        words = found.group(2).split() if found else []
        options = dict(zip(words[::2], words[1::2]))
        keys = ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch")
        if not found or len(words) != 8 or sorted(options) != sorted(keys) or found.group(1) in tracks:
            raise CheckError(f"{path}:{number}: unparsed line: {line.strip()}")
        try:
            values = tuple(Decimal(options[key]) for key in keys)
        except ArithmeticError:
            raise CheckError(f"{path}:{number}: unparsed line: {line.strip()}")
        if values[1] <= 0 or values[3] <= 0:
            raise CheckError(f"{path}:{number}: a track pitch must be positive: {line.strip()}")
        tracks[found.group(1)] = values
    for layer in LAYERS:
        if layer not in tracks:
            raise CheckError(f"{path} makes no {layer} tracks")
    return tracks


def parse_routing_layers(text, path):
    values = {}
    for line in text.splitlines():
        found = CONFIG_VALUE.match(line)
        if found:
            values.setdefault(found.group(1), found.group(2))
    names = ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER")
    for name in names:
        if name not in values:
            raise CheckError(f"{path} sets no {name}")
    return "-".join(values[name] for name in names)


def find_platform():
    tracks_file = platform_file(TRACKS)
    config = platform_file(PLATFORM_CONFIG)
    return Platform(tracks_file, parse_tracks(tracks_file.read_text(), tracks_file),
                    parse_routing_layers(config.read_text(), config))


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


def parse_kit(section, kit_cells=()):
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
    masters = {macro.name: macro for macro in read_macros(macro_records, ["kit"])}

    if not units:
        raise CheckError("the kit section of the OpenROAD log gives no database units")
    if not site:
        raise CheckError(f"the kit LEFs define no site {SITE}")
    for name, direction in LAYERS.items():
        if name not in layers:
            raise CheckError(f"the kit's tech LEF defines no layer {name}")
        if layers[name][0] != direction:
            raise CheckError(f"the kit's tech LEF makes {name} {layers[name][0]}, where the tracks assume {direction}")
    for name in [BUFFER, *kit_cells]:
        if name not in masters:
            raise CheckError(f"the kit's cell LEF defines no macro {name}")
    return Kit(units, site, layers, masters[BUFFER], {name: masters[name] for name in kit_cells})


def judge_read(section, index):
    if section.begin != [str(index)] or len(section.end) != 2 or section.end[0] != str(index):
        raise CheckError(f"read markers out of order in the OpenROAD log near LEF {index}")
    if section.end[1] not in ("0", "1"):
        raise CheckError(f"unparsed read status {section.end[1]} in the OpenROAD log")
    problems = [line.strip() for line in section.output if line.strip() and not INFO.match(line.strip())]
    if section.end[1] == "1" and not problems:
        problems = ["read_lef failed without a message"]
    return problems


def parse_read(text, count, kit_cells=()):
    sections, outside = split_sections(text)
    errors = [line for line in outside if ERROR.search(line)]
    if errors:
        raise CheckError("OpenROAD reported an error outside our LEFs\n" + quote(errors))
    names = [section.name for section in sections]
    if names != ["kit"] + ["read"] * count + ["macros"]:
        raise CheckError(f"the read log has sections {' '.join(names) or 'none'}, "
                         f"expected kit, {count} read and macros")
    kit = parse_kit(sections[0], kit_cells)
    problems = {index: judge_read(section, index) for index, section in enumerate(sections[1:-1])}
    only_records(sections[-1])
    macros = {index: [] for index in range(count)}
    for macro in read_macros(sections[-1].records, [str(index) for index in range(count)]):
        macros[int(macro.owner)].append(macro)
    return ReadResult(kit, problems, macros)


def parse_places(section):
    only_records(section)
    places = {}
    for record in section.records:
        if record[0] != "place" or len(record) != 5 or record[2] not in ORIENTATION_ORDER or record[1] in places:
            raise unparsed(record)
        places[record[1]] = (record[2], number(record[3], record), number(record[4], record))
    return places


def pattern_clusters(output):
    """The instances of each DRT-0085 error, one name a line below it, as pin_access prints them
    when it finds no access pattern that neighbouring instances can use together."""
    clusters = []
    current = None
    for line in output:
        word = line.strip()
        if NO_PATTERN.search(word):
            current = []
            clusters.append(current)
        elif current is not None and IDENTIFIER.fullmatch(word):
            current.append(word)
        else:
            current = None
    if any(not cluster for cluster in clusters):
        raise CheckError("pin_access names no instance after a DRT-0085 error")
    return clusters


def parse_access(text):
    sections, outside = split_sections(text)
    errors = [line for line in outside if ERROR.search(line)]
    if errors:
        raise CheckError("OpenROAD reported an error outside pin_access\n" + quote(errors))
    names = [section.name for section in sections]
    if names not in (["places", "access"], ["places", "access", "points"]):
        raise CheckError(f"the access log has sections {' '.join(names) or 'none'}, "
                         f"expected places, access and points")
    places = parse_places(sections[0])
    access = sections[1]
    if access.begin or access.end not in (["0"], ["1"]):
        raise CheckError(f"unparsed access markers in the OpenROAD log: {access.begin} {access.end}")
    errors = [line.strip() for line in access.output if ERROR.search(line)]

    if access.end == ["1"]:
        if names != ["places", "access"] or not errors:
            raise CheckError("pin_access failed\n" + quote(errors or ["(without a message)"]))
        found = [NO_ACCESS.search(line) for line in errors]
        if all(found):
            return AccessResult([match.groups() for match in found], {}, places)
        if all(NO_PATTERN.search(line) for line in errors):
            return AccessResult([], {}, places, pattern_clusters(access.output))
        raise CheckError("pin_access failed\n" + quote(errors))

    if errors:
        raise CheckError("pin_access reported errors\n" + quote(errors))
    if len(names) != 3:
        raise CheckError("pin_access passed but the log lists no access points")
    only_records(sections[2])
    points = {}
    for record in sections[2].records:
        if record[0] != "points" or len(record) != 4:
            raise unparsed(record)
        points[(record[1], record[2])] = number(record[3], record)
    return AccessResult(None, points, places)


# Netlist and layout

def buffers(place):
    pins = place.cell.signal_pins()
    drivers = [(f"d_{place.instance}_{pin.name}", pin) for pin in pins if pin.io == "INPUT"]
    loads = [(f"l_{place.instance}_{pin.name}", pin) for pin in pins if pin.io == "OUTPUT"]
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


def offset_count(kit, platform):
    """How many offsets against the Metal2 tracks a cell meets across a row of whole sites."""
    _, pitch = platform.metal2_grid(kit.units)
    return pitch // math.gcd(pitch, kit.site[0])


def plan_places(cells, kit, platform):
    # Four bands a step: the middle rows of neighbouring bands alternate between the two kinds of
    # row, and the second pair mirrors the cell. Each step moves the cell one site to the right,
    # which is one more offset against the Metal2 tracks.
    places = []
    for cell in cells:
        for step in range(offset_count(kit, platform)):
            for turn in range(4):
                places.append(Place(f"u_{cell.name}_{len(places)}", cell, step, turn >= 2))
    return places


def write_netlist(places, kit, disconnected):
    buffer_input, buffer_output = check_cells({id(place.cell): place.cell for place in places}.values(), kit)
    inputs, outputs, wires, lines = [], [], [], []
    for place in places:
        connections = []
        for name, pin in buffers(place):
            net = f"n_{place.instance}_{pin.name}"
            wires.append(net)
            if (place.instance, pin.name) not in disconnected:
                connections.append(f".{pin.name}({net})")
            if pin.io == "INPUT":
                port = f"p_{place.instance}_{pin.name}"
                inputs.append(port)
                lines.append(f"  {BUFFER} {name} (.{buffer_input}({port}), .{buffer_output}({net}));")
            else:
                port = f"q_{place.instance}_{pin.name}"
                outputs.append(port)
                lines.append(f"  {BUFFER} {name} (.{buffer_input}({net}), .{buffer_output}({port}));")
        lines.append(f"  {place.cell.name} {place.instance} ({', '.join(connections)});")
    head = [f"module {TOP} ({', '.join(inputs + outputs)});"]
    head += [f"  input {port};" for port in inputs]
    head += [f"  output {port};" for port in outputs]
    head += [f"  wire {net};" for net in wires]
    return "\n".join(head + lines + ["endmodule", ""])


def plan_band(place, buffer_width, site_width):
    # The cell sits in the middle row between two kit buffers that abut it, and the other buffers
    # abut one another in the rows below and above, centred on the cell.
    cell = place.cell
    names = [name for name, _ in buffers(place)]
    places = [(names[0], 1, -buffer_width, buffer_width, False), (place.instance, 1, 0, cell.width, place.mirrored)]
    if len(names) > 1:
        places.append((names[-1], 1, cell.width, buffer_width, False))
    rest = names[1:-1]
    half = (len(rest) + 1) // 2
    for row, group in ((0, rest[:half]), (2, rest[half:])):
        start = (cell.width - len(group) * buffer_width) // 2 // site_width * site_width
        places += [(name, row, start + k * buffer_width, buffer_width, False) for k, name in enumerate(group)]
    left = min(x for _, _, x, _, _ in places)
    right = max(x + width for _, _, x, width, _ in places)
    return [(name, row, x - left, mirrored) for name, row, x, _, mirrored in places], right - left


def plan_layout(places, kit, platform):
    check_cells({id(place.cell): place.cell for place in places}.values(), kit)
    site_width, row_height = kit.site
    margin_x = 4 * site_width
    margin_y = row_height

    # Three rows for each place
    shapes = []
    core_width = 0
    for band, place in enumerate(places):
        band_places, width = plan_band(place, kit.buffer.width, site_width)
        shift = place.step * site_width
        shapes += [(name, 3 * band + row, margin_x + shift + x, mirrored) for name, row, x, mirrored in band_places]
        core_width = max(core_width, shift + width)
    rows = 3 * len(places)
    core = (margin_x, margin_y, margin_x + core_width, margin_y + rows * row_height)

    # Ports on the Metal3 tracks of the left and right die edges, two tracks apart
    _, _, offset, pitch = platform.tracks["Metal3"]
    pitch = round(pitch * kit.units)
    offset = round(offset * kit.units)
    inputs = [f"p_{place.instance}_{pin.name}" for place in places for pin in place.cell.signal_pins() if pin.io == "INPUT"]
    outputs = [f"q_{place.instance}_{pin.name}" for place in places for pin in place.cell.signal_pins()
               if pin.io == "OUTPUT"]
    die_width = core[2] + margin_x
    die_height = max(core[3] + margin_y, offset + (2 * max(len(inputs), len(outputs)) + 2) * pitch)
    ports = [(port, 0, offset + (2 * k + 2) * pitch) for k, port in enumerate(inputs)]
    ports += [(port, die_width, offset + (2 * k + 2) * pitch) for k, port in enumerate(outputs)]
    return shapes, ports, (0, 0, die_width, die_height), core, rows


def access_script(places, kit, platform, kit_paths, lef_paths, netlist):
    shapes, ports, die, core, rows = plan_layout(places, kit, platform)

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
        "TRACKS": tcl_word(str(platform.tracks_file)),
        "ROUTING_LAYERS": tcl_word(platform.routing_layers),
        "PLACES": tcl_list(word for name, row, x, mirrored in shapes for word in (name, row, um(x), int(mirrored))),
        "PORTS": tcl_list(word for name, x, y in ports for word in (name, um(x), um(y))),
        "PIN_SIZE": tcl_list([um(2 * width), um(width)]),
        "CELL_INSTANCES": tcl_list(place.instance for place in places),
    })


# Pin access

def find_missing_access(places, run):
    """Run pin access until no pin lacks an access point, and return the pins that lack one, by instance,
    the instances left without an access pattern, and the orientation and lower left corner of each
    instance.

    pin_access names every instance where the first pin that it cannot reach has no access point
    (DRT-0073) and stops, and it does not analyse pins that are left unconnected. So we leave those
    pins unconnected and run again. Once every pin has access points, pin_access may still find no
    pattern of them that an instance and its neighbours can use together (DRT-0085), which ends the
    runs, since no pin is left to take out.
    """
    by_instance = {place.instance: place for place in places}
    disconnected = set()
    limit = sum(len(place.cell.signal_pins()) for place in places) + 1
    for _ in range(limit):
        result = parse_access(run(disconnected))
        if set(result.places) != set(by_instance):
            odd = sorted(set(result.places) ^ set(by_instance))
            raise CheckError(f"the places section does not list the instances under test, for example {odd[0]}")
        if not result.missing:
            if not result.patterns:
                check_points(places, disconnected, result.points)
            unpatterned = sorted({name for cluster in result.patterns for name in cluster if name in by_instance})
            if result.patterns and not unpatterned:
                raise CheckError(f"pin_access finds no access pattern for {' '.join(result.patterns[0])}, "
                                 f"which holds no instance under test")
            missing = {place.instance: [pin.name for pin in place.cell.signal_pins()
                                        if (place.instance, pin.name) in disconnected] for place in places}
            return missing, unpatterned, result.places
        for name, pin, master in result.missing:
            place = by_instance.get(name)
            if not place or place.cell.name != master or pin not in [p.name for p in place.cell.signal_pins()]:
                raise CheckError(f"no access point for {name}/{pin} ({master}), which is not a pin under test")
            if (name, pin) in disconnected:
                raise CheckError(f"pin_access reports {name}/{pin} again although it is left unconnected")
            disconnected.add((name, pin))
    raise CheckError(f"pin access still fails after {limit} runs")


def check_points(places, disconnected, points):
    expected = {(place.instance, pin.name) for place in places for pin in place.cell.signal_pins()}
    if set(points) != expected:
        odd = sorted(set(points) ^ expected)
        raise CheckError(f"the access points section does not list the pins under test, for example {odd[0]}")
    for instance, pin in sorted(expected - disconnected):
        if points[(instance, pin)] < 1:
            raise CheckError(f"pin_access passed but {instance}/{pin} has no preferred access point")


def offsets_by_cell(places, placed, kit, platform):
    """Each instance's offset against the Metal2 tracks and its orientation. Every cell must meet every
    offset in every orientation, or the layout does not test what it claims to."""
    origin, pitch = platform.metal2_grid(kit.units)
    count = offset_count(kit, platform)
    wanted = {(step * pitch // count, orientation) for step in range(count) for orientation in ORIENTATION_ORDER}
    where = {}
    for cell in {place.cell.name for place in places}:
        seen = {}
        for place in places:
            if place.cell.name == cell:
                orientation, x, _ = placed[place.instance]
                seen[place.instance] = ((x - origin) % pitch, orientation)
        if set(seen.values()) != wanted:
            lost = sorted(wanted - set(seen.values()))
            described = ", ".join(f"{microns(offset, kit.units)} um in {orientation}" for offset, orientation in lost)
            raise CheckError(f"the layout places {cell} at no offset {described}")
        where.update(seen)
    return where


def describe(missing, kit):
    """Offsets in microns, each with the orientations that miss there, in a fixed order."""
    by_offset = {}
    for offset, orientation in missing:
        by_offset.setdefault(offset, []).append(orientation)
    return ", ".join(f"{Decimal(offset) / Decimal(kit.units):.2f} in "
                     f"{' '.join(sorted(orientations, key=ORIENTATION_ORDER.index))}"
                     for offset, orientations in sorted(by_offset.items()))


def report_cells(cells, places, missing, unpatterned, where, kit, platform):
    count = offset_count(kit, platform)
    passed = True
    for cell in cells:
        pins = [pin.name for pin in cell.signal_pins()]
        own = [place for place in places if place.cell.name == cell.name]
        lost = {pin: [where[place.instance] for place in own if pin in missing[place.instance]] for pin in pins}
        without = [pin for pin in pins if lost[pin]]
        stuck = [where[place.instance] for place in own if place.instance in unpatterned]
        if not without and not stuck:
            say(f"cell {cell.name}: pins {' '.join(pins)}, access pass at {count} offsets "
                f"in {len(ORIENTATION_ORDER)} orientations")
            continue
        passed = False
        faults = [f"no access point for {' '.join(without)}"] if without else []
        faults += [f"no access pattern at {len(stuck)} places"] if stuck else []
        say(f"cell {cell.name}: pins {' '.join(pins)}, {', '.join(faults)}")
        for pin in without:
            say(f"cell {cell.name} pin {pin}: no access point at offset {describe(lost[pin], kit)}")
        if stuck:
            say(f"cell {cell.name}: no access pattern with its neighbours at offset {describe(stuck, kit)}")
    return passed


# The check

def clear(work):
    for pattern in ("read.tcl", "read.log", "access_*.tcl", "access_*.log", "netlist_*.v"):
        for path in work.glob(pattern):
            path.unlink()


def read_lefs(openroad, kit_paths, lefs, kit_cells, work):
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

    values = {
        "TECH_LEF": tcl_word(str(kit_paths[0])),
        "CELL_LEF": tcl_word(str(kit_paths[1])),
        "SITE": SITE,
        "BUFFER": BUFFER,
        "KIT_CELLS": tcl_list(kit_cells),
        "LEFS": tcl_list(Path(lefs[position]).resolve() for position in readable),
    }
    result = parse_read(run_openroad(openroad, fill(READ_TEMPLATE, values), work, "read"), len(readable), kit_cells)
    macros = {}
    owner = {name: "the kit's cell LEF" for name in kit_cells}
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
    for name in kit_cells:
        say(f"kit {name}: read")
    return result.kit, macros, not problems


def check(lefs, work, kit_cells=()):
    openroad = find_openroad()
    kit_paths = kit_lefs()
    platform = find_platform()
    if not lefs and not kit_cells:
        raise CheckError("no LEF and no kit cell to check")
    if len(set(kit_cells)) != len(kit_cells):
        raise CheckError("a kit cell is named twice")
    work.mkdir(parents=True, exist_ok=True)
    clear(work)

    kit, macros, passed = read_lefs(openroad, kit_paths, lefs, kit_cells, work)
    cells = [macro for position in macros for macro in macros[position]] + [kit.cells[name] for name in kit_cells]
    if not cells:
        return False
    lef_paths = [Path(lefs[position]).resolve() for position in macros]
    places = plan_places(cells, kit, platform)

    runs = []

    def run(disconnected):
        runs.append(len(runs) + 1)
        netlist = f"netlist_{runs[-1]}.v"
        (work / netlist).write_text(write_netlist(places, kit, disconnected))
        script = access_script(places, kit, platform, kit_paths, lef_paths, netlist)
        return run_openroad(openroad, script, work, f"access_{runs[-1]}")

    missing, unpatterned, placed = find_missing_access(places, run)
    where = offsets_by_cell(places, placed, kit, platform)
    return report_cells(cells, places, missing, unpatterned, where, kit, platform) and passed


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that our LEFs read in OpenROAD and that every pin of every cell under test has an "
                    "access point at every offset against the block's Metal2 tracks.")
    parser.add_argument("--work", default="build/pin_access", help="folder for scripts, netlists and logs "
                        "(default %(default)s)")
    parser.add_argument("--kit-cell", action="append", default=[], metavar="CELL",
                        help="a cell of the kit's cell LEF to check beside ours, as a control")
    parser.add_argument("lefs", nargs="*", metavar="LEF", help="LEF files, each named after the macro it defines")
    args = parser.parse_args(argv)
    try:
        passed = check(args.lefs, Path(args.work), args.kit_cell)
    except CheckError as error:
        say(f"error: {error}")
        passed = False
    say(PASS if passed else FAIL)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
