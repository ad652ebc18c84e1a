import importlib.util
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest
from liberty_file import read_liberty

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "blocks" / "every_cell" / "check_cts.py"
CASES = REPO / "tests" / "cases" / "cts_report"
# build/block/cts_report.txt as `make block` writes it with domino_or4_fdl_1 at 10 sites
REAL = CASES / "every_cell.txt"
AXES = CASES / "clock_axes.lib"
LIBERTY = REPO / "lib" / "domino_typ_1p20V_25C.lib"
OR4 = "domino_or4_fdl_1"
STEP = Decimal("0.0001")

spec = importlib.util.spec_from_file_location("check_cts", SCRIPT)
check_cts = importlib.util.module_from_spec(spec)
sys.modules["check_cts"] = check_cts
spec.loader.exec_module(check_cts)


def check(capsys, report, *liberties):
    options = [word for path in liberties or (LIBERTY,) for word in ("--liberty", str(path))]
    returncode = check_cts.main([str(report), *options])
    return returncode, capsys.readouterr().out.splitlines()


def hold_line(slack="0.2203", endpoint="launch_reg_18/D"):
    return f"hold_slack_ns {slack} endpoint {endpoint}"


def pin_line(instance="domino_or4_fdl_1_0", cell=OR4, rise="1.2271", slew="0.0324", z_slack="0.2561",
             register_clock="1", clock="core_clock"):
    return (f"clk_pin {instance}/CLK cell {cell} rise_arrival_ns {rise} fall_arrival_ns 0.2672 "
            f"slew_ns {slew} z_hold_slack_ns {z_slack} capture_clock_ns 0.2276 register_clock {register_clock} "
            f"clock {clock}")


def write(tmp_path, *lines):
    path = tmp_path / "cts.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def report(tmp_path, *pins, hold=None):
    return write(tmp_path, hold or hold_line(), *(pins or (pin_line(),)), "end")


# The real report

def test_the_real_report_passes_from_another_folder(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(REAL), "--liberty", str(LIBERTY)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        f"report {REAL}: 8 domino CLK pins",
        "hold slack worst 0.2177 ns at launch_reg_14/D",
        "CLK rise arrival 1.2195 to 1.2243 ns",
        "CLK slew greatest 0.0327 ns at domino_or4_fdl_1_4/CLK, range 0.0186 to 0.3294 ns",
        "Z hold slack least 0.2384 ns at domino_or4_fdl_1_1/Z",
        "CTS PASS",
    ]


# Hold slack

@pytest.mark.parametrize("slack, passed", [("-0.0001", False), ("0.0000", True), ("0.0001", True)])
def test_a_negative_worst_hold_slack_fails(capsys, tmp_path, slack, passed):
    returncode, lines = check(capsys, report(tmp_path, hold=hold_line(slack)))
    if passed:
        assert (returncode, lines[-1]) == (0, "CTS PASS")
        assert f"hold slack worst {slack} ns at launch_reg_18/D" in lines
    else:
        assert (returncode, lines) == (1, [f"hold slack {slack} ns at launch_reg_18/D is negative", "CTS FAIL"])


@pytest.mark.parametrize("slack, passed", [("-0.0001", False), ("0.0000", True), ("0.0001", True)])
def test_a_negative_z_hold_slack_fails(capsys, tmp_path, slack, passed):
    returncode, lines = check(capsys, report(tmp_path, pin_line(z_slack=slack)))
    if passed:
        assert (returncode, lines[-1]) == (0, "CTS PASS")
        assert f"Z hold slack least {slack} ns at domino_or4_fdl_1_0/Z" in lines
    else:
        assert (returncode, lines) == (1, [
            f"hold slack {slack} ns at domino_or4_fdl_1_0/Z is negative, so the precharge reaches the capture "
            f"flip-flop inside its hold window",
            "CTS FAIL",
        ])


def test_each_failure_has_its_own_line(capsys, tmp_path):
    path = report(tmp_path, pin_line("domino_or4_fdl_1_0", z_slack="-0.0100"),
                  pin_line("domino_or4_fdl_1_1", slew="0.4000"), hold=hold_line("-0.0200"))
    returncode, lines = check(capsys, path)
    assert (returncode, lines) == (1, [
        "hold slack -0.0200 ns at launch_reg_18/D is negative",
        "hold slack -0.0100 ns at domino_or4_fdl_1_0/Z is negative, so the precharge reaches the capture "
        "flip-flop inside its hold window",
        f"slew 0.4000 ns at domino_or4_fdl_1_1/CLK is outside the range 0.0186 to 0.3294 ns of {OR4}",
        "CTS FAIL",
    ])


# Slew against the Liberty's axes

# The committed Liberty's constraint tables narrow the range to their related_pin_transition axis. In the
# made-up cells a different table sets each end, once each way round, and a table's own index overrides
# its template's.
RANGES = {
    OR4: ("0.0186", "0.3294"),
    "axes_power_low": ("0.05", "0.3"),
    "axes_timing_low": ("0.05", "0.6"),
    "axes_output_power": ("0.02", "0.4"),
}


def slew_cases():
    cases = []
    for cell, (low, high) in RANGES.items():
        low, high = Decimal(low), Decimal(high)
        cases += [(cell, low - STEP, False), (cell, low, True), (cell, high, True), (cell, high + STEP, False)]
    return cases


@pytest.mark.parametrize("cell, slew, passed", slew_cases())
def test_a_slew_outside_the_tables_fails(capsys, tmp_path, cell, slew, passed):
    low, high = RANGES[cell]
    returncode, lines = check(capsys, report(tmp_path, pin_line(cell=cell, slew=slew)), LIBERTY, AXES)
    if passed:
        assert (returncode, lines[-1]) == (0, "CTS PASS")
        assert f"CLK slew greatest {slew} ns at domino_or4_fdl_1_0/CLK, range {low} to {high} ns" in lines
    else:
        assert (returncode, lines) == (1, [
            f"slew {slew} ns at domino_or4_fdl_1_0/CLK is outside the range {low} to {high} ns of {cell}",
            "CTS FAIL",
        ])


# The summary

@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_names_the_worst_pins_in_either_order(capsys, tmp_path, order):
    pins = [pin_line("first", rise="1.3000", slew="0.0500", z_slack="0.2000"),
            pin_line("second", rise="1.2000", slew="0.0400", z_slack="0.1000")]
    returncode, lines = check(capsys, report(tmp_path, *pins[::order]))
    assert (returncode, lines[1:]) == (0, [
        "hold slack worst 0.2203 ns at launch_reg_18/D",
        "CLK rise arrival 1.2000 to 1.3000 ns",
        "CLK slew greatest 0.0500 ns at first/CLK, range 0.0186 to 0.3294 ns",
        "Z hold slack least 0.1000 ns at second/Z",
        "CTS PASS",
    ])


# The clock at each domino CLK pin

def test_a_pin_that_is_not_a_sink_fails(capsys, tmp_path):
    returncode, lines = check(capsys, report(tmp_path, pin_line(register_clock="0")))
    assert (returncode, lines) == (1, [
        "domino_or4_fdl_1_0/CLK is not a register clock pin, so clock-tree synthesis does not take it as a sink",
        "CTS FAIL"])


def test_a_pin_that_no_clock_reaches_fails(capsys, tmp_path):
    returncode, lines = check(capsys, report(tmp_path, pin_line(register_clock="0", clock="none")))
    assert (returncode, lines) == (1, ["no clock reaches domino_or4_fdl_1_0/CLK", "CTS FAIL"])


# Faults that stop the check

def bad_reports():
    pin = pin_line()
    garbled = pin.replace(" cell ", " kind ")
    data_pin = pin.replace("/CLK", "/A")
    return {
        "garbled": ([hold_line(), garbled, "end"], f"{{path}}:2: unparsed line: {garbled}"),
        "blank": ([hold_line(), "", pin, "end"], "{path}:2: unparsed line: (blank)"),
        "not a clock pin": ([hold_line(), data_pin, "end"], f"{{path}}:2: unparsed line: {data_pin}"),
        "bad number": ([hold_line(), pin.replace("0.0324", "0.03.24"), "end"],
                       "{path}:2: slew_ns 0.03.24 is not a number"),
        "untimed pin": ([hold_line(), pin.replace("0.2561", "inf"), "end"],
                        "{path}:2: z_hold_slack_ns is inf, which OpenSTA gives a pin that no timed path reaches"),
        "bad register_clock": ([hold_line(), pin.replace("register_clock 1", "register_clock yes"), "end"],
                               "{path}:2: register_clock yes is neither 0 nor 1"),
        "truncated": ([hold_line(), pin], "report {path} has no end line, so it is cut short"),
        "line after end": ([hold_line(), pin, "end", pin], f"{{path}}:4: line after end: {pin}"),
        "no hold line": ([pin, "end"], "report {path} has no hold_slack_ns line"),
        "second hold line": ([hold_line(), hold_line(), pin, "end"], "{path}:2: a second hold_slack_ns line"),
        "no clk_pin line": ([hold_line(), "end"], "report {path} has no clk_pin line"),
        "duplicate pin": ([hold_line(), pin, pin, "end"], "{path}:3: pin domino_or4_fdl_1_0/CLK is listed twice"),
    }


@pytest.mark.parametrize("case", list(bad_reports()))
def test_a_bad_report_fails_with_the_file_named(capsys, tmp_path, case):
    lines, message = bad_reports()[case]
    path = write(tmp_path, *lines)
    assert check(capsys, path) == (1, [f"error: {message.format(path=path)}", "CTS FAIL"])


def test_a_missing_report_fails_with_the_file_named(capsys, tmp_path):
    path = tmp_path / "absent.txt"
    assert check(capsys, path) == (1, [f"error: report {path} does not exist", "CTS FAIL"])


def test_a_missing_liberty_fails_with_the_file_named(capsys, tmp_path):
    path = tmp_path / "absent.lib"
    assert check(capsys, REAL, LIBERTY, path) == (1, [f"error: Liberty {path} does not exist", "CTS FAIL"])


def test_no_liberty_fails(capsys):
    assert check_cts.main([str(REAL)]) == 1
    assert capsys.readouterr().out.splitlines() == ["error: no Liberty file given", "CTS FAIL"]


def test_an_unreadable_liberty_fails_with_the_file_named(capsys, tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text(LIBERTY.read_text().replace("pin (CLK) {", "pin (CLK) ", 1))
    returncode, lines = check(capsys, REAL, path)
    assert returncode == 1
    assert lines[0].startswith(f"error: Liberty {path} does not read: ")
    assert lines[1:] == ["CTS FAIL"]


def test_a_table_of_an_undefined_template_fails_with_the_file_named(capsys, tmp_path):
    path = tmp_path / "orphan.lib"
    path.write_text(LIBERTY.read_text().replace("rise_power (energy_5) {", "rise_power (energy_7) {", 1))
    returncode, lines = check(capsys, REAL, path)
    assert (returncode, lines) == (1, [
        f"error: Liberty {path}: cell {OR4} pin CLK internal_power rise_power names template energy_7, "
        f"which the library does not define",
        "CTS FAIL",
    ])


# Cells the Liberty cannot place

def test_a_cell_missing_from_the_liberty_fails_with_the_cell_named(capsys, tmp_path):
    path = report(tmp_path, pin_line(), pin_line("stranger_0", cell="domino_and9_1"))
    returncode, lines = check(capsys, path)
    assert (returncode, lines) == (1, ["cell domino_and9_1 is in no Liberty file given", "CTS FAIL"])


def test_a_cell_without_a_table_on_the_clock_slew_fails_with_the_cell_named(capsys, tmp_path):
    returncode, lines = check(capsys, report(tmp_path, pin_line(cell="axes_unindexed")), AXES)
    assert (returncode, lines) == (1, ["cell axes_unindexed has no table indexed by the slew of CLK", "CTS FAIL"])


# Hand calculations on the block's report

HALF_PERIOD = Decimal("1.0")  # constraint.sdc: 2.0 ns


def interpolate(axis, point):
    """The bracketing pair of an axis and the weight of the upper one."""
    upper = next(number for number, entry in enumerate(axis) if entry >= point) or 1
    return upper - 1, upper, (point - axis[upper - 1]) / (axis[upper] - axis[upper - 1])


def table_value(table, slew, load):
    rows = table.rows()
    low_row, high_row, row_weight = interpolate(table.index(1), slew)
    low_column, high_column, column_weight = interpolate(table.index(2), load)
    low = rows[low_row][low_column] + column_weight * (rows[low_row][high_column] - rows[low_row][low_column])
    high = rows[high_row][low_column] + column_weight * (rows[high_row][high_column] - rows[high_row][low_column])
    return low + row_weight * (high - low)


def test_domino_clock_edges_are_half_a_period_apart():
    # The domino CLK is the inverted block clock, so it rises half a period after it falls, give or take the
    # difference between its inverter's two delays.
    for sink in check_cts.read_report(REAL).sinks:
        assert abs(sink.rise_arrival - sink.fall_arrival - HALF_PERIOD) < Decimal("0.05"), sink.pin


def test_z_hold_slack_matches_a_hand_calculation():
    # The precharge edge reaches D at the CLK fall plus the OR4's CLK to Z fall, from our Liberty at the pin's
    # slew and 2.7 fF (the flip-flop's D, 1.7 fF, and about 1 fF of wire). It must come after the capture
    # clock plus the hold time, -0.0318 ns in the kit's sg13g2_dfrbp_1 table for D falling at the smallest
    # slews.
    library = read_liberty(LIBERTY)
    cell = library.child("cell", OR4)
    timing = cell.child("pin", "Z").child("timing", related_pin="CLK", timing_type="falling_edge")
    table = timing.child("cell_fall")
    for sink in check_cts.read_report(REAL).sinks:
        delay = table_value(table, float(sink.slew), 0.0027)
        expected = float(sink.fall_arrival) + delay - float(sink.capture_clock) + 0.0318
        assert abs(expected - float(sink.z_hold_slack)) < 0.02, (sink.pin, expected)


def test_clock_slew_matches_a_hand_calculation():
    # ORFS gives each domino CLK pin its own sg13g2_inv_1, loaded by the pin's 3.6 fF and about 1 fF of wire.
    # The kit's rise_transition of sg13g2_inv_1 at 4.6 fF, read linearly between its 1 fF and 23.4 fF
    # columns, runs from 0.027 ns to 0.042 ns over input slews of 0.0186 ns to 0.0966 ns, widened here by
    # a tenth each way.
    for sink in check_cts.read_report(REAL).sinks:
        assert Decimal("0.024") <= sink.slew <= Decimal("0.047"), sink.pin
