import os
import re
import string
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from judcel import stopped
from judcel.characterize.__main__ import corners
from judcel.characterize.cells import CELLS
from judcel.characterize.model import CharacterizeError
from judcel.stopped import Point, Result, StoppedError, difference_pct, grid, judge, measured, slowest, survey, tables

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIBERTY = ROOT / "lib" / "judcel__tt_025C_1v80.lib"
VDD = 1.8


def result(delay=0.2e-9, table_delay=0.2e-9, transition=0.1e-9, table_transition=0.1e-9, falls="OUTB",
           vector="1111", slew=0.1859):
    return Result(Point(falls, vector, slew, 0.0005, 0.0005, "index"), delay, transition, table_delay, table_transition)


# Tolerance: 5% or 2 ps

def test_just_past_five_percent():
    assert difference_pct(210.2e-12, 200e-12) == pytest.approx(5.1)


def test_just_inside_five_percent_is_still_reported():
    assert difference_pct(209.8e-12, 200e-12) == pytest.approx(4.9)


def test_within_two_ps_counts_as_met():
    # 1.9 ps off a 30 ps table is 6.3%, but within 2 ps
    assert difference_pct(31.9e-12, 30e-12) == 0


def test_just_past_two_ps():
    assert difference_pct(32.1e-12, 30e-12) == pytest.approx(7.0)


def test_a_faster_simulation_misses_too():
    assert difference_pct(189e-12, 200e-12) == pytest.approx(5.5)


def test_a_table_of_zero():
    with pytest.raises(StoppedError, match="Liberty gives"):
        difference_pct(1e-10, 0)


# The worst of each figure

@pytest.mark.parametrize("order", ["worse_first", "worse_second"])
def test_judge_takes_the_larger_miss_of_each_figure(order):
    delayed = result(delay=0.216e-9, vector="1111")
    slewed = result(transition=0.093e-9, falls="OUT", vector="1110")
    results = [delayed, slewed] if order == "worse_first" else [slewed, delayed]

    worst = judge(results)
    assert worst["first_evaluation_pct"][0] == pytest.approx(8.0)
    assert worst["first_evaluation_pct"][1] is delayed
    assert worst["first_transition_pct"][0] == pytest.approx(7.0)
    assert worst["first_transition_pct"][1] is slewed


def test_judge_without_results():
    with pytest.raises(StoppedError, match="no evaluations"):
        judge([])


@pytest.mark.parametrize("order", ["slower_first", "slower_second"])
def test_the_slowest_vector_of_each_rail(order):
    results = [result(delay=0.21e-9, falls="OUT", vector="1110"), result(delay=0.19e-9, falls="OUT", vector="0000"),
               result(delay=0.2e-9, falls="OUTB", vector="1111")]
    if order == "slower_second":
        results = results[::-1]

    assert slowest(results) == {"OUT": "1110", "OUTB": "1111"}


# Points from the committed Liberty

def test_a_cell_without_a_held_load_loads_its_other_rail_along_its_own_index():
    spec = replace(CELLS["judcel_dcvsl_and4_1"], held_load={}, min_capacitance={})
    found = tables(LIBERTY, "judcel_dcvsl_and4_1", spec.outputs)

    chosen = grid(spec, found, {"OUT": "1110", "OUTB": "1111"})
    assert len(chosen) == 2 * 3 * 2
    heavier = [point for point in chosen if point.falls == "OUT" and point.own_load == found["OUT"]["loads"][2]]
    assert {point.other_load for point in heavier} == {found["OUTB"]["loads"][2]}
    assert {point.slew for point in chosen} == {0.0531, 0.1859, 0.6507}
    assert len(survey(spec, found)) == 16


@pytest.mark.parametrize("cell, held, least", [("judcel_edcvsl2_and4_1", 0.025, 0.015),
                                               ("judcel_dcvsl_and4_1", 0.010, 0.004)])
def test_a_held_load_puts_the_other_rail_there_and_at_its_least(cell, held, least):
    spec = CELLS[cell]
    found = tables(LIBERTY, cell, spec.outputs)

    chosen = grid(spec, found, {"OUT": "0111", "OUTB": "1111"})
    assert len(chosen) == 2 * 3 * 2 * 2
    assert {(point.other, point.other_load) for point in chosen} == {("held", held), ("least", least)}


def test_a_held_load_needs_a_least_load():
    spec = CELLS["judcel_edcvsl2_and4_1"]
    found = tables(LIBERTY, "judcel_edcvsl2_and4_1", spec.outputs)
    found["OUT"]["min_capacitance"] = None

    with pytest.raises(StoppedError, match="no min_capacitance"):
        grid(spec, found, {"OUTB": "1111"})


@pytest.mark.parametrize("text, message", [("library (x) { cell (judcel_inv_1) { area : 1; } }", "no cell"),
                                           ("library (x) {{ garbled", "cannot read")], ids=["no_cell", "garbled"])
def test_tables_refused(tmp_path, text, message):
    path = tmp_path / "lib.lib"
    path.write_text(text)

    with pytest.raises(CharacterizeError, match=message):
        tables(path, "judcel_dcvsl_and4_1", ["OUT", "OUTB"])


def test_tables_without_the_file(tmp_path):
    with pytest.raises(CharacterizeError, match="cannot read"):
        tables(tmp_path / "missing.lib", "judcel_dcvsl_and4_1", ["OUT"])


def test_tables_without_a_transition(tmp_path):
    text = LIBERTY.read_text()
    start = text.index("cell (\"judcel_dcvsl_and4_1\")")
    cut = text.index("fall_transition", start)
    path = tmp_path / "lib.lib"
    path.write_text(text[:cut] + "fall_transitions" + text[cut + len("fall_transition"):])

    with pytest.raises(StoppedError, match="no cell_fall or fall_transition"):
        tables(path, "judcel_dcvsl_and4_1", ["OUT", "OUTB"])


# One evaluation from its waveforms

POINT = Point("OUTB", "1111", 0.1859, 0.0005, 0.0005, "index")


def waves(falling_to=0.0):
    time = np.linspace(0, 6e-9, 6001)
    clock = np.interp(time, [0, 1e-9, 1.2e-9], [0, 0, VDD])
    falling = np.interp(time, [0, 1.2e-9, 1.6e-9], [VDD, VDD, falling_to])
    return time, {POINT.clock: clock, f"OUTB_{POINT.name}": falling, f"OUT_{POINT.name}": np.full_like(time, VDD)}


def test_one_evaluation_by_its_crossings():
    time, found = waves()

    delay, transition = measured(time, found, POINT, "OUT", VDD)
    # CLK crosses 0.9 V at 1.1 ns and OUTB at 1.4 ns; OUTB takes 0.24 ns from 80% to 20%
    assert delay == pytest.approx(0.3e-9, abs=1e-13)
    assert transition == pytest.approx(0.24e-9, abs=1e-13)


def test_an_evaluation_that_ends_wrong():
    time, found = waves(falling_to=0.5)

    with pytest.raises(StoppedError, match="ends at 0.500 V"):
        measured(time, found, POINT, "OUT", VDD)


# Second simulation

NETLIST = ROOT / "build" / "extracted" / "judcel_dcvsl_and4_1.spice"


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; build it first")
    return path


def test_first_evaluation_against_an_independent_deck(tmp_path):
    from judcel.characterize.session import model_deck
    corner = corners()["tt"]
    header = tmp_path / "header.spice"
    models = model_deck(corner.process, tmp_path)
    header.write_text(f'.include "{models}"\n.temp {corner.temp}\n')
    spec = CELLS["judcel_dcvsl_and4_1"]
    found = tables(LIBERTY, "judcel_dcvsl_and4_1", spec.outputs)
    point = Point("OUTB", "1111", 0.1859, 0.0005, 0.0005, "index")

    from judcel.characterize.ngspice import Ngspice
    with Ngspice(tmp_path / "bench", seconds=stopped.TRANSIENT_SECONDS) as spice:
        ours = stopped.simulate(spice, "judcel_dcvsl_and4_1", spec, tmp_path / "bench", header, built(NETLIST),
                                corner, found, [point], "one")[0]

    deck = tmp_path / "deck.sp"
    deck.write_text(string.Template((CASES / "dcvsl_stopped.sp").read_text()).substitute(
        PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), NETLIST=NETLIST, CLOCK_SLEW=point.slew,
        LOAD_OUT=point.other_load, LOAD_OUTB=point.own_load))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    printed = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1")).stdout
    figures = dict((name, float(value)) for name, value in re.findall(r"^(delay|transition)\s*=\s*(\S+)", printed, re.M))
    assert set(figures) == {"delay", "transition"}, printed[-2000:]
    assert ours.delay == pytest.approx(figures["delay"], rel=0.01)
    assert ours.transition == pytest.approx(figures["transition"], rel=0.01)
