import itertools
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from judcel import race
from judcel.characterize.clocked import ClockedCell, Measured, Vector, evaluated, state_when
from judcel.characterize.model import CharacterizeError, Corner
from judcel.characterize.session import load_index
from judcel.race import Case, RaceError, case, judge, limits, other_load

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
LIMIT = 1.034


def made(lowest=1.75, falling_end=0.01, staying_end=1.79, delay=0.25e-9, vector="1111", falls="OUTB",
         own="largest", other="smallest"):
    return Case(vector, falls, own, other, delay, lowest, falling_end, staying_end)


# Droop and end levels

@pytest.mark.parametrize("order", ["deeper_first", "deeper_second"])
def test_the_deeper_dip_sets_the_margin(order):
    deep, shallow = made(lowest=1.20), made(lowest=1.60, vector="0111", falls="OUT")
    cases = [deep, shallow] if order == "deeper_first" else [shallow, deep]

    found = judge(cases, VDD, LIMIT)
    assert found["droop_margin_mv"] == pytest.approx((1.20 - LIMIT) * 1e3)
    assert found["right"] == 1


def test_a_dip_just_below_the_limit_is_negative():
    assert judge([made(lowest=LIMIT - 1e-4)], VDD, LIMIT)["droop_margin_mv"] == pytest.approx(-0.1)


@pytest.mark.parametrize("wrong", [made(falling_end=0.1 * VDD + 1e-3), made(staying_end=0.9 * VDD - 1e-3),
                                   made(delay=math.inf)], ids=["falling_stays_up", "staying_falls", "never_falls"])
def test_a_rail_that_ends_wrong(wrong):
    assert judge([made(), wrong], VDD, LIMIT)["right"] == 0


def test_no_cases():
    with pytest.raises(RaceError, match="no cases"):
        judge([], VDD, LIMIT)


# Other rail's load against the Liberty

class Table:
    """A flat cell_fall table, as fo4.lookup reads it."""

    def __init__(self, value):
        self.value = value

    def get_array(self, name):
        if name == "values":
            return np.full((2, 2), self.value)
        return np.array([[0.01, 1.5]]) if name == "index_1" else np.array([[0.0005, 0.1]])


@pytest.mark.parametrize("order", ["heavier_slower", "lighter_slower"])
def test_other_load_takes_the_larger_difference(order):
    # The Liberty gives 0.200 ns; with the other rail light OUTB takes 0.206 ns, heavy 0.214 ns
    light, heavy = 0.206e-9, 0.214e-9
    if order == "lighter_slower":
        light, heavy = heavy, light
    cases = [made(delay=light, other="smallest"), made(delay=heavy, other="largest")]
    loads = {"OUTB": {"smallest": 0.001, "largest": 0.05}, "OUT": {"smallest": 0.001, "largest": 0.05}}

    difference, falls, own, other = other_load(cases, {"OUTB": Table(0.200)}, 0.1, loads)
    assert difference == pytest.approx(7.0)
    assert (falls, own) == ("OUTB", "largest")
    assert other == ("largest" if order == "heavier_slower" else "smallest")


def test_other_load_keeps_the_slowest_vector():
    cases = [made(delay=0.204e-9, vector="1110", falls="OUT"), made(delay=0.190e-9, vector="0000", falls="OUT")]
    loads = {"OUT": {"smallest": 0.001, "largest": 0.05}}

    difference, *_ = other_load(cases, {"OUT": Table(0.200)}, 0.1, loads)
    assert difference == pytest.approx(2.0)


# One case from its waveforms

def test_case_by_hand():
    time = np.linspace(0, 35e-9, 35001)
    clock = np.interp(time, [0, 25e-9, 25.2e-9], [0, 0, VDD])
    falling = np.interp(time, [0, 25.2e-9, 25.6e-9], [VDD, VDD, 0])
    staying = np.interp(time, [0, 25.3e-9, 25.5e-9, 26e-9], [VDD, VDD, 1.3, VDD])
    waves = {"clk": clock, "OUTB_1111": falling, "OUT_1111": staying}

    found = case(time, waves, "1111", "OUTB", "OUT", {"OUTB": "largest", "OUT": "smallest"}, VDD)
    # CLK crosses 0.9 V at 25.1 ns and OUTB at 25.4 ns
    assert found.delay == pytest.approx(0.3e-9, abs=1e-13)
    assert found.lowest == pytest.approx(1.3, abs=1e-3)
    assert found.falling_end == pytest.approx(0.0) and found.staying_end == pytest.approx(VDD)
    assert (found.own_load, found.other_load) == ("largest", "smallest")


def test_case_whose_rail_never_falls():
    time = np.linspace(0, 35e-9, 3501)
    waves = {"clk": np.interp(time, [0, 25e-9, 25.2e-9], [0, 0, VDD]), "OUTB_1111": np.full_like(time, VDD),
             "OUT_1111": np.full_like(time, VDD)}

    found = case(time, waves, "1111", "OUTB", "OUT", {"OUTB": "largest", "OUT": "smallest"}, VDD)
    assert math.isinf(found.delay)
    assert judge([found], VDD, LIMIT)["right"] == 0


# Liberty limits

def test_limits_of_the_committed_liberty():
    found = limits(ROOT / "lib" / "judcel__tt_025C_1v80.lib", "judcel_dcvsl_and4_1", ["OUT", "OUTB"])

    for output in ("OUT", "OUTB"):
        assert 0 < found[output]["smallest"] < found[output]["largest"]


@pytest.mark.parametrize("text, message", [("library (x) { cell (judcel_inv_1) { area : 1; } }", "no cell"),
                                           ("library (x) {{ garbled", "cannot read")], ids=["no_cell", "garbled"])
def test_limits_refused(tmp_path, text, message):
    path = tmp_path / "lib.lib"
    path.write_text(text)

    with pytest.raises(CharacterizeError, match=message):
        limits(path, "judcel_dcvsl_and4_1", ["OUT", "OUTB"])


def test_limits_without_the_file(tmp_path):
    with pytest.raises(CharacterizeError, match="cannot read"):
        limits(tmp_path / "missing.lib", "judcel_dcvsl_and4_1", ["OUT"])


# Each vector runs after both histories, named by a last letter
def test_deck_runs_each_vector_after_both_histories():
    spec = race.CELLS["judcel_edcvsl2_and4_1"]
    text, codes = race.deck("judcel_edcvsl2_and4_1", spec, "header.spice", "cell.spice", 1.8)
    assert len(codes) == 32 and ("0000o", "OUT") in codes and ("1111s", "OUTB") in codes

    def levels(node):
        line = next(line for line in text.splitlines() if line.startswith(f"V{node} "))
        values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()[1::2]]
        return [round(values[0] / 1.8)] + [round(value / 1.8) for value in values[2::2]]

    # 0000 right after 1111, the other kind, or after 0000 and then 1111 the other way round
    assert levels("a_0000o") == [0, 1, 0]
    assert levels("a_0000s") == [1, 0, 0]
    assert levels("a_1111o") == [1, 0, 1]
    assert levels("a_1111s") == [0, 1, 1]


# The figure against tables measured with the other rail at its held load
HELD = replace(race.CELLS["judcel_edcvsl2_and4_1"], held_load={"OUT": 0.02, "OUTB": 0.02})
RANGES = {"OUT": (0.01, 0.05), "OUTB": (0.01, 0.04)}


def fall_ns(own, other, slew):
    """A fall that grows with the rail's own load and the clock slew and shrinks with the other rail's load."""
    return 0.2 + 0.1 * slew + 5 * own - 2 * other


class Evaluation(ClockedCell):
    def __init__(self):
        self.spec = HELD
        self.name = "judcel_edcvsl2_and4_1"
        self.corner = Corner("tt", "tt", VDD, 25)
        self.period = 10.0
        self.slews = [0.01, 0.1859, 1.5]
        self.droop_limit = LIMIT

    def cycle(self, vector, clock_slew, loads, label, **options):
        falls = evaluated(self.spec, vector)
        other = next(output for output in self.spec.outputs if output != falls)
        return Measured(fall=fall_ns(loads[falls], loads[other], clock_slew), fall_transition=0.1, rise=0.15,
                        rise_transition=0.1, low_by=0.3, high_by=0.2, lowest_high_rail=1.7, end_level=VDD,
                        fall_energy=0.01, rise_energy=0.01, clock_charge=(1, 1))


class Written:
    """A table of the characteriser, read as a Liberty group."""

    def __init__(self, table):
        self.table = table

    def get_array(self, name):
        if name == "values":
            return np.array(self.table.values)
        return np.array([self.table.slews if name == "index_1" else self.table.loads])


@pytest.mark.parametrize("order", ["as_run", "reversed"])
def test_other_load_against_tables_at_the_held_load(order):
    cell = Evaluation()
    index = {output: load_index(RANGES[output][1], 5, RANGES[output][0]) for output in HELD.outputs}
    vectors = {"OUT": Vector({"A": 0, "B": 0, "C": 0, "D": 0}), "OUTB": Vector({"A": 1, "B": 1, "C": 1, "D": 1})}
    tables = {}
    for output, vector in vectors.items():
        leakage = [(state_when(HELD, vector, clock), 0.1) for clock in (0, 1)]
        tables[output] = Written(cell.grid(output, vector, index, leakage)["tables"]["cell_fall"])

    sizes = {"smallest": 0, "largest": 1}
    cases = []
    for falls, other in (("OUT", "OUTB"), ("OUTB", "OUT")):
        for own, size in itertools.product(sizes, repeat=2):
            delay = fall_ns(RANGES[falls][sizes[own]], RANGES[other][sizes[size]], race.CLOCK_SLEW) * 1e-9
            cases.append(made(delay=delay, falls=falls, own=own, other=size))
    if order == "reversed":
        cases = cases[::-1]
    loads = {output: {size: RANGES[output][place] for size, place in sizes.items()} for output in HELD.outputs}

    difference, falls, own, other = other_load(cases, tables, race.CLOCK_SLEW, loads)
    # Worst: OUTB at 10 fF with OUT at 50 fF, 2 x (50 - 20) fF off a Liberty delay of 0.2 + 0.01 + 0.05 - 0.04 ns
    assert difference == pytest.approx(2 * 0.03 / 0.22 * 100, rel=1e-6)
    assert (falls, own, other) == ("OUTB", "smallest", "largest")
