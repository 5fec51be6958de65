from pathlib import Path

import pytest

from judcel.characterize.cells import CELLS
from judcel.other_load import FIGURES, bounds, grid
from judcel.stopped import PERIOD, RISE_AT, RUNNING, STOPPED, Point, Result, StoppedError, deck, judge, rise_at, tables

LIBERTY = Path(__file__).resolve().parents[1] / "lib" / "judcel__tt_025C_1v80.lib"
SPEC = CELLS["judcel_dcvsl_and4_1"]


def found():
    return tables(LIBERTY, "judcel_dcvsl_and4_1", SPEC.outputs)


# The other rail's bounds

def test_bounds_are_the_least_and_largest_loads():
    table = found()
    least, largest = bounds(table, "OUT")
    assert least == ("least", table["OUT"]["loads"][0])
    assert largest == ("largest", table["OUT"]["max_capacitance"])


def test_a_min_capacitance_is_the_least_load():
    table = found()
    table["OUT"]["min_capacitance"] = 0.004
    assert bounds(table, "OUT")[0] == ("least", 0.004)


def test_no_max_capacitance():
    table = found()
    table["OUTB"]["max_capacitance"] = None
    with pytest.raises(StoppedError, match="no max_capacitance"):
        bounds(table, "OUTB")


def test_grid_puts_each_fall_beside_both_bounds():
    table = found()
    chosen = grid(SPEC, table, {"OUT": "1110", "OUTB": "1111"})
    assert len(chosen) == 2 * 3 * 3 * 2
    assert {point.own_load for point in chosen if point.falls == "OUT"} == set(table["OUT"]["loads"][2:])
    assert {point.other_load for point in chosen if point.falls == "OUT"} == {table["OUTB"]["loads"][0],
                                                                               table["OUTB"]["max_capacitance"]}


# Running history

def source(text, node):
    line = next(line for line in text.splitlines() if line.startswith(f"V{node} "))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[0::2], values[1::2]))


def test_running_history_conditions_each_fall():
    point = Point("OUTB", "1111", 0.1859, 0.007, 0.007, "index")
    text = deck("judcel_dcvsl_and4_1", SPEC, "header.spice", "cell.spice", 1.8, [point], RUNNING)
    rise = rise_at(RUNNING)
    assert rise == RISE_AT + 2 * PERIOD

    # A: 1 for the OUTB fall, 0 for the OUT fall, then 1 again, each edge 2.5 ns into a low phase
    a = source(text, f"a_{point.name}")
    assert [level for _, level in a] == [1.8, 1.8, 0.0, 0.0, 1.8]
    ramp = 0.1e-9 / 0.6
    assert a[1][0] == pytest.approx(rise - 12.5e-9 - ramp / 2, abs=1e-12)
    assert a[3][0] == pytest.approx(rise - 2.5e-9 - ramp / 2, abs=1e-12)

    # CLK rises three times, the last at the measured edge
    clock = source(text, point.clock)
    rises = [time for (time, level), (_, before) in zip(clock[1:], clock) if level == 1.8 and before == 0]
    assert rises == pytest.approx([RISE_AT + 0.1859e-9 / 0.6, RISE_AT + PERIOD + 0.1859e-9 / 0.6,
                                   rise + 0.1859e-9 / 0.6])


def test_stopped_history_holds_the_data():
    point = Point("OUTB", "1111", 0.1859, 0.007, 0.007, "index")
    text = deck("judcel_dcvsl_and4_1", SPEC, "header.spice", "cell.spice", 1.8, [point], STOPPED)
    assert not any(line.startswith(f"Va_{point.name}") for line in text.splitlines())
    assert f"X{point.name} high high high high low low low low {point.clock}" in text


def test_figure_names_of_the_other_load_bench():
    result = Result(Point("OUT", "1110", 0.1859, 0.007, 0.0005, "least"), 0.212e-9, 0.1e-9, 0.2e-9, 0.1e-9)
    worst = judge([result], FIGURES)
    assert set(worst) == set(FIGURES)
    assert worst["other_load_delay_pct"][0] == pytest.approx(6.0)


# Running history against its own table

def test_running_history_reproduces_the_table(tmp_path):
    from judcel import stopped
    from judcel.characterize.__main__ import corners
    from judcel.characterize.ngspice import Ngspice
    from judcel.characterize.session import model_deck
    netlist = Path(__file__).resolve().parents[1] / "build" / "extracted" / "judcel_dcvsl_and4_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; build it first")
    corner = corners()["tt"]
    header = tmp_path / "header.spice"
    header.write_text(f'.include "{model_deck(corner.process, tmp_path)}"\n.temp {corner.temp}\n')
    table = found()
    point = Point("OUTB", "1111", table["OUTB"]["slews"][2], table["OUTB"]["loads"][2], SPEC.held_load["OUT"], "held")

    with Ngspice(tmp_path / "bench", seconds=stopped.TRANSIENT_SECONDS) as spice:
        (result,) = stopped.simulate(spice, "judcel_dcvsl_and4_1", SPEC, tmp_path / "bench", header, netlist, corner,
                                     table, [point], "one", RUNNING)
    assert result.delay == pytest.approx(result.table_delay, rel=0.01)
    assert result.transition == pytest.approx(result.table_transition, rel=0.01)
