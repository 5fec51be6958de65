import functools
import math
import os
import re
import string
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from judcel.characterize.__main__ import corners
from judcel.characterize.vtp import agree, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIBRARY = ROOT / "build" / "lib" / "judcel__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "judcel_dcvsl_and4_1.spice"
CELL = "judcel_dcvsl_and4_1"
CORNER = corners()["tt"]
VDD = CORNER.vdd
SECONDS = 120

GRID_POINT = 2
OUT_VECTORS = [f"{code:04b}" for code in range(15)]
REVIEW_LOAD = 0.014
PUSH_OUT = 0.10

MEASUREMENTS = "Measurements for Transient Analysis"

# A figure line, with the trigger and target times or the time of a minimum after it
FIGURE = re.compile(r"(\w+)\s*=\s*(\S+)(?:\s+(?:targ|trig|at)=\s*\S+)*$")


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; build it first")
    return path


@functools.cache
def dcvsl():
    parsed = parse_liberty(built(LIBRARY).read_text())
    cells = {str(cell.args[0]).strip('"'): cell for cell in parsed.get_groups("cell")}
    if CELL not in cells:
        pytest.fail(f"{LIBRARY} has no cell {CELL}")
    return cells[CELL]


def arc(cell, output):
    return cell.get_group("pin", output).get_group("timing")


def constraint(cell, pin, kind, edge):
    found = [group for group in cell.get_group("pin", pin).get_groups("timing")
             if str(group["timing_type"]).strip('"') == kind and str(group["related_pin"]).strip('"') == "CLK"]
    if len(found) != 1:
        pytest.fail(f"{CELL} pin {pin} has {len(found)} {kind} groups against CLK, not one")
    return float(found[0].get_group(f"{edge}_constraint").get_array("values")[0][0])


def figures(printed, names):
    """Each named figure exactly once, on a line that reads whole."""
    # The operating point table above the measurements lists nodes that share the figures' names
    sections = printed.split(MEASUREMENTS)
    if len(sections) != 2:
        pytest.fail(f"{len(sections) - 1} measurement sections in the output:\n{printed[-3000:]}")
    found = {}
    for line in sections[1].splitlines():
        text = line.strip()
        name = re.split(r"[\s=]", text, maxsplit=1)[0]
        if name not in names:
            continue
        match = FIGURE.match(text)
        if not match:
            pytest.fail(f"unparsed figure line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            pytest.fail(f"unparsed value in {line!r}")
        if not math.isfinite(value):
            pytest.fail(f"{name} is {value}")
        if name in found:
            pytest.fail(f"{name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"no {', '.join(missing)} in the output:\n{printed[-3000:]}")
    return found


def simulate(folder, case, names, **values):
    deck = folder / case
    deck.write_text(string.Template((CASES / case).read_text()).substitute(
        PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), NETLIST=built(NETLIST), **values))
    try:
        # ngspice reads .spiceinit from its folder; without it the run takes two threads
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                timeout=SECONDS, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        pytest.fail(f"{case} gave no answer within {SECONDS} s")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return figures(result.stdout, names)


# Figure lines

PRINTED = f"""
Node                                   Voltage
out_held                                   1.8

  {MEASUREMENTS}

fall_0000           =  1.944502e-10 targ=  2.534937e-08 trig=  2.515492e-08
out_held            =  1.481885e-06
lowest_out_held     =  1.784085e+00 at=  2.828721e-08
"""
PRINTED_NAMES = ["fall_0000", "out_held", "lowest_out_held"]


def test_figures_read_back():
    assert figures(PRINTED, PRINTED_NAMES) == {"fall_0000": 1.944502e-10, "out_held": 1.481885e-06,
                                               "lowest_out_held": 1.784085}


@pytest.mark.parametrize("printed, message", [
    (PRINTED.replace("1.944502e-10", "failed"), "unparsed value"),
    (PRINTED.replace(" at=", " when="), "unparsed figure line"),
    (PRINTED + "out_held = 2e-6\n", "printed twice"),
    (PRINTED.replace("lowest_out_held", "lowest_out_late"), "no lowest_out_held"),
    (PRINTED.replace(MEASUREMENTS, "Transient"), "0 measurement sections"),
], ids=["failed", "extra_field", "twice", "missing", "no_section"])
def test_figures_garbled(printed, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        figures(printed, PRINTED_NAMES)


@pytest.fixture(scope="module")
def droop_limit(tmp_path_factory):
    return VDD - agree(measure(CORNER, tmp_path_factory.mktemp("vtp"))).constant_current


# Delays at one grid point

@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    cell = dcvsl()
    fall = arc(cell, "OUT").get_group("cell_fall")
    other = arc(cell, "OUTB").get_group("cell_fall")
    slews = fall.get_array("index_1")[0]
    assert list(other.get_array("index_1")[0]) == list(slews)

    # Each output carries its own load index at the same column, as in the characteriser's grid
    names = [f"{edge}_{vector}" for edge in ("fall", "rise") for vector in OUT_VECTORS + ["1111"]]
    return simulate(tmp_path_factory.mktemp("delay"), "dcvsl_delay.sp", names, CLOCK_SLEW=slews[GRID_POINT],
                    LOAD_OUT=fall.get_array("index_2")[0][GRID_POINT],
                    LOAD_OUTB=other.get_array("index_2")[0][GRID_POINT])


@pytest.mark.parametrize("output, edge, table", [
    ("OUT", "fall", "cell_fall"), ("OUT", "rise", "cell_rise"),
    ("OUTB", "fall", "cell_fall"), ("OUTB", "rise", "cell_rise")])
def test_delay_at_grid_point(delays, output, edge, table):
    vectors = OUT_VECTORS if output == "OUT" else ["1111"]
    slowest = max(delays[f"{edge}_{vector}"] for vector in vectors) * 1e9
    expected = arc(dcvsl(), output).get_group(table).get_array("values")[GRID_POINT][GRID_POINT]

    assert slowest == pytest.approx(expected, rel=0.02)


# Data moving while CLK is high, and at the CLK fall

@pytest.fixture(scope="module")
def nochange(tmp_path_factory):
    cell = dcvsl()
    slews = arc(cell, "OUT").get_group("cell_fall").get_array("index_1")[0]
    names = ["out_late", "outb_late", "out_held", "outb_held",
             "out_trailing_rise", "outb_trailing_rise", "lowest_outb_trailing_rise",
             "out_trailing_fall", "outb_trailing_fall", "lowest_out_trailing_fall"]
    return simulate(tmp_path_factory.mktemp("nochange"), "dcvsl_nochange.sp", names,
                    CLOCK_SLEW=slews[len(slews) // 2], LOAD=REVIEW_LOAD,
                    RISE_TRAILING=constraint(cell, "A", "nochange_low_high", "rise"),
                    FALL_TRAILING=constraint(cell, "A", "nochange_high_high", "fall"))


@pytest.mark.parametrize("case", ["late", "held"])
def test_evaluation_keeps_the_data_at_the_clock_rise(nochange, case):
    # A late A rise turns the vector into 1111, yet the cell stays on 0111 and the function is wrong
    assert nochange[f"out_{case}"] <= 0.1 * VDD
    assert nochange[f"outb_{case}"] >= 0.9 * VDD


@pytest.mark.parametrize("edge, stays_high", [("rise", "outb"), ("fall", "out")])
def test_data_at_the_clock_fall(nochange, droop_limit, edge, stays_high):
    assert nochange[f"out_trailing_{edge}"] >= 0.9 * VDD
    assert nochange[f"outb_trailing_{edge}"] >= 0.9 * VDD
    assert nochange[f"lowest_{stays_high}_trailing_{edge}"] >= droop_limit


# Hold of A falling out of 1111

@pytest.fixture(scope="module")
def hold(tmp_path_factory):
    cell = dcvsl()
    slews = arc(cell, "OUTB").get_group("cell_fall").get_array("index_1")[0]
    names = [f"{figure}_{case}" for figure in ("fall", "outb", "lowest_out") for case in ("held", "hold", "early")]

    # OUT carries its own max_capacitance, as in the characteriser's constraint search
    return simulate(tmp_path_factory.mktemp("hold"), "dcvsl_hold.sp", names,
                    CLOCK_SLEW=max(slews), DATA_SLEW=min(slews), HOLD=constraint(cell, "A", "hold_rising", "fall"),
                    LOAD_OUT=float(cell.get_group("pin", "OUT")["max_capacitance"]),
                    LOAD_OUTB=float(cell.get_group("pin", "OUTB")["max_capacitance"]))


@pytest.mark.parametrize("case", ["held", "hold"])
def test_hold_keeps_both_rails(hold, droop_limit, case):
    assert hold[f"outb_{case}"] < 0.1 * VDD
    assert hold[f"lowest_out_{case}"] >= droop_limit


def test_earlier_than_hold_disturbs(hold, droop_limit):
    stuck = hold["outb_early"] >= 0.1 * VDD
    drooped = hold["lowest_out_early"] < droop_limit
    pushed = hold["fall_early"] > hold["fall_held"] * (1 + PUSH_OUT)

    assert stuck or drooped or pushed, hold
