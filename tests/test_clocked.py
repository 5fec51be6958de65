import io
import re
from dataclasses import replace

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
    clocked.held_levels("OUT", {"OUT": 0.17, "OUTB": 1.63}, 1.8, "state")


@pytest.mark.parametrize("levels", [{"OUT": 0.19, "OUTB": 1.8}, {"OUT": 0.0, "OUTB": 1.61}],
                         ids=["low_rail_high", "high_rail_low"])
def test_held_levels_past_a_tenth_of_vdd_fail(levels):
    with pytest.raises(CharacterizeError, match="settles at"):
        clocked.held_levels("OUT", levels, 1.8, "state")


@pytest.mark.parametrize("falls, levels, message", [
    ("OUT", {"OUT": 0.236, "OUTB": 1.6}, "OUT settles at 0.236 V, not 0 V"),
    ("OUTB", {"OUT": 1.2, "OUTB": 0.0}, "OUT settles at 1.2 V, not 1.6 V"),
    ("OUT", {"OUT": 0.0, "OUTB": 1.3}, "OUTB settles at 1.3 V, not 1.6 V"),
])
def test_levels_are_judged_on_both_outputs(falls, levels, message):
    with pytest.raises(CharacterizeError, match=message):
        clocked.held_levels(falls, levels, 1.6, "state")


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


# The other output's load while one output's tables are measured
HELD = replace(EDCVSL2, held_load={"OUT": 0.02, "OUTB": 0.02})
INDEX = {"OUT": [0.01, 0.0173, 0.0294, 0.0509, 0.0866], "OUTB": [0.01, 0.0156, 0.0245, 0.0383, 0.0598]}
FALLS = {"OUT": Vector({"A": 0, "B": 0, "C": 0, "D": 0}), "OUTB": Vector({"A": 1, "B": 1, "C": 1, "D": 1})}


class Recording(Dead):
    """Every cycle completes, with a fall that grows with the falling rail's load and shrinks with
    the other's; the loads of each cycle are kept."""
    def __init__(self, spec, name="judcel_edcvsl2_and4_1"):
        super().__init__(None)
        self.spec = spec
        self.name = name
        self.slews = [0.01, 0.1859, 1.5]
        self.seen = []

    def cycle(self, vector, clock_slew, loads, label, **options):
        self.seen.append((clock_slew, dict(loads)))
        falls = evaluated(self.spec, vector)
        other = next(output for output in self.spec.outputs if output != falls)
        return Measured(fall=0.2 + 5 * loads[falls] - 2 * loads[other], fall_transition=0.1, rise=0.15,
                        rise_transition=0.1, low_by=0.3, high_by=0.2, lowest_high_rail=1.7, end_level=1.8,
                        fall_energy=0.01, rise_energy=0.01, clock_charge=(1, 1))


def leakage_of(spec, vector):
    return [(state_when(spec, vector, clock), 0.1) for clock in (0, 1)]


@pytest.mark.parametrize("output, other", [("OUT", "OUTB"), ("OUTB", "OUT")])
def test_grid_holds_the_other_output_at_its_stated_load(output, other):
    cell = Recording(HELD)
    made = cell.grid(output, FALLS[output], INDEX, leakage_of(HELD, FALLS[output]))

    assert len(cell.seen) == 3 * 5
    assert all(loads[other] == 0.02 for _, loads in cell.seen)
    assert [loads[output] for _, loads in cell.seen] == INDEX[output] * 3
    table = made["tables"]["cell_fall"]
    assert table.loads == INDEX[output]
    assert table.values[1] == pytest.approx([0.2 + 5 * load - 2 * 0.02 for load in INDEX[output]])


def test_grid_of_a_cell_without_a_held_load_keeps_the_same_column():
    unheld = replace(DCVSL, held_load={}, min_capacitance={})
    cell = Recording(unheld, "judcel_dcvsl_and4_1")
    index = {"OUT": INDEX["OUT"], "OUTB": INDEX["OUTB"][::-1]}
    cell.grid("OUTB", FALLS["OUTB"], index, leakage_of(unheld, FALLS["OUTB"]))

    expected = [(slew, {"OUT": index["OUT"][column], "OUTB": index["OUTB"][column]})
                for slew in cell.slews for column in range(5)]
    assert cell.seen == expected


@pytest.mark.parametrize("output, value", [("OUTB", 0.01 * (1 - 1e-6)), ("OUTB", 0.0598 * (1 + 1e-6)),
                                           ("OUT", 0.01 * (1 - 1e-6)), ("OUT", 0.0866 * (1 + 1e-6))],
                         ids=["OUTB_below", "OUTB_above", "OUT_below", "OUT_above"])
def test_a_held_load_just_outside_the_range_fails(output, value):
    spec = replace(HELD, held_load=dict(HELD.held_load, **{output: value}))
    cell = Recording(spec)
    measured = "OUT" if output == "OUTB" else "OUTB"

    with pytest.raises(CharacterizeError, match=f"judcel_edcvsl2_and4_1 {output}: the held load .* outside"):
        cell.grid(measured, FALLS[measured], INDEX, leakage_of(spec, FALLS[measured]))
    assert cell.seen == []


@pytest.mark.parametrize("bound", [0, -1], ids=["at_min", "at_max"])
def test_a_held_load_at_either_end_of_the_range_passes(bound):
    spec = replace(HELD, held_load={output: INDEX[output][bound] for output in ("OUT", "OUTB")})

    assert clocked.held_loads("judcel_edcvsl2_and4_1", spec, INDEX) == spec.held_load


@pytest.mark.parametrize("held", [{"OUT": 0.02}, {"OUT": 0.02, "OUTB": None}, {"OUT": "20f", "OUTB": 0.02},
                                  {"OUT": float("nan"), "OUTB": 0.02}, {"OUT": -0.02, "OUTB": 0.02},
                                  {"OUT": 0, "OUTB": 0.02}, {"OUT": True, "OUTB": 0.02},
                                  {"OUT": 0.02, "OUTB": 0.02, "Y": 0.02}, 0.02, None],
                         ids=["missing", "none", "text", "nan", "negative", "zero", "bool", "unknown_output",
                              "not_a_dict", "not_given"])
def test_a_missing_or_garbled_held_load_fails(held):
    spec = replace(HELD, held_load=held)
    cell = Recording(spec)

    with pytest.raises(CharacterizeError, match="judcel_edcvsl2_and4_1.*held"):
        cell.grid("OUT", FALLS["OUT"], INDEX, leakage_of(spec, FALLS["OUT"]))
    assert cell.seen == []


def test_the_edcvsl2_entry_holds_both_outputs():
    assert set(clocked.held_loads("judcel_edcvsl2_and4_1", EDCVSL2)) == {"OUT", "OUTB"}


# Capacitance searches against the loads of the grids' last column
def picked(spec):
    return {output: {"fall": FALLS[output], "rise": FALLS[output]} for output in spec.outputs}


def test_capacitance_search_holds_the_other_output_at_its_stated_load():
    cell = Linear()
    cell.spec = HELD
    limits = cell.capacitance_limits(picked(HELD))

    # One pass of each output: 0.05 + 20 L + 10 x 0.02 = 1.5 for OUT, 0.05 + 20 x 0.02 + 10 L = 1.5 for OUTB
    assert len(cell.seen) == 2 * clocked.base.SEARCH_STEPS
    steps = clocked.base.SEARCH_STEPS
    assert all(loads["OUTB"] == 0.02 for loads in cell.seen[:steps])
    assert all(loads["OUT"] == 0.02 for loads in cell.seen[steps:])
    assert limits["OUT"][0] == pytest.approx(1.25 / 20, rel=0.01)
    assert limits["OUTB"][0] == pytest.approx(1.05 / 10, rel=0.01)


def test_capacitance_search_without_a_held_load_keeps_two_passes():
    cell = Linear()
    cell.spec = replace(EDCVSL2, held_load={})
    limits = cell.capacitance_limits(picked(cell.spec))

    steps = clocked.base.SEARCH_STEPS
    assert len(cell.seen) == 4 * steps
    assert all(loads["OUT"] == loads["OUTB"] for loads in cell.seen[:2 * steps])
    # The first pass gives 0.05 + 30 L = 1.5 to both; the second holds the other output there
    first = clocked.base.round_down(1.45 / 30)
    assert all(loads["OUTB"] == pytest.approx(first, rel=0.01) for loads in cell.seen[2 * steps:3 * steps])
    assert all(loads["OUT"] == pytest.approx(first, rel=0.01) for loads in cell.seen[3 * steps:])
    assert limits["OUT"][0] == pytest.approx((1.45 - 10 * first) / 20, rel=0.01)
    assert limits["OUTB"][0] == pytest.approx((1.45 - 20 * first) / 10, rel=0.01)
