import io
import re

import numpy as np
import pytest

from judcel.characterize import clocked
from judcel.characterize.cells import CELLS
from judcel.characterize.clocked import (ClockedCell, Measured, Vector, bisect, constraint_point, evaluated, passes,
                                         slowest, state_when, works)
from judcel.characterize.model import CharacterizeError, Corner

DCVSL = CELLS["judcel_dcvsl_and4_1"]
DROOP = 1.0


# Vectors

def test_each_vector_drops_one_output():
    falls = {vector.name: evaluated(DCVSL, vector) for vector in clocked.vectors(DCVSL)}

    assert falls["1111"] == "OUTB"
    assert [name for name, output in falls.items() if output == "OUTB"] == ["1111"]
    assert len(falls) == 16


def test_a_function_that_drops_both_outputs_fails():
    broken = type(DCVSL)(**{**DCVSL.__dict__, "outputs": {"OUT": "!CLK | (A&B)", "OUTB": "!CLK | (A&C)"}})

    with pytest.raises(CharacterizeError, match="vector 0000: 2 outputs fall"):
        evaluated(broken, Vector({"A": 0, "B": 0, "C": 0, "D": 0}))


def test_conditioning_vectors():
    picked = clocked.conditioning(DCVSL)

    assert picked["OUT"].name == "0000" and picked["OUTB"].name == "1111"


def test_state_names_both_rails():
    vector = Vector({"A": 1, "B": 0, "C": 1, "D": 1})

    assert state_when(DCVSL, vector, 1) == "CLK&A&!A_N&!B&B_N&C&!C_N&D&!D_N"
    assert state_when(DCVSL, vector, 0).startswith("!CLK&A&!A_N")


# Slowest vector

@pytest.mark.parametrize("order", ["first_slower", "second_slower"])
def test_slowest_vector_on_unequal_delays(order):
    slow, fast = Measured(fall=0.283, rise=0.161), Measured(fall=0.281, rise=0.169)
    results = {"1110": slow, "0000": fast} if order == "first_slower" else {"0000": fast, "1110": slow}

    assert slowest(results, "fall") == "1110"
    assert slowest(results, "rise") == "0000"


@pytest.mark.parametrize("value", [None, float("nan")], ids=["missing", "nan"])
def test_slowest_vector_without_a_figure(value):
    with pytest.raises(CharacterizeError, match="vector 0111 has no fall"):
        slowest({"1110": Measured(fall=0.2), "0111": Measured(fall=value)}, "fall")


def test_slowest_vector_of_nothing():
    with pytest.raises(CharacterizeError, match="no results"):
        slowest({}, "fall")


# Worst point of each constraint

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_constraint_points(order):
    slews = [0.01, 0.0531, 1.5, 0.1859]
    index = {"OUT": [0.0005, 0.089, 0.003], "OUTB": [0.0989, 0.0005, 0.01]}
    if order == "falling":
        slews = slews[::-1]
        index = {output: loads[::-1] for output, loads in index.items()}

    hold = constraint_point("hold", slews, index)
    setup = constraint_point("setup", slews, index)
    assert (hold["clock_slew"], hold["data_slew"]) == (1.5, 0.01)
    assert (setup["clock_slew"], setup["data_slew"]) == (0.01, 1.5)
    assert hold["loads"] == setup["loads"] == {"OUT": 0.089, "OUTB": 0.0989}


def test_constraint_point_of_an_unknown_kind():
    with pytest.raises(CharacterizeError, match="recovery"):
        constraint_point("recovery", [0.01], {"OUT": [0.001]})


# Push-out criterion

SETTLED = Measured(fall=0.300, low_by=0.45, lowest_high_rail=1.75)


@pytest.mark.parametrize("fall, expected", [(0.330 * 0.9999, True), (0.330 * 1.0001, False)],
                         ids=["just_inside", "just_past"])
def test_push_out_limit(fall, expected):
    assert passes(Measured(fall=fall, low_by=0.5, lowest_high_rail=1.7), SETTLED, DROOP) is expected


@pytest.mark.parametrize("lowest, expected", [(DROOP + 1e-4, True), (DROOP - 1e-4, False)],
                         ids=["just_above", "just_below"])
def test_droop_limit(lowest, expected):
    assert passes(Measured(fall=0.3, low_by=0.5, lowest_high_rail=lowest), SETTLED, DROOP) is expected


@pytest.mark.parametrize("found", [Measured(fall=None, low_by=None, lowest_high_rail=1.7),
                                   Measured(fall=0.3, low_by=None, lowest_high_rail=1.7)],
                         ids=["never_falls", "stops_above_10_percent"])
def test_a_rail_that_does_not_fall_fails(found):
    assert not works(found, DROOP)
    assert not passes(found, SETTLED, DROOP)


# Bisection

def threshold_at(boundary, calls):
    def trial(value):
        calls.append(value)
        return value >= boundary
    return trial


@pytest.mark.parametrize("settled, unsettled", [(2.25, -1.25), (-1.25, 2.25)], ids=["setup_like", "reversed"])
def test_bisection_converges(settled, unsettled):
    calls = []
    boundary = 0.3 if settled > unsettled else -0.3
    trial = (lambda value: calls.append(value) or value >= boundary) if settled > unsettled else \
        (lambda value: calls.append(value) or value <= boundary)

    found = bisect(trial, settled, unsettled, "here")
    resolution = abs(settled - unsettled) / 2 ** clocked.BISECTION_STEPS
    assert abs(found - boundary) <= resolution
    assert trial(found)
    assert len(calls) == 1 + clocked.BISECTION_STEPS + 1


def test_bisection_with_a_failing_settled_end():
    with pytest.raises(CharacterizeError, match=re.escape("judcel_dcvsl_and4_1 hold of A rise: the settled end")):
        bisect(lambda value: False, 3.5, -1.0, "judcel_dcvsl_and4_1 hold of A rise")


def test_bisection_that_never_flips():
    with pytest.raises(CharacterizeError, match="setup of B fall: the bracket 2.25 to -1.25 ns never flipped"):
        bisect(lambda value: True, 2.25, -1.25, "setup of B fall")


# Grid of a cell whose output never falls

class Dead(ClockedCell):
    def __init__(self, found):
        self.spec = DCVSL
        self.name = "judcel_dcvsl_and4_1"
        self.corner = Corner("tt", "tt", 1.8, 25)
        self.period = 10.0
        self.slews = [0.01, 1.5]
        self.droop_limit = DROOP
        self.found = found

    def cycle(self, *arguments, **options):
        return self.found


@pytest.mark.parametrize("found, message", [
    (Measured(fall=None, lowest_high_rail=1.8, end_level=1.8), "does not fall and rise again"),
    (Measured(fall=0.2, rise=0.15, low_by=0.3, high_by=0.2, lowest_high_rail=0.9, end_level=1.8), "droops to 0.9"),
    (Measured(fall=0.2, rise=0.15, low_by=0.3, high_by=0.2, lowest_high_rail=1.7, end_level=1.2,
              fall_transition=0.1, rise_transition=0.1, fall_energy=0.01, rise_energy=0.01, clock_charge=(1, 1)),
     "ends the precharge at 1.2"),
], ids=["never_falls", "droops", "not_precharged"])
def test_grid_refuses_a_broken_evaluation(found, message):
    vector = Vector({"A": 1, "B": 1, "C": 1, "D": 0})
    leakage = [(state_when(DCVSL, vector, clock), 0.1) for clock in (0, 1)]

    with pytest.raises(CharacterizeError, match=f"judcel_dcvsl_and4_1 arc CLK to OUT, vector 1110 at clock slew "
                                                f"0.01 ns, load 0.001 pF: .*{re.escape(message)}"):
        Dead(found).grid("OUT", vector, {"OUT": [0.001, 0.01], "OUTB": [0.001, 0.01]}, leakage)


# Waveforms of one measured cycle

def test_read_a_cycle_by_hand():
    cell = Dead(None)
    time = np.linspace(0, 35e-9, 35001)
    clock = np.interp(time, [0, 25e-9, 25.1e-9, 30e-9, 30.1e-9], [0, 0, 1.8, 1.8, 0])
    out = np.interp(time, [0, 25.2e-9, 25.4e-9, 30.2e-9, 30.6e-9], [1.8, 1.8, 0, 0, 1.8])
    outb = np.full_like(time, 1.8)
    waves = {"clk": clock, "out": out, "outb": outb, "supply": np.zeros_like(time),
             "clock_current": np.zeros_like(time)}

    found = cell.read(time, waves, "OUT", 0.1 * 0.6 / 1, {"OUT": 0.001, "OUTB": 0.001}, 5.0, False)
    # CLK crosses 0.9 V at 25.05 ns and OUT at 25.3 ns; 20-80% of a 200 ps ramp is 120 ps
    assert found.fall == pytest.approx(0.25, abs=1e-4)
    assert found.fall_transition == pytest.approx(0.12, abs=1e-4)
    assert found.rise == pytest.approx(0.35, abs=1e-4)
    assert found.rise_transition == pytest.approx(0.24, abs=1e-4)
    assert found.lowest_high_rail == pytest.approx(1.8)


# DC levels of a leakage state
EDCVSL2 = CELLS["judcel_edcvsl2_and4_1"]


def test_held_levels_pass_within_a_tenth_of_vdd():
    assert clocked.held_levels(DCVSL, "OUT", {"OUT": 0.17, "OUTB": 1.63}, 1.8, "state") == []


@pytest.mark.parametrize("levels", [{"OUT": 0.19, "OUTB": 1.8}, {"OUT": 0.0, "OUTB": 1.61}],
                         ids=["low_rail_high", "high_rail_low"])
def test_held_levels_past_a_tenth_of_vdd_fail(levels):
    with pytest.raises(CharacterizeError, match="settles at"):
        clocked.held_levels(DCVSL, "OUT", levels, 1.8, "state")


def test_dynamic_output_is_reported_not_judged():
    notes = clocked.held_levels(EDCVSL2, "OUT", {"OUT": 0.236, "OUTB": 1.6}, 1.6, "state")
    assert len(notes) == 1 and "floating node XB" in notes[0] and "0.236 V" in notes[0]


def test_dynamic_output_is_judged_where_it_stays_high():
    with pytest.raises(CharacterizeError, match="OUT settles at 1.2 V, not 1.6 V"):
        clocked.held_levels(EDCVSL2, "OUTB", {"OUT": 1.2, "OUTB": 0.0}, 1.6, "state")


def test_the_other_output_of_a_dynamic_cell_is_judged():
    with pytest.raises(CharacterizeError, match="OUTB settles"):
        clocked.held_levels(EDCVSL2, "OUT", {"OUT": 0.236, "OUTB": 1.3}, 1.6, "state")


# The capacitance search with the other output's load held
class Linear(Dead):
    """Transitions that grow with the searched output's load and, at half the rate, the other's."""
    def __init__(self):
        super().__init__(None)
        self.spec = EDCVSL2
        self.seen = []

    def cycle(self, vector, clock_slew, loads, label, **options):
        self.seen.append(dict(loads))
        edge = 0.05 + 20 * loads["OUT"] + 10 * loads["OUTB"]
        return Measured(fall=0.2, rise=0.2, rise_transition=edge, fall_transition=edge)


def test_capacitance_search_holds_the_other_output_where_given():
    cell = Linear()
    vector = Vector({"A": 0, "B": 0, "C": 0, "D": 0})
    alone, _ = cell.capacitance_limit("OUT", vector)
    first = len(cell.seen)
    assert all(loads["OUTB"] == loads["OUT"] for loads in cell.seen)
    held, _ = cell.capacitance_limit("OUT", vector, {"OUTB": 0.06})
    assert all(loads["OUTB"] == 0.06 for loads in cell.seen[first:])
    # 0.05 + 30 L = 1.5 alone; 0.05 + 20 L + 0.6 = 1.5 held
    assert alone == pytest.approx(1.45 / 30, rel=0.03)
    assert held == pytest.approx(0.85 / 20, rel=0.03)
