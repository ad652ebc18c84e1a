#!/usr/bin/env python3
"""Check the every-cell block's clock after clock-tree synthesis (R10)."""

import argparse
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from liberty_file import LibertyError, read_liberty  # noqa: E402

CLOCK = "CLK"
OUTPUT = "Z"
PASS = "CTS PASS"
FAIL = "CTS FAIL"

HOLD_KEYS = ("hold_slack_ns", "endpoint")
PIN_KEYS = ("clk_pin", "cell", "rise_arrival_ns", "fall_arrival_ns", "slew_ns", "z_hold_slack_ns",
            "capture_clock_ns", "register_clock", "clock")
NO_CLOCK = "none"
NUMBER = re.compile(r"-?\d+(\.\d+)?")
INFINITE = ("inf", "-inf", "infinity", "-infinity")

# The template variables that stand for the slew of the related pin, by the group that holds the table
SLEW_VARIABLES = {
    "timing": {"input_net_transition", "related_pin_transition"},
    "internal_power": {"input_transition_time"},
}
TEMPLATE_KINDS = {"timing": "lu_table_template", "internal_power": "power_lut_template"}


class CheckError(Exception):
    """A fault that stops the check; the message goes into the report as it is."""


@dataclass
class Sink:
    pin: str
    cell: str
    rise_arrival: Decimal
    fall_arrival: Decimal
    slew: Decimal
    z_hold_slack: Decimal
    capture_clock: Decimal
    register_clock: bool
    clock: str

    @property
    def output(self):
        return self.pin[:-len(CLOCK)] + OUTPUT


@dataclass
class Report:
    path: Path
    hold_slack: Decimal
    endpoint: str
    sinks: list


@dataclass
class Library:
    path: Path
    group: object
    templates: dict


def say(line):
    print(line, flush=True)


# Reading the report

def keyed(words, keys):
    return len(words) == 2 * len(keys) and tuple(words[0::2]) == keys


def value(word, key, where):
    if NUMBER.fullmatch(word):
        return Decimal(word)
    if word.lower() in INFINITE:
        raise CheckError(f"{where}: {key} is {word}, which OpenSTA gives a pin that no timed path reaches")
    raise CheckError(f"{where}: {key} {word} is not a number")


def read_report(given):
    path = Path(given)
    if not path.is_file():
        raise CheckError(f"report {path} does not exist")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"report {path} does not read: {error}")

    hold = None
    sinks = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if ended:
            raise CheckError(f"{where}: line after end: {line.strip() or '(blank)'}")
        if words == ["end"]:
            ended = True
        elif keyed(words, HOLD_KEYS):
            if hold:
                raise CheckError(f"{where}: a second hold_slack_ns line")
            hold = value(words[1], words[0], where), words[3]
        elif keyed(words, PIN_KEYS) and words[1].endswith("/" + CLOCK):
            pin = words[1]
            if pin in sinks:
                raise CheckError(f"{where}: pin {pin} is listed twice")
            numbers = [value(word, key, where) for key, word in zip(words[4:14:2], words[5:14:2])]
            if words[15] not in ("0", "1"):
                raise CheckError(f"{where}: register_clock {words[15]} is neither 0 nor 1")
            sinks[pin] = Sink(pin, words[3], *numbers, words[15] == "1", words[17])
        else:
            raise CheckError(f"{where}: unparsed line: {line.strip() or '(blank)'}")

    # OpenROAD writes the end line last, so a report without it was cut short.
    if not ended:
        raise CheckError(f"report {path} has no end line, so it is cut short")
    if not hold:
        raise CheckError(f"report {path} has no hold_slack_ns line")
    if not sinks:
        raise CheckError(f"report {path} has no clk_pin line")
    return Report(path, *hold, list(sinks.values()))


# Reading the Liberty files

def read_library(given):
    path = Path(given)
    if not path.is_file():
        raise CheckError(f"Liberty {path} does not exist")
    try:
        group = read_liberty(path)
    except (LibertyError, OSError, UnicodeDecodeError) as error:
        raise CheckError(f"Liberty {path} does not read: {error}")
    templates = {kind: {} for kind in TEMPLATE_KINDS.values()}
    for template in group.groups:
        if template.kind in templates:
            if template.name in templates[template.kind]:
                raise CheckError(f"Liberty {path} defines {template.kind} {template.name} twice")
            templates[template.kind][template.name] = template
    return Library(path, group, templates)


def pins(group):
    for child in group.groups:
        if child.kind == "pin":
            yield child
        elif child.kind in ("bus", "bundle"):
            yield from pins(child)


def clock_tables(cell):
    """Each table of a timing or internal_power group that belongs to CLK, with its pin and group."""
    for pin in pins(cell):
        names = [name.strip() for name in pin.name.split(",")]
        for owner in pin.groups:
            if owner.kind not in SLEW_VARIABLES:
                continue
            related = owner.attributes.get("related_pin", "").split()

            # An internal_power group without a related pin takes the slew of its own pin.
            if owner.kind == "internal_power" and not related:
                related = names
            if CLOCK not in related:
                continue
            for table in owner.groups:
                if table.name and table.name != "scalar":
                    yield pin, owner, table


def axis(text, where):
    try:
        entries = [Decimal(item) for item in text.split(",")]
    except InvalidOperation:
        raise CheckError(f"{where} holds {text!r}") from None
    if not all(entry.is_finite() for entry in entries):
        raise CheckError(f"{where} holds {text!r}")
    return min(entries), max(entries)


def clock_axes(library, cell):
    axes = []
    for pin, owner, table in clock_tables(cell):
        where = f"Liberty {library.path}: cell {cell.name} pin {pin.name} {owner.kind} {table.kind}"
        template = library.templates[TEMPLATE_KINDS[owner.kind]].get(table.name)
        if template is None:
            raise CheckError(f"{where} names template {table.name}, which the library does not define")
        for number in (1, 2, 3):
            variable = template.attributes.get(f"variable_{number}")
            if variable not in SLEW_VARIABLES[owner.kind]:
                continue
            key = f"index_{number}"
            holder = table if key in table.attributes else template
            if key not in holder.attributes:
                raise CheckError(f"{where} has no {key} for {variable}")
            if not isinstance(holder.attributes[key], list) or len(holder.attributes[key]) != 1:
                raise CheckError(f"{where}: unparsed {key}")
            axes.append(axis(holder.attributes[key][0], f"{where} {key}"))
    return axes


def slew_range(cell_name, libraries):
    """The slews of CLK that every table of the cell covers, from the largest minimum to the smallest maximum
    of their axes, and a fault if there is none. A cell in several of the files must fit the tables of each."""
    cells = [(library, cell) for library in libraries for cell in library.group.children("cell", cell_name)]
    if not cells:
        return None, f"cell {cell_name} is in no Liberty file given"
    axes = [found for library, cell in cells for found in clock_axes(library, cell)]
    if not axes:
        return None, f"cell {cell_name} has no table indexed by the slew of {CLOCK}"
    low = max(low for low, _ in axes)
    high = min(high for _, high in axes)
    if low > high:
        return None, f"cell {cell_name} has no {CLOCK} slew inside all its tables ({low} to {high} ns)"
    return (low, high), None


# The check

def check(report_path, liberty_paths):
    report = read_report(report_path)
    if not liberty_paths:
        raise CheckError("no Liberty file given")
    libraries = [read_library(path) for path in liberty_paths]

    failures = []
    if report.hold_slack < 0:
        failures.append(f"hold slack {report.hold_slack} ns at {report.endpoint} is negative")

    ranges = {}
    for sink in report.sinks:
        if sink.cell not in ranges:
            ranges[sink.cell], fault = slew_range(sink.cell, libraries)
            if fault:
                failures.append(fault)

    for sink in report.sinks:
        if sink.clock == NO_CLOCK:
            failures.append(f"no clock reaches {sink.pin}")
        elif not sink.register_clock:
            failures.append(f"{sink.pin} is not a register clock pin, so clock-tree synthesis does not take it "
                            f"as a sink")
        if sink.z_hold_slack < 0:
            failures.append(f"hold slack {sink.z_hold_slack} ns at {sink.output} is negative, so the precharge "
                            f"reaches the capture flip-flop inside its hold window")
        limits = ranges[sink.cell]
        if limits and not limits[0] <= sink.slew <= limits[1]:
            failures.append(f"slew {sink.slew} ns at {sink.pin} is outside the range {limits[0]} to {limits[1]} ns "
                            f"of {sink.cell}")

    if failures:
        for failure in failures:
            say(failure)
        return False

    earliest = min(report.sinks, key=lambda sink: sink.rise_arrival)
    latest = max(report.sinks, key=lambda sink: sink.rise_arrival)
    steepest = max(report.sinks, key=lambda sink: sink.slew)
    closest = min(report.sinks, key=lambda sink: sink.z_hold_slack)
    low, high = ranges[steepest.cell]
    say(f"report {report.path}: {len(report.sinks)} domino {CLOCK} pins")
    say(f"hold slack worst {report.hold_slack} ns at {report.endpoint}")
    say(f"{CLOCK} rise arrival {earliest.rise_arrival} to {latest.rise_arrival} ns")
    say(f"{CLOCK} slew greatest {steepest.slew} ns at {steepest.pin}, range {low} to {high} ns")
    say(f"{OUTPUT} hold slack least {closest.z_hold_slack} ns at {closest.output}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the every-cell block's report after clock-tree synthesis for hold slack and for the "
                    "slew at each domino CLK pin against the Liberty tables.")
    parser.add_argument("report", help="the report that cts_report.tcl writes")
    parser.add_argument("--liberty", action="append", default=[], metavar="FILE",
                        help="a Liberty file that holds domino cells of the report; give it once for each file")
    args = parser.parse_args(argv)
    try:
        passed = check(args.report, args.liberty)
    except CheckError as error:
        say(f"error: {error}")
        passed = False
    say(PASS if passed else FAIL)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
