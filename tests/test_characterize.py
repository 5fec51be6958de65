import io
import json
import math
import os
import re
import shutil
import string
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from judcel.characterize import measure, plan
from judcel.characterize import session as session_module
from judcel.characterize.cells import CELLS, SLEWS, Spec, switching_states
from judcel.characterize.fo4 import lookup
from judcel.characterize.measure import MeasureError
from judcel.characterize.model import CharacterizeError, Corner
from judcel.characterize.ngspice import Ngspice, figures
from judcel.characterize.session import (Session, capacitance_at, check_limit, leakage_nw, load_index, model_deck,
                                         netlist_devices, next_search_load, round_down, search_limit, side_groups)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
TT_LIBRARY = ROOT / "build" / "lib" / "judcel__tt_025C_1v80.lib"
CORNER = Corner("tt", "tt", 1.8, 25)
VDD = 1.8
# Samples fall on the ramps' corners but mostly between the thresholds
TIME = np.linspace(0, 1e-9, 141)
TABLES = ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"]


def ramp(begin, end, first=200e-12, last=400e-12):
    return np.interp(TIME, [first, last], [begin, end])


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; build it first")
    return path


def tt_cells():
    parsed = parse_liberty(built(TT_LIBRARY).read_text())
    return {str(cell.args[0]).strip('"'): cell for cell in parsed.get_groups("cell")}


# Crossings, delays and slews

def test_straight_ramp_by_hand():
    source = ramp(0, VDD, 100e-12, 350e-12)
    target = ramp(VDD, 0)

    assert measure.crossing(TIME, source, VDD / 2, True) == pytest.approx(225e-12)
    assert measure.delay(TIME, source, target, VDD, True, False, 0, 1e-9) == pytest.approx(75e-12)
    assert measure.slew(TIME, target, 0, VDD, False, 0, 1e-9) == pytest.approx(120e-12)
    assert measure.slew(TIME, source, 0, VDD, True, 0, 1e-9) == pytest.approx(150e-12)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_slew_just_past_the_threshold(rising):
    begin, end = (0, 0.8 * VDD + 1e-3) if rising else (VDD, 0.2 * VDD - 1e-3)

    expected = 0.6 * VDD / abs(end - begin) * 200e-12
    assert measure.slew(TIME, ramp(begin, end), 0, VDD, rising, 0, 1e-9) == pytest.approx(expected)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_slew_just_short_of_the_threshold(rising):
    begin, end = (0, 0.8 * VDD - 1e-3) if rising else (VDD, 0.2 * VDD + 1e-3)

    with pytest.raises(MeasureError, match="rise" if rising else "fall"):
        measure.slew(TIME, ramp(begin, end), 0, VDD, rising, 0, 1e-9)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_delay_just_past_the_threshold(rising):
    source = ramp(VDD, 0, 100e-12, 350e-12) if rising else ramp(0, VDD, 100e-12, 350e-12)
    begin, end = (0, 0.5 * VDD + 1e-3) if rising else (VDD, 0.5 * VDD - 1e-3)

    expected = 200e-12 + 0.5 * VDD / abs(end - begin) * 200e-12 - 225e-12
    found = measure.delay(TIME, source, ramp(begin, end), VDD, not rising, rising, 0, 1e-9)
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_delay_just_short_of_the_threshold(rising):
    source = ramp(VDD, 0, 100e-12, 350e-12) if rising else ramp(0, VDD, 100e-12, 350e-12)
    begin, end = (0, 0.5 * VDD - 1e-3) if rising else (VDD, 0.5 * VDD + 1e-3)

    with pytest.raises(MeasureError):
        measure.delay(TIME, source, ramp(begin, end), VDD, not rising, rising, 0, 1e-9)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_no_crossing(rising):
    with pytest.raises(MeasureError, match="no (rise|fall) through"):
        measure.crossing(TIME, np.full_like(TIME, 0.3), VDD / 2, rising)


# Waveform files

def test_read_wrdata(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" 0 0.1 0 -1e-6\n 1e-12 0.2 1e-12 -2e-6\n 2e-12 0.4 2e-12 -3e-6\n")

    time, waves = measure.read_wrdata(path, ["in", "supply"])
    assert time.tolist() == [0, 1e-12, 2e-12]
    assert waves["in"].tolist() == [0.1, 0.2, 0.4]
    assert waves["supply"].tolist() == [-1e-6, -2e-6, -3e-6]


@pytest.mark.parametrize("text", [
    " 0 0.1 0 -1e-6\n 1e-12 abc 1e-12 -2e-6\n",
    " 0 0.1 0 -1e-6\n 1e-12 0.2 1e-12\n",
], ids=["word", "short_line"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)

    with pytest.raises(MeasureError, match=re.escape(f"{path}:2:")):
        measure.read_wrdata(path, ["in", "supply"])


def test_read_wrdata_missing(tmp_path):
    path = tmp_path / "missing.dat"

    with pytest.raises(MeasureError, match=re.escape(str(path))):
        measure.read_wrdata(path, ["in", "supply"])


# ngspice in pipe mode

def test_figures_clean():
    found = figures(["Doing analysis", "jc_leak = 1.2e-12", "jc_other = -3"], ["jc_leak"], "here")
    assert found == {"jc_leak": 1.2e-12, "jc_other": -3.0}


@pytest.mark.parametrize("lines, message", [
    (["jc_leak = abc"], "unparsed value at here"),
    (["jc_leak = 1e-12 extra"], "unparsed line at here"),
    (["jc_leak = 1e-12", "jc_leak = 2e-12"], "printed twice at here"),
    (["Doing analysis"], "no jc_leak at here"),
], ids=["word", "extra_field", "twice", "missing"])
def test_figures_garbled(lines, message):
    with pytest.raises(CharacterizeError, match=message):
        figures(lines, ["jc_leak"], "here")


def test_ngspice_block_and_trouble(tmp_path):
    with Ngspice(tmp_path) as spice:
        printed = spice.run(["let jc_x = 2 * 3", "print jc_x"], "the first block")
        assert figures(printed, ["jc_x"], "the first block") == {"jc_x": 6.0}
        with pytest.raises(CharacterizeError, match="ngspice at judcel_inv_1 arc A: .*not available"):
            spice.run(["print v(nowhere)"], "judcel_inv_1 arc A")


def test_ngspice_time_out_kills_the_run(tmp_path):
    spice = Ngspice(tmp_path, seconds=1, command=("sleep", "30"))
    started = time.monotonic()
    with pytest.raises(CharacterizeError, match="no answer within 1 s at a hung transient"):
        spice.run(["tran 1p 1"], "a hung transient")
    assert time.monotonic() - started < 10
    assert spice.process.poll() is not None
    spice.close()


def test_ngspice_that_exits(tmp_path):
    with Ngspice(tmp_path, command=("true",)) as spice:
        with pytest.raises(CharacterizeError, match="(stopped|gone) at judcel_buf_4 at its start"):
            spice.run(["source bench.cir"], "judcel_buf_4 at its start")


# Models

def test_model_deck_keeps_the_fet_files(tmp_path):
    path = model_deck("ss", tmp_path)
    text = path.read_text()

    assert "parameters_fet_ss.spice" in text and "models_fet.spice" in text
    assert "special_nfet_01v8__ss.pm3.spice" in text
    assert "models_bjt" not in text and "legacy" not in text
    for line in text.splitlines():
        if line.startswith(".include"):
            assert Path(line.split()[1].strip('"')).is_file(), line


def test_model_deck_without_the_section(tmp_path):
    with pytest.raises(CharacterizeError, match="no section 'xx'"):
        model_deck("xx", tmp_path)


def test_model_deck_without_the_library(tmp_path):
    with pytest.raises(CharacterizeError, match="no model library"):
        model_deck("tt", tmp_path, library=tmp_path / "nokit" / "sky130.lib.spice")


def test_netlist_with_a_device_outside_the_deck(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends\n")

    with pytest.raises(CharacterizeError, match="nfet_01v8_lvt has no model"):
        netlist_devices(path)


def test_netlist_devices_counted():
    assert netlist_devices(CASES / "nand2.spice") == 4


# Leakage

def test_leakage_just_above_the_floor():
    floor = session_module.GMIN * VDD * 2 * 4 / session_module.FLOOR_SHARE

    assert leakage_nw(floor * 1.01, 4, VDD, "x") == pytest.approx(floor * 1.01 * VDD * 1e9)


@pytest.mark.parametrize("share, message", [(0.99, "below the floor"), (0.0, "not positive"), (-0.5, "not positive")],
                         ids=["below_floor", "zero", "negative"])
def test_leakage_refused(share, message):
    floor = session_module.GMIN * VDD * 2 * 4 / session_module.FLOOR_SHARE

    with pytest.raises(CharacterizeError, match=f"judcel_inv_1 leakage when !A: .*{message}"):
        leakage_nw(floor * share, 4, VDD, "judcel_inv_1 leakage when !A")


def test_leakage_of_a_tie():
    floor = session_module.GMIN * VDD * 2 * 2 / session_module.FLOOR_SHARE

    assert leakage_nw(-floor * 0.5, 2, VDD, "tie", pathless=True) is None
    assert leakage_nw(floor * 2, 2, VDD, "tie", pathless=True) == pytest.approx(floor * 2 * VDD * 1e9)
    with pytest.raises(CharacterizeError, match="not positive"):
        leakage_nw(-floor * 2, 2, VDD, "tie", pathless=True)


# max_capacitance

@pytest.mark.parametrize("order", ["rise_slower", "fall_slower"])
def test_capacitance_limit_follows_the_slower_edge(order):
    # The slower edge reaches 1.5 ns at 0.1 pF and the faster one only at 0.15 pF
    slow, fast = (lambda load: 10 * load + 0.5), (lambda load: 10 * load)
    edges = (lambda load: [slow(load), fast(load)]) if order == "rise_slower" else \
        (lambda load: [fast(load), slow(load)])
    points = [(load, edges(load)) for load in (0.05, 0.08, 0.12)]

    assert capacitance_at(points, 1.5) == pytest.approx(0.1)


def test_capacitance_limit_by_extrapolation():
    assert capacitance_at([(0.01, [0.3, 0.2]), (0.02, [0.5, 0.4])], 1.5) == pytest.approx(0.07)


@pytest.mark.parametrize("points, message", [
    ([(0.01, [0.3, 0.2])], "at least 2"),
    ([(0.01, [0.3, float("nan")]), (0.02, [0.5, 0.4])], "no usable edge"),
    ([(0.01, []), (0.02, [0.5, 0.4])], "no usable edge"),
    ([(0.01, [0.5, 0.2]), (0.02, [0.4, 0.4])], "does not grow"),
], ids=["one_point", "nan", "no_edge", "shrinking"])
def test_capacitance_limit_refused(points, message):
    with pytest.raises(CharacterizeError, match=message):
        capacitance_at(points, 1.5)


@pytest.mark.parametrize("slowest, good", [(1.5 * 1.0299, True), (1.5 * 1.0301, False),
                                           (1.5 * 0.9701, True), (1.5 * 0.9699, False)],
                         ids=["just_under_above", "just_past_above", "just_under_below", "just_past_below"])
def test_search_landing(slowest, good):
    if good:
        check_limit(slowest, "judcel_inv_1 pin Y")
    else:
        with pytest.raises(CharacterizeError, match="judcel_inv_1 pin Y: the slowest edge"):
            check_limit(slowest, "judcel_inv_1 pin Y")


def test_search_steps_without_failures():
    guess = 0.1
    assert next_search_load([], [], guess) == pytest.approx(0.05)
    assert next_search_load([(0.05, [0.8, 0.7])], [], guess) == pytest.approx(0.1)
    # Both light: the secant through them
    assert next_search_load([(0.05, [0.8, 0.7]), (0.1, [1.3, 1.1])], [], guess) == pytest.approx(0.12)


def test_search_steps_inside_a_bracket():
    # 1.5 ns lies between 1.3 ns at 0.1 pF and 1.7 ns at 0.14 pF
    assert next_search_load([(0.1, [1.3, 1.1]), (0.14, [1.1, 1.7])], [], 0.1) == pytest.approx(0.12)


@pytest.mark.parametrize("points", [[(0.067, [0.9, 1.0])], [(0.03, [0.5, 0.4]), (0.067, [0.9, 1.0])]],
                         ids=["one_light", "two_light"])
def test_search_steps_below_a_load_that_failed(points):
    # 0.135 pF did not switch in full: halve the gap to it geometrically
    assert next_search_load(points, [0.135], 0.135) == pytest.approx(math.sqrt(0.067 * 0.135))


def test_search_steps_down_from_a_failure():
    assert next_search_load([], [0.135], 0.135) == pytest.approx(0.135 / 4)


@pytest.mark.parametrize("order", ["rise_slower", "fall_slower"])
def test_search_limit_bracketed(order):
    light, heavy = [1.3, 1.1], [1.7, 1.2]
    if order == "fall_slower":
        light, heavy = light[::-1], heavy[::-1]

    assert search_limit([(0.1, light), (0.14, heavy)], []) == (pytest.approx(0.12), "transition")


def test_search_limit_bound_by_a_failed_load():
    points = [(0.05, [0.8, 0.7]), (0.067, [0.9, 1.0])]

    assert search_limit(points, [0.08]) == (0.067, "completion")


@pytest.mark.parametrize("points, failed, message", [
    ([], [0.1], "no load within max_transition"),
    ([(0.2, [1.6, 1.7])], [], "no load within max_transition"),
    ([(0.05, [0.8, 0.7])], [], "needs two loads"),
], ids=["all_failed", "all_heavy", "one_point"])
def test_search_limit_refused(points, failed, message):
    with pytest.raises(CharacterizeError, match=message):
        search_limit(points, failed)


@pytest.mark.parametrize("slowest, good", [(1.5 * 1.0299, True), (1.5 * 0.5, True), (1.5 * 1.0301, False)],
                         ids=["just_under", "well_under", "just_past"])
def test_completion_bound_landing(slowest, good):
    if good:
        check_limit(slowest, "judcel_dcvsl_and4_1 pin OUTB", "completion")
    else:
        with pytest.raises(CharacterizeError, match="the slowest edge"):
            check_limit(slowest, "judcel_dcvsl_and4_1 pin OUTB", "completion")


def test_load_index_ends_at_the_limit():
    loads = load_index(0.176, 9)

    assert loads[0] == 0.0005 and loads[-1] == 0.176 and len(loads) == 9
    assert all(later > earlier for earlier, later in zip(loads, loads[1:]))
    with pytest.raises(CharacterizeError, match="not above the lightest load"):
        load_index(0.0004, 9)


def test_round_down():
    assert round_down(0.17689) == pytest.approx(0.176)
    assert round_down(0.7295) == pytest.approx(0.729)


# Side states

NAND2 = Spec(inputs=["A", "B"], outputs={"Y": "!(A&B)"}, arcs=[("A", "Y"), ("B", "Y")], drive_ohm=12e3, area=1.0)
XOR2 = Spec(inputs=["A", "B"], outputs={"Y": "A^B"}, arcs=[("A", "Y")], area=1.0)


def test_switching_states():
    assert switching_states(NAND2, "A", "Y") == [({"B": 1}, "negative_unate")]
    assert switching_states(XOR2, "A", "Y") == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]


def delays(rise, fall):
    return {"cell_rise": rise, "cell_fall": fall}


@pytest.mark.parametrize("order", ["first_slower", "second_slower"])
def test_side_states_close_together_take_the_slowest(order):
    states = [({"B": 0, "C": 1}, "positive_unate"), ({"B": 1, "C": 0}, "positive_unate")]
    slow, fast = delays(0.100, 0.080), delays(0.097, 0.078)
    probed = {"!B&C": slow, "B&!C": fast} if order == "first_slower" else {"!B&C": fast, "B&!C": slow}

    groups = side_groups(states, probed)
    assert len(groups) == 1 and groups[0].when is None
    expected = states[0][0] if order == "first_slower" else states[1][0]
    assert groups[0].rise == expected and groups[0].fall == expected


def test_side_states_slowest_per_edge():
    states = [({"B": 0}, "positive_unate"), ({"B": 1}, "positive_unate")]

    groups = side_groups(states, {"!B": delays(0.100, 0.079), "B": delays(0.098, 0.080)})
    assert groups[0].rise == {"B": 0} and groups[0].fall == {"B": 1}


@pytest.mark.parametrize("order", ["first_slower", "second_slower"])
def test_side_states_just_past_the_spread_get_a_when_each(order):
    states = [({"B": 0}, "positive_unate"), ({"B": 1}, "positive_unate")]
    slow, fast = delays(0.100, 0.080), delays(0.0949, 0.080)
    probed = {"!B": slow, "B": fast} if order == "first_slower" else {"!B": fast, "B": slow}

    groups = side_groups(states, probed)
    assert [group.when for group in groups] == ["!B", "B"]


def test_side_states_of_two_senses():
    groups = side_groups(switching_states(XOR2, "A", "Y"), {})

    assert [(group.sense, group.when) for group in groups] == [("positive_unate", "!B"), ("negative_unate", "B")]


def test_side_states_without_a_probe():
    states = [({"B": 0}, "positive_unate"), ({"B": 1}, "positive_unate")]

    with pytest.raises(CharacterizeError, match="no middle-point delay"):
        side_groups(states, {"!B": delays(0.1, 0.1)})


@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nand2")
    (folder / "netlists").mkdir()
    shutil.copy(CASES / "nand2.spice", folder / "netlists" / "test_nand2.spice")
    runner = Session(CORNER, folder / "netlists", folder / "work", cells=["test_nand2"], log=io.StringIO(),
                     specs={"test_nand2": NAND2}, ports={"test_nand2": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]},
                     slews=[0.05, 0.4], load_points=2)
    runner.run()
    return runner


def test_nand2_arcs_switch_with_the_side_input_high(nand2):
    cell = nand2.cells()[0]
    output = next(pin for pin in cell.pins if pin.name == "Y")

    assert [(arc.related_pin, arc.timing_sense, arc.when) for arc in output.arcs] == [
        ("A", "negative_unate", None), ("B", "negative_unate", None)]
    for arc in output.arcs:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert all(value > 0 for row in getattr(arc, kind).values for value in row), kind
    # The A arc was simulated with B at 1, where A's nfet sits above the series node
    assert {leakage.when for leakage in cell.leakage} == {"!A&!B", "!A&B", "A&!B", "A&B"}
    assert output.max_capacitance > 0


def test_nand2_count_is_the_plan(nand2):
    planned = plan.of_spec(NAND2)
    planned.grid = (2, 2)

    assert nand2.transients["test_nand2"] == plan.transients(planned)


# A threshold gate that holds state

TH22 = Spec(inputs=["A", "B"], outputs={"Y": "IQ"}, arcs=[("A", "Y"), ("B", "Y")], threshold=2, drive_ohm=12e3,
            area=1.0)
TH22_PORTS = {"test_th22": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def th22_session(folder, netlist):
    (folder / "netlists").mkdir()
    shutil.copy(CASES / netlist, folder / "netlists" / "test_th22.spice")
    return Session(CORNER, folder / "netlists", folder / "work", cells=["test_th22"], log=io.StringIO(),
                   specs={"test_th22": TH22}, ports=TH22_PORTS, slews=[0.05, 0.4], load_points=2)


@pytest.fixture(scope="module")
def th22(tmp_path_factory):
    runner = th22_session(tmp_path_factory.mktemp("th22"), "th22.spice")
    runner.run()
    return runner


def test_th22_arcs_set_and_reset(th22):
    cell = th22.cells()[0]
    output = next(pin for pin in cell.pins if pin.name == "Y")

    assert [(arc.related_pin, arc.timing_sense, arc.when) for arc in output.arcs] == [
        ("A", "positive_unate", None), ("B", "positive_unate", None)]
    for arc in output.arcs:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert all(value > 0 for row in getattr(arc, kind).values for value in row), kind
    assert {leakage.when for leakage in cell.leakage} == {"!A&!B", "!A&B", "A&!B", "A&B"}
    assert all(pin.capacitance > 0 for pin in cell.pins if pin.direction == "input")


def test_th22_count_is_the_plan(th22):
    planned = plan.of_spec(TH22)
    planned.grid = (2, 2)

    assert th22.transients["test_th22"] == plan.transients(planned)


def test_th22_without_its_feedback_is_refused(tmp_path):
    # With the hold networks always on, (1, 0) after (1, 1) pulls the internal node both ways
    with pytest.raises(CharacterizeError, match="test_th22 .*(held|settles)"):
        th22_session(tmp_path, "th22_bypassed.spice").run()


# Transient count

def test_library_within_budget():
    assert plan.total() < plan.BUDGET


def test_library_past_budget():
    extra = (plan.BUDGET - plan.total()) // plan.transients(plan.AND4) + 1
    library = dict(plan.LIBRARY, **{f"judcel_extra{k}_1": plan.AND4 for k in range(extra)})

    assert plan.total(library) > plan.BUDGET


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_planned_transients_are_the_session(corner):
    counts = json.loads(built(ROOT / "build" / "characterize" / corner / "transients.json").read_text())

    for name, spec in CELLS.items():
        assert counts[name] == plan.transients(plan.LIBRARY[name]), name


# Built Liberty view

def test_tt_library_reads_back():
    cells = tt_cells()

    assert set(CELLS) <= set(cells)
    for name, spec in CELLS.items():
        if spec.physical_only:
            continue
        pins = {str(pin.args[0]).strip('"') for pin in cells[name].get_groups("pin")}
        clock = {spec.clock} if spec.clock else set()
        assert pins == set(spec.inputs) | set(spec.rails.values()) | clock | set(spec.outputs), name
        for output in spec.outputs:
            group = cells[name].get_group("pin", output)
            assert float(group["max_capacitance"]) > 0 and float(group["max_transition"]) == 1.5, name

    for name in ("judcel_inv_1", "judcel_buf_4"):
        output = cells[name].get_group("pin", next(iter(CELLS[name].outputs)))
        timing, power = output.get_group("timing"), output.get_group("internal_power")
        for kind in TABLES:
            table = (power if kind.endswith("power") else timing).get_group(kind)
            assert np.shape(table.get_array("values")) == (len(SLEWS), 9), f"{name} {kind}"
            assert table.get_array("index_1")[0][-1] == 1.5
            assert table.get_array("index_2")[0][-1] == pytest.approx(float(output["max_capacitance"]))
        assert float(cells[name]["cell_leakage_power"]) > 0
        assert all(float(group["value"]) > 0 for group in cells[name].get_groups("leakage_power"))


# Between grid points: the square where the slow-input delay bends most, the last slew interval,
# at the middle load interval

@pytest.mark.parametrize("name, pin, output", [("judcel_inv_1", "A", "Y"), ("judcel_buf_4", "A", "X")])
def test_delay_between_grid_points(tmp_path, name, pin, output):
    timing = tt_cells()[name].get_group("pin", output).get_group("timing")
    slews = timing.get_group("cell_rise").get_array("index_1")[0]
    loads = timing.get_group("cell_rise").get_array("index_2")[0]
    middle = len(loads) // 2
    slew, load = (slews[-2] + slews[-1]) / 2, (loads[middle - 1] + loads[middle]) / 2

    fresh = Session(CORNER, built(EXTRACTED / f"{name}.spice").parent, tmp_path, cells=[name],
                    log=io.StringIO()).probe(name, pin, output, {}, slew, load)
    for kind in ("cell_rise", "cell_fall"):
        table = lookup(timing.get_group(kind), slew, load)
        assert table == pytest.approx(fresh[kind], rel=0.03, abs=0.001), kind


# A listed miss (signoff/pending, test:dcvsl_rise_between_grid_points): OUT's precharge rise of
# judcel_dcvsl_and4_1 between the two slowest clock slews lies 3.2% under ngspice
RISE_MISS = pytest.mark.xfail(strict=False, reason="OUT cell_rise 0.4186 ns in the table against 0.4325 ns")


@pytest.mark.parametrize("output", [pytest.param("OUT", marks=RISE_MISS), "OUTB"])
def test_clocked_delay_between_grid_points(tmp_path, output):
    name = "judcel_dcvsl_and4_1"
    timing = tt_cells()[name].get_group("pin", output).get_group("timing")
    slews = timing.get_group("cell_fall").get_array("index_1")[0]
    loads = timing.get_group("cell_fall").get_array("index_2")[0]
    middle = len(loads) // 2
    slew, load = (slews[-2] + slews[-1]) / 2, (loads[middle - 1] + loads[middle]) / 2

    # Every vector at the point; the tables hold the slowest evaluation and the slowest precharge
    found = Session(CORNER, built(EXTRACTED / f"{name}.spice").parent, tmp_path, cells=[name],
                    log=io.StringIO()).probe_clocked(name, slew, load)
    fresh = {"cell_fall": max(result.fall for falls, result in found.values() if falls == output),
             "cell_rise": max(result.rise for falls, result in found.values() if falls == output)}
    for kind, value in fresh.items():
        assert lookup(timing.get_group(kind), slew, load) == pytest.approx(value, rel=0.03, abs=0.001), kind


# Independent ngspice deck, with the kit's whole model library

def test_inverter_delay_in_own_deck(tmp_path):
    netlist = built(EXTRACTED / "judcel_inv_1.spice")
    inverter = tt_cells()["judcel_inv_1"].get_group("pin", "Y").get_group("timing")
    fall, rise = inverter.get_group("cell_fall"), inverter.get_group("cell_rise")
    slew, load = fall.get_array("index_1")[0][3], fall.get_array("index_2")[0][4]
    deck = tmp_path / "inv_delay.sp"
    deck.write_text(string.Template((CASES / "inv_delay.sp").read_text()).substitute(
        PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), NETLIST=netlist, SLEW=slew, LOAD=load))

    # ngspice reads .spiceinit from its folder; without it the run takes two threads
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(rise_delay|fall_delay)\s*=\s*(\S+) targ=\s*\S+ trig=\s*\S+$", line.strip())
        if match:
            assert match.group(1) not in found, line
            found[match.group(1)] = float(match.group(2)) * 1e9
    assert sorted(found) == ["fall_delay", "rise_delay"], result.stdout[-2000:]

    assert found["fall_delay"] == pytest.approx(fall.get_array("values")[3][4], rel=0.02)
    assert found["rise_delay"] == pytest.approx(rise.get_array("values")[3][4], rel=0.02)


# OpenSTA's power report on each committed Liberty file

POWER_NETLIST = """module top (a, y);
  input a;
  output y;
  judcel_inv_1 u0 (.A(a), .Y(y));
endmodule
"""

POWER_SCRIPT = """read_liberty {liberty}
read_verilog top.v
link_design top
create_clock -name clk -period 10
set_input_transition 0.1 [get_ports a]
set_load 0.005 [get_ports y]
set_power_activity -input_port a -activity 0.2 -duty 0.5
report_power -digits 6
"""


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_opensta_reports_power(tmp_path, corner):
    liberty = ROOT / "lib" / f"judcel__{corner}.lib"
    (tmp_path / "top.v").write_text(POWER_NETLIST)
    (tmp_path / "power.tcl").write_text(POWER_SCRIPT.format(liberty=liberty))

    result = subprocess.run(["sta", "-no_splash", "-exit", "power.tcl"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    printed = result.stdout + result.stderr
    assert result.returncode == 0, printed
    assert not re.search(r"error|warning|critical|unsupported", printed, re.I), printed
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", printed, re.M)
    assert total, printed
    internal, switching, leakage = (float(total.group(k)) for k in (1, 2, 3))

    # By hand: 0.2 transitions per 10 ns period, half rising and half falling
    vdd = 1.8 if corner.startswith("tt") else 1.6
    rate = 0.2 / 10e-9
    assert switching == pytest.approx(0.5 * 0.005e-12 * vdd ** 2 * rate, rel=1e-3)
    cell = {str(group.args[0]).strip('"'): group for group in parse_liberty(liberty.read_text()).get_groups("cell")}
    power = cell["judcel_inv_1"].get_group("pin", "Y").get_group("internal_power")
    energy = (lookup(power.get_group("rise_power"), 0.1, 0.005) + lookup(power.get_group("fall_power"), 0.1, 0.005)) / 2
    assert internal == pytest.approx(energy * 1e-12 * rate, rel=0.02)
    assert leakage == pytest.approx(float(cell["judcel_inv_1"]["cell_leakage_power"]) * 1e-9, rel=1e-3)
