import math
import os
import re
import string
import subprocess
from pathlib import Path

import pytest

from judcel.cells.threshold import TH22, Threshold
from judcel.sizing import SizingError
from judcel.sizing import parse
from judcel.sizing_threshold import EXPECTED, FIGURES, LEVELS, delays, holds

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NETLIST = ROOT / "build" / "extracted" / "judcel_th22_1.spice"
VDD = 1.8
LOAD = 0.01
SECONDS = 120

# Y at the end of each step of the deck: 00 11 10 01 00 01 10 11
STEPS = ["00", "11", "10", "01", "00", "01", "10", "11"]
HELD = [0, 1, 1, 1, 0, 0, 0, 1]
NAMES = [f"y_{step}" for step in range(len(STEPS))] + ["lowest_hold_1", "highest_hold_0"]

# The bypass across each feedback device, far below the on resistance of any device
BYPASS_OHMS = 1


def built():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run signoff extract first")
    return NETLIST


def bypassed(text):
    """The netlist with a resistor across each device gated by Y that has Z on a terminal."""
    lines = text.splitlines()
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    shorts = []
    for line in lines[:end]:
        fields = line.split()
        if len(fields) < 5 or not fields[0].upper().startswith("X"):
            continue
        drain, gate, source = fields[1:4]
        if gate.upper() == "Y" and "Z" in (drain.upper(), source.upper()):
            shorts.append(f"Rbypass_{fields[0]} {drain} {source} {BYPASS_OHMS}")
    if len(shorts) != 2:
        raise ValueError(f"{len(shorts)} feedback devices found, expected one nfet and one pfet")
    return "\n".join(lines[:end] + shorts + lines[end:]) + "\n"


def simulate(folder, netlist):
    deck = folder / "th22_hold.sp"
    deck.write_text(string.Template((CASES / "th22_hold.sp").read_text()).substitute(
        PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), NETLIST=netlist, LOAD=LOAD))
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                timeout=SECONDS, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        pytest.fail(f"th22_hold.sp gave no answer within {SECONDS} s")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(\w+)\s*=\s*(\S+)", line.strip())
        if match and match.group(1) in NAMES:
            assert match.group(1) not in found, line
            value = float(match.group(2))
            assert math.isfinite(value), line
            found[match.group(1)] = value
    missing = [name for name in NAMES if name not in found]
    assert not missing, f"no {', '.join(missing)} in:\n{result.stdout[-3000:]}"
    return found


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("good"), built())


@pytest.fixture(scope="module")
def without_feedback(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bypassed")
    netlist = folder / "judcel_th22_1.spice"
    netlist.write_text(bypassed(built().read_text()))
    return simulate(folder, netlist)


# Extracted cell
@pytest.mark.parametrize("step", range(len(STEPS)), ids=[f"{step}_{vector}" for step, vector in enumerate(STEPS)])
def test_extracted_cell_ends_each_step_at_its_level(good, step):
    assert good[f"y_{step}"] == pytest.approx(HELD[step] * VDD, abs=0.1 * VDD)


def test_extracted_cell_holds_through_10_and_01(good):
    assert good["lowest_hold_1"] > 0.9 * VDD
    assert good["highest_hold_0"] < 0.1 * VDD


def test_without_feedback_y_leaves_a_held_value_on_10(without_feedback):
    left_1 = without_feedback["y_2"] < VDD / 2
    left_0 = without_feedback["y_6"] > VDD / 2
    assert left_1 or left_0, without_feedback


# Bypass
def test_bypass_shorts_both_feedback_devices():
    text = bypassed(built().read_text())
    shorts = [line.split() for line in text.splitlines() if line.startswith("Rbypass_")]
    assert sorted(sorted(node.lower() for node in fields[1:3]) for fields in shorts) == [["hn", "z"], ["hp", "z"]]


def test_bypass_of_a_netlist_without_feedback_fails():
    text = ".subckt judcel_inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n"
    with pytest.raises(ValueError, match="0 feedback devices"):
        bypassed(text)


# Networks
def test_th22_networks():
    assert TH22.name == "judcel_th22_1"
    assert TH22.set_terms() == [["A", "B"]]
    assert TH22.reset_terms() == [["A", "B"]]
    assert TH22.hold_terms() == {"hold0": [["A"], ["B"]], "hold1": [["A"], ["B"]]}


def test_th23_networks():
    gate = Threshold(2, ("A", "B", "C"))
    assert gate.name == "judcel_th23_1"
    assert gate.set_terms() == [["A", "B"], ["A", "C"], ["B", "C"]]
    assert gate.hold_terms()["hold0"] == [["A", "B"], ["A", "C"], ["B", "C"]]


# Sizing output
def figures(**changes):
    values = {"rise_a": 2.5e-10, "rise_b": 2.6e-10, "fall_a": 2.7e-10, "fall_b": 2.4e-10}
    values.update({name: level * VDD for name, level in zip(LEVELS, EXPECTED)})
    values.update(changes)
    return values


def test_sizing_takes_the_slower_input():
    assert delays(figures()) == (2.6e-10, 2.7e-10)


def test_sizing_refuses_a_point_that_loses_a_hold():
    assert holds(figures(), VDD)
    assert not holds(figures(y_3=0.5 * VDD), VDD)


def test_sizing_parse_reads_every_figure():
    lines = ["@@ point 0"] + [f"{name} = {value}" for name, value in figures().items()] + ["@@ end"]
    assert parse(lines, 1, FIGURES) == [figures()]
    with pytest.raises(SizingError, match="no y_8"):
        parse([line for line in lines if not line.startswith("y_8")], 1, FIGURES)
    assert set(FIGURES) == set(figures())
