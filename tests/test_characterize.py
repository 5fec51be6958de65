import io
import os
import re
import string
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from judcel.characterize import measure, plan
from judcel.characterize.cells import CELLS
from judcel.characterize.measure import MeasureError
from judcel.characterize.model import CharacterizeError, Corner
from judcel.characterize.session import Session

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


def session(tmp_path, name="judcel_inv_1", placeholder=True):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    if placeholder:
        (netlists / f"{name}.spice").write_text(f".subckt {name}\n.ends {name}\n")
    (tmp_path / "work" / CORNER.name).mkdir(parents=True)
    return Session(CORNER, netlists, tmp_path / "work", cells=[name], log=io.StringIO())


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


# Session output

CLEAN = [
    "@@ cell judcel_inv_1",
    "@@ leak judcel_inv_1 0",
    "jc_leak = 1.2e-12",
    "@@ leak judcel_inv_1 1",
    "jc_leak = 3.4e-12",
    "@@ tran judcel_inv_1:A:Y:2:3",
    "No. of Data Rows : 1522",
    "@@ done judcel_inv_1",
    "@@ end",
]


def test_parse_clean(tmp_path):
    runner = session(tmp_path)
    runner.control()

    runner.parse(CLEAN)
    assert runner.figures == {("judcel_inv_1", 0): 1.2e-12, ("judcel_inv_1", 1): 3.4e-12}


def test_parse_garbled_figure(tmp_path):
    runner = session(tmp_path)
    runner.control()

    with pytest.raises(CharacterizeError, match="jc_leak = abc"):
        runner.parse(CLEAN[:2] + ["jc_leak = abc"] + CLEAN[3:])


@pytest.mark.parametrize("marker", [
    "@@tran judcel_inv_1:A:Y:2:3",
    "@@ tran",
    "@@ tran judcel_inv_1:A:Y:2",
    "@@ leak judcel_inv_1 x",
], ids=["no_space", "no_key", "short_key", "word_state"])
def test_parse_garbled_marker(tmp_path, marker):
    runner = session(tmp_path)
    runner.control()

    with pytest.raises(CharacterizeError):
        runner.parse(CLEAN[:5] + [marker] + CLEAN[6:])


def test_parse_ngspice_error(tmp_path):
    runner = session(tmp_path)
    runner.control()

    with pytest.raises(CharacterizeError, match="judcel_inv_1 arc A at slew 2, load 3: Error: timestep too small"):
        runner.parse(CLEAN[:6] + ["Error: timestep too small"] + CLEAN[6:])


def test_parse_without_end(tmp_path):
    runner = session(tmp_path)
    runner.control()

    with pytest.raises(CharacterizeError, match="stopped at judcel_inv_1 arc A at slew 2, load 3"):
        runner.parse(CLEAN[:6])


# Deck

def test_control_without_netlist(tmp_path):
    with pytest.raises(CharacterizeError, match="judcel_inv_1: no extracted netlist"):
        session(tmp_path, placeholder=False).control()


def test_control_in_a_fresh_work_folder(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "judcel_inv_1.spice").write_text(".subckt judcel_inv_1\n.ends judcel_inv_1\n")
    runner = Session(CORNER, netlists, tmp_path / "work", cells=["judcel_inv_1"], log=io.StringIO())

    assert "@@ end" in runner.control()


# Transient count

def test_library_within_budget():
    assert plan.total() < plan.BUDGET


def test_library_past_budget():
    extra = (plan.BUDGET - plan.total()) // plan.transients(plan.AND4) + 1
    library = dict(plan.LIBRARY, **{f"judcel_extra{k}_1": plan.AND4 for k in range(extra)})

    assert plan.total(library) > plan.BUDGET


@pytest.mark.parametrize("name", ["judcel_inv_1", "judcel_buf_4"])
def test_planned_transients_are_the_deck(tmp_path, name):
    deck = session(tmp_path, name).control()

    written = sum(line.startswith("tran ") for line in deck.splitlines())
    assert plan.transients(plan.LIBRARY[name]) == written


# Built Liberty view

def test_tt_library_reads_back():
    cells = tt_cells()

    assert set(CELLS) <= set(cells)
    for name, spec in CELLS.items():
        if spec.physical_only:
            continue
        pins = {str(pin.args[0]).strip('"') for pin in cells[name].get_groups("pin")}
        assert pins == set(spec.inputs) | set(spec.outputs), name

    for name in ("judcel_inv_1", "judcel_buf_4"):
        output = cells[name].get_group("pin", next(iter(CELLS[name].outputs)))
        timing, power = output.get_group("timing"), output.get_group("internal_power")
        for kind in TABLES:
            values = (power if kind.endswith("power") else timing).get_group(kind).get_array("values")
            assert np.shape(values) == (5, 5), f"{name} {kind}"


# Independent ngspice deck

def test_inverter_delay_in_own_deck(tmp_path):
    netlist = built(EXTRACTED / "judcel_inv_1.spice")
    inverter = tt_cells()["judcel_inv_1"].get_group("pin", "Y").get_group("timing")
    deck = tmp_path / "inv_delay.sp"
    deck.write_text(string.Template((CASES / "inv_delay.sp").read_text()).substitute(
        PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), NETLIST=netlist))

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

    # Slew index 2 is 0.15 ns and load index 2 is 0.005 pF
    assert found["fall_delay"] == pytest.approx(inverter.get_group("cell_fall").get_array("values")[2][2], rel=0.02)
    assert found["rise_delay"] == pytest.approx(inverter.get_group("cell_rise").get_array("values")[2][2], rel=0.02)
