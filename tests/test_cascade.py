import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASE = REPO / "tests" / "cases" / "cascade"
SCRIPT = CASE / "cascade.tcl"
DOMINO_LIB = REPO / "lib" / "domino_typ_1p20V_25C.lib"
# The form that R4 of the design review rejected: combinational CLK arcs and rise setups.
COMBINATIONAL_LIB = CASE / "combinational_clock.lib"

SECTIONS = ("read", "setup", "clocks", "input_arcs", "second_input_setup", "second_input_rise_setup",
            "second_input_hold", "first_evaluate", "check_types", "worst_setup")
PATH_SECTIONS = ("input_arcs", "second_input_setup", "second_input_rise_setup", "second_input_hold",
                 "first_evaluate")
CLOCK_PINS = ("launch/CLK", "first/CLK", "first/A", "first/Z", "second/CLK", "second/A", "second/Z",
              "capture/CLK")


class ReportError(Exception):
    pass


# Running OpenSTA

def time_cascade(work, domino_lib=DOMINO_LIB, **changes):
    sta = shutil.which("sta")
    assert sta, "sta (OpenSTA) is not on PATH"
    env = dict(os.environ, DOMINO_LIB=str(domino_lib))
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = str(value)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=work, env=env,
                            capture_output=True, text=True, timeout=300)
    (Path(work) / "sta.txt").write_text(result.stdout + result.stderr)
    return result


def report_of(work, domino_lib):
    assert os.environ.get("PDK_ROOT"), "$PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2"
    assert Path(domino_lib).is_file(), f"{domino_lib} does not exist"
    result = time_cascade(work, domino_lib)
    assert result.returncode == 0 and not result.stderr, result.stdout + result.stderr
    return result.stdout, parse_report(result.stdout)


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    return report_of(tmp_path_factory.mktemp("ours"), DOMINO_LIB)


@pytest.fixture(scope="module")
def combinational(tmp_path_factory):
    return report_of(tmp_path_factory.mktemp("combinational"), COMBINATIONAL_LIB)


# Report parsing

@dataclass
class Point:
    pin: str
    edge: str


@dataclass
class TimingPath:
    startpoint: str
    start_kind: str
    endpoint: str
    delay: str
    launch: str
    capture: str
    arrival: list
    required: list
    check: str
    slack: float
    met: bool

    def edges(self):
        return [(point.pin, point.edge) for point in self.arrival]


@dataclass
class Report:
    libraries: list
    setup: list
    clocks: dict
    paths: dict
    check_types: list
    worst_slack: float
    total_negative_slack: float


NUMBER = r"-?\d+\.\d+"
MARKER = re.compile(r"cascade: (begin|end) (\w+)")
NAMED = re.compile(r"(Startpoint|Endpoint): (\S+) \((.+)\)")
CLOCK_EDGE = re.compile(rf"(?:{NUMBER}\s+)+clock (\S+) \((rise|fall) edge\)")
POINT = re.compile(rf"(?:{NUMBER}\s+)+([\^v])\s+(\S+)\s+\([^)]+\)")
NOTE = re.compile(rf"(?:{NUMBER}\s+)+(?:[\^v]\s+)?(.+)")
SLACK = re.compile(rf"({NUMBER})\s+slack \((MET|VIOLATED)\)")
CLOCK_LINE = re.compile(r"pin (\S+) register_clock ([01]) clocks ?(.*)")
NOTES = {"clock source latency", "clock network delay", "clock network delay (propagated)",
         "clock network delay (ideal)", "clock reconvergence pessimism", "clock uncertainty",
         "input external delay", "output external delay", "data arrival time", "data required time"}
CHECKS = {"library setup time", "library hold time"}


def split_sections(text):
    sections = {}
    current = None
    lines = text.splitlines()
    if not lines or lines[-1] != "cascade: done":
        raise ReportError("the report does not end with 'cascade: done'")
    for number, line in enumerate(lines[:-1], 1):
        marker = MARKER.fullmatch(line)
        if current is None:
            if not marker or marker[1] != "begin":
                raise ReportError(f"line {number} lies outside any section: {line!r}")
            if marker[2] in sections:
                raise ReportError(f"section {marker[2]} appears twice")
            current = marker[2]
            sections[current] = []
        elif marker:
            if marker[1] != "end" or marker[2] != current:
                raise ReportError(f"line {number} does not close section {current}: {line!r}")
            current = None
        elif line.startswith("cascade: "):
            raise ReportError(f"line {number}: {line}")
        else:
            sections[current].append(line)
    if current is not None:
        raise ReportError(f"section {current} is not closed")
    missing = [name for name in SECTIONS if name not in sections]
    unknown = [name for name in sections if name not in SECTIONS]
    if missing or unknown:
        raise ReportError(f"sections missing {missing}, unknown {unknown}")
    return sections


def parse_path(lines, start):
    """Read one report_checks path from its Startpoint line; return it and the index after its slack line."""
    header = [line.strip() for line in lines[start:start + 4]]
    names = [NAMED.fullmatch(line) for line in header[:2]]
    if len(header) < 4 or not all(names) or [match[1] for match in names] != ["Startpoint", "Endpoint"] \
            or not header[2].startswith("Path Group: ") or header[3] not in ("Path Type: max", "Path Type: min"):
        raise ReportError(f"path header not understood at {header!r}")
    clocks, arrival, required, check = [], [], [], None
    part = arrival
    for index in range(start + 4, len(lines)):
        line = lines[index].strip()
        if not line or re.fullmatch(r"-+", line) or re.fullmatch(r"(?:\w+\s+)*Description", line):
            continue
        slack = SLACK.fullmatch(line)
        if slack:
            if part is not None or len(clocks) != 2 or check is None:
                raise ReportError(f"path to {names[1][2]} ends early")
            path = TimingPath(names[0][2], names[0][3], names[1][2], header[3].split()[-1],
                              clocks[0], clocks[1], arrival, required, check, float(slack[1]),
                              slack[2] == "MET")
            return path, index + 1
        clock = CLOCK_EDGE.fullmatch(line)
        point = POINT.fullmatch(line)
        note = NOTE.fullmatch(line)
        if part is None:
            if note and note[1] in ("data required time", "data arrival time"):
                continue
            raise ReportError(f"line not understood after the required time: {line!r}")
        if clock:
            clocks.append(f"{clock[1]} {clock[2]}")
        elif point:
            part.append(Point(point[2], point[1]))
        elif note and note[1] in CHECKS:
            check = note[1]
        elif note and note[1] in NOTES:
            if note[1] == "data arrival time":
                part = required
            elif note[1] == "data required time":
                part = None
        else:
            raise ReportError(f"line not understood in path to {names[1][2]}: {line!r}")
    raise ReportError(f"path to {names[1][2]} has no slack line")


def parse_paths(lines, others_allowed=False):
    """Read every path in lines; other blocks (slew, capacitance, pulse width) only where others_allowed."""
    text = [line for line in lines if line.strip()]
    if text == ["No paths found."]:
        return []
    paths = []
    index = 0
    while index < len(lines):
        if lines[index].startswith("Startpoint: "):
            path, index = parse_path(lines, index)
            paths.append(path)
        elif not lines[index].strip() or others_allowed:
            index += 1
        else:
            raise ReportError(f"line not understood: {lines[index]!r}")
    if not paths:
        raise ReportError("neither a path nor 'No paths found.'")
    return paths


def parse_report(text):
    sections = split_sections(text)

    libraries = []
    for line in sections["read"]:
        if not line.startswith("liberty "):
            raise ReportError(f"reading the design printed {line!r}")
        libraries.append(line.split(" ", 1)[1])

    clocks = {}
    for line in sections["clocks"]:
        match = CLOCK_LINE.fullmatch(line)
        if not match:
            raise ReportError(f"clock line not understood: {line!r}")
        clocks[match[1]] = (match[2] == "1", match[3].split())
    if sorted(clocks) != sorted(CLOCK_PINS):
        raise ReportError(f"clock lines name {sorted(clocks)}")

    paths = {name: parse_paths(sections[name]) for name in PATH_SECTIONS}
    check_types = parse_paths(sections["check_types"], others_allowed=True)

    figures = {}
    for line in sections["worst_setup"]:
        match = re.fullmatch(rf"(worst slack|tns) max ({NUMBER})", line)
        if not match:
            raise ReportError(f"slack line not understood: {line!r}")
        figures[match[1]] = float(match[2])
    if sorted(figures) != ["tns", "worst slack"]:
        raise ReportError(f"worst_setup gives {sorted(figures)}")

    return Report(libraries, sections["setup"], clocks, paths, check_types, figures["worst slack"],
                  figures["tns"])


# Findings, each a list of problems (empty when the point holds)

INPUT_ARCS = [("launch/Q", "^"), ("first/A", "^"), ("first/Z", "^"), ("second/A", "^"), ("second/Z", "^"),
              ("capture/D", "^")]
EVALUATE = [("first/CLK", "^"), ("first/Z", "^"), ("second/A", "^"), ("second/Z", "^"), ("capture/D", "^")]


def runs_through(path, steps):
    edges = path.edges()
    return any(edges[index:index + len(steps)] == steps for index in range(len(edges)))


def input_arc_problems(report):
    paths = report.paths["input_arcs"]
    if len(paths) != 1:
        return [f"{len(paths)} paths from launch through both input arcs to capture"]
    path = paths[0]
    problems = []
    if (path.startpoint, path.endpoint, path.delay, path.check) != ("launch", "capture", "max",
                                                                   "library setup time"):
        problems.append(f"path runs from {path.startpoint} to {path.endpoint} ({path.delay}, {path.check})")
    if not runs_through(path, INPUT_ARCS):
        problems.append(f"path does not run launch/Q, first A to Z, second A to Z, capture/D: {path.edges()}")
    if any(pin in ("first/CLK", "second/CLK") for pin, _ in path.edges()):
        problems.append("path passes an OR4's CLK pin")
    return problems


def rise_checks_at_second_input(report):
    return [path for name in ("second_input_setup", "second_input_rise_setup", "second_input_hold")
            for path in report.paths[name] if path.arrival and path.arrival[-1].edge == "^"]


def second_input_check_problems(report):
    problems = []
    for name, check in (("second_input_setup", "library setup time"), ("second_input_hold", "library hold time")):
        paths = report.paths[name]
        if not paths:
            problems.append(f"{name}: no check at second/A at all")
        for path in paths:
            if path.endpoint != "second" or path.arrival[-1].pin != "second/A" or path.check != check \
                    or path.required[-1].pin != "second/CLK":
                problems.append(f"{name}: a path from {path.startpoint} is not a {check} at second/A")
    if report.paths["second_input_rise_setup"]:
        problems.append("second_input_rise_setup: OpenSTA found rising data to check at second/A")
    for path in rise_checks_at_second_input(report):
        problems.append(f"rising second/A from {path.startpoint} ({path.launch}) is checked by "
                        f"{path.check} against {path.capture}")
    return problems


def setup_slack_problems(report):
    problems = []
    if report.worst_slack < 0:
        problems.append(f"worst setup slack {report.worst_slack} ns")
    if report.total_negative_slack != 0:
        problems.append(f"total negative setup slack {report.total_negative_slack} ns")
    paths = [path for name in PATH_SECTIONS for path in report.paths[name]] + report.check_types
    for path in paths:
        if path.delay == "max" and not path.met:
            problems.append(f"setup from {path.startpoint} to {path.endpoint} violated by {path.slack} ns")
    if not any(path.delay == "max" for path in report.check_types):
        problems.append("report_check_types shows no setup path")
    return problems


def clock_as_data_problems(report):
    problems = []
    for pin in ("first/CLK", "second/CLK"):
        register, clocks = report.clocks[pin]
        if not register or clocks != ["clk"]:
            problems.append(f"{pin} is {'' if register else 'not '}a register clock pin with clocks {clocks}")
    for pin in ("first/Z", "second/A", "second/Z"):
        if report.clocks[pin][1]:
            problems.append(f"{pin} carries clock {' '.join(report.clocks[pin][1])}")

    paths = [path for name in PATH_SECTIONS for path in report.paths[name]] + report.check_types
    for path in paths:
        if path.start_kind.startswith("clock source"):
            problems.append(f"a path starts at clock source {path.startpoint} and ends at {path.endpoint} "
                            f"({path.arrival[-1].pin if path.arrival else 'no pin'} {path.check})")

    evaluate = report.paths["first_evaluate"]
    if not evaluate:
        problems.append("no path starts at the first OR4's evaluate edge")
    for path in evaluate:
        if (path.startpoint, path.launch) != ("first", "clk' rise") or not runs_through(path, EVALUATE) \
                or (path.endpoint, path.capture) != ("capture", "clk rise"):
            problems.append(f"evaluate path from {path.startpoint} ({path.launch}) ends at {path.endpoint} "
                            f"({path.capture}) by {path.edges()}")
    return problems


# The cascade with our Liberty

def test_design_reads_our_liberty_without_warnings(ours):
    _, report = ours
    assert Path(report.libraries[-1]).samefile(DOMINO_LIB)
    assert report.setup == [], "\n".join(report.setup)


def test_launch_to_capture_runs_through_both_input_arcs(ours):
    text, report = ours
    assert input_arc_problems(report) == [], text


def test_second_input_has_only_fall_checks(ours):
    text, report = ours
    assert second_input_check_problems(report) == [], text
    assert all(path.arrival[-1].edge == "v" for path in report.paths["second_input_setup"])


def test_worst_setup_slack_is_met(ours):
    text, report = ours
    assert setup_slack_problems(report) == [], text


def test_first_evaluate_reaches_second_input_as_data_not_as_clock(ours):
    # OpenSTA takes each OR4 for an edge-triggered register on clk', so the first OR4's evaluate
    # launches at first/CLK, carries no clock into first/Z, and runs through the second's A to Z
    # to the capturing flip-flop, with no check at second/A on the way.
    text, report = ours
    assert clock_as_data_problems(report) == [], text


# The rejected form, which the findings must catch

def test_combinational_clock_form_is_caught(combinational):
    text, report = combinational
    assert input_arc_problems(report) == [], text

    rising = rise_checks_at_second_input(report)
    assert any(path.startpoint == "launch" and path.capture == "clk' rise" and path.check == "library setup time"
               and path.required[-1].pin == "second/CLK" for path in rising), text
    assert "second_input_rise_setup: OpenSTA found rising data to check at second/A" in \
        second_input_check_problems(report)

    problems = clock_as_data_problems(report)
    assert "first/CLK is not a register clock pin with clocks ['clk']" in problems
    assert "first/Z carries clock clk" in problems
    assert any(problem.startswith("a path starts at clock source clk and ends at second (second/A")
               for problem in problems), problems
    assert "no path starts at the first OR4's evaluate edge" in problems


# Garbled and cut reports

def without_section(text, name):
    return re.sub(rf"cascade: begin {name}\n.*?cascade: end {name}\n", "", text, flags=re.S)


@pytest.mark.parametrize("name", SECTIONS)
def test_report_without_a_section_fails(ours, name):
    text, _ = ours
    garbled = without_section(text, name)
    assert garbled != text
    with pytest.raises(ReportError, match=f"sections missing \\['{name}'\\]"):
        parse_report(garbled)


def cut_slack_line(text):
    return re.sub(r"\n *-?\d+\.\d+ +slack \(MET\)\n", "\n", text, count=1)


def emptied(text, name):
    return re.sub(rf"(cascade: begin {name}\n).*?(cascade: end {name})", r"\1\2", text, flags=re.S)


GARBLES = {
    "empty": lambda text: "",
    "no closing marker": lambda text: text.replace("cascade: done\n", ""),
    "section left open": lambda text: text.replace("cascade: end clocks\n", ""),
    "line outside sections": lambda text: "Warning: a stray line\n" + text,
    "warning while reading": lambda text: text.replace(
        "cascade: end read", "Warning: domino.lib line 12, unknown attribute.\ncascade: end read"),
    "script error": lambda text: text.replace("cascade: end setup", "cascade: error stop\ncascade: end setup"),
    "section twice": lambda text: text.replace("cascade: begin worst_setup", "cascade: begin clocks", 1),
    "clock line": lambda text: text.replace("pin first/Z register_clock", "pin first/Z clocked"),
    "clock pin missing": lambda text: re.sub(r"pin second/Z .*\n", "", text),
    "no paths and no notice": lambda text: text.replace("No paths found.", ""),
    "path section empty": lambda text: emptied(text, "input_arcs"),
    "slack line cut": cut_slack_line,
    "unknown check": lambda text: text.replace("library setup time", "library jitter time", 1),
    "unknown note": lambda text: text.replace("data arrival time", "data arrival", 1),
    "path type": lambda text: text.replace("Path Type: max", "Path Type: most", 1),
    "worst slack": lambda text: re.sub(r"worst slack max \S+", "worst slack max many", text),
    "total negative slack missing": lambda text: re.sub(r"tns max \S+\n", "", text),
}


@pytest.mark.parametrize("garble", GARBLES.values(), ids=GARBLES.keys())
def test_garbled_report_fails(ours, garble):
    text, _ = ours
    garbled = garble(text)
    assert garbled != text
    with pytest.raises(ReportError):
        parse_report(garbled)


@pytest.mark.parametrize("worst, tns, holds", [("-0.001", "-0.001", False), ("0.000", "0.000", True)])
def test_worst_slack_just_past_zero_fails(ours, worst, tns, holds):
    text, _ = ours
    edited = re.sub(r"worst slack max \S+", f"worst slack max {worst}", text)
    edited = re.sub(r"tns max \S+", f"tns max {tns}", edited)
    problems = setup_slack_problems(parse_report(edited))
    assert (problems == []) == holds, problems


# Tools and kit

def test_missing_kit_root_fails(tmp_path):
    result = time_cascade(tmp_path, PDK_ROOT=None)
    assert result.stdout.splitlines() == ["cascade: error $PDK_ROOT is not set; point it at the folder that "
                                          "holds ihp-sg13g2"]
    assert result.returncode == 1


def test_wrong_kit_root_fails(tmp_path):
    result = time_cascade(tmp_path, PDK_ROOT=tmp_path / "nokit")
    assert result.stdout.startswith(f"cascade: error {tmp_path / 'nokit'}/ihp-sg13g2/")
    assert result.returncode == 1


def test_missing_liberty_fails(tmp_path):
    missing = tmp_path / "domino_typ_1p20V_25C.lib"
    result = time_cascade(tmp_path, missing)
    assert result.stdout.splitlines() == [f"cascade: error {missing} does not exist"]
    assert result.returncode == 1


def test_liberty_warning_fails(tmp_path):
    odd = tmp_path / "odd.lib"
    odd.write_text(COMBINATIONAL_LIB.read_text().replace('related_pin : "A";', 'related_pin : "E";'))
    result = time_cascade(tmp_path, odd)
    assert "port E not found" in result.stdout, result.stdout
    with pytest.raises(ReportError, match="reading the design printed"):
        parse_report(result.stdout)


def test_cut_liberty_fails(tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_text(COMBINATIONAL_LIB.read_text()[:2000])
    result = time_cascade(tmp_path, cut)
    assert result.returncode == 1
    with pytest.raises(ReportError, match="does not end"):
        parse_report(result.stdout)
