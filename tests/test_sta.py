import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "sta.tcl"
SDC = ROOT / "block" / "eq4.sdc"
ROUTED = ROOT / "build" / "block"
NETLIST = ROUTED / "eq4_routed.v"
SPEF = ROUTED / "eq4.spef"
LIBERTY = {corner: ROOT / "build" / "lib" / f"judcel__{corner}.lib" for corner in ("tt_025C_1v80", "ss_100C_1v60")}
TT = LIBERTY["tt_025C_1v80"]


def sta(liberty=TT, sdc=SDC, spef=SPEF):
    assert shutil.which("sta"), "sta not on PATH"
    for path in (NETLIST, SPEF, liberty, sdc):
        assert path.is_file(), f"{path} missing, run make first"
    env = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(NETLIST), SPEF=str(spef), SDC=str(sdc))
    return subprocess.run(["sta", "-no_splash", "-exit", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=300)


def sdc_with(tmp_path, old, new, name="eq4.sdc"):
    text = SDC.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {SDC}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def cell_of(text, name):
    start = text.index(f'cell ("{name}")')
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return start, end + 1
    raise AssertionError(f"{name} is not closed")


@pytest.mark.parametrize("corner", LIBERTY)
def test_routed_block_meets_timing(corner):
    run = sta(LIBERTY[corner])
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAIL" not in run.stdout
    for check in ("setup", "hold"):
        slack = re.search(rf"^worst {check} slack: (\S+)$", run.stdout, re.M)
        assert slack and float(slack.group(1)) >= 0, run.stdout


def test_unconstrained_output_fails(tmp_path):
    run = sta(sdc=sdc_with(tmp_path, "{and_t and_f and2_t and2_f agree_t agree_f}", "{and_t and2_t and2_f agree_t agree_f}"))
    assert run.returncode == 1, run.stdout
    assert "FAIL: check_setup" in run.stdout
    assert re.search(r"unconstrained endpoint.*\n\s+and_f\b", run.stdout), run.stdout


def test_inputs_after_rising_edge_fail(tmp_path):
    run = sta(sdc=sdc_with(tmp_path, "-clock clk -clock_fall [all_inputs", "-clock clk [all_inputs"))
    assert run.returncode == 1, run.stdout
    assert re.search(r"FAIL: reduce_and/A is reached from a rising clock edge", run.stdout), run.stdout


def test_slow_evaluation_fails_at_the_falling_edge(tmp_path):
    text = TT.read_text()
    start, end = cell_of(text, "judcel_dcvsl_and4_1")

    def six(group):
        return group.group(1) + re.sub(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", "6", group.group(2)) + group.group(3)

    cell, count = re.subn(r'(cell_fall \("[^"]*"\) \{.*?values \()(.*?)(\);)', six, text[start:end], flags=re.S)
    assert count == 2, "expected cell_fall tables on CLK->OUT and CLK->OUTB"
    liberty = tmp_path / TT.name
    liberty.write_text(text[:start] + cell + text[end:])

    run = sta(liberty)
    assert run.returncode == 1, run.stdout
    assert "FAIL: negative setup slack" in run.stdout
    assert re.search(r"^and_[tf] \(output\)\s+\S+\s+6\.\d+\s+-\S+ \(VIOLATED\)$", run.stdout, re.M), run.stdout

    # The same cell passes when its outputs are captured a whole period after the rising edge
    whole_period = sdc_with(tmp_path, "-clock clk -clock_fall [get_ports {and_t", "-clock clk [get_ports {and_t",
                            "whole_period.sdc")
    assert sta(liberty, whole_period).returncode == 0


def test_overloaded_output_fails(tmp_path):
    text = TT.read_text()
    start, end = cell_of(text, "judcel_dcvsl_and4_1")
    limit = float(re.search(r'pin \("OUT"\) \{.*?max_capacitance : (\S+);', text[start:end], re.S).group(1))
    sdc = tmp_path / "eq4.sdc"
    sdc.write_text(SDC.read_text() + f"set_load {limit * 1.2:.4f} [get_ports and_t]\n")

    run = sta(sdc=sdc)
    assert run.returncode == 1, run.stdout
    assert re.search(r"^max capacitance\n(.*\n)*?reduce_and/OUT .*\(VIOLATED\)$", run.stdout, re.M), run.stdout
    assert "FAIL: slew, capacitance or pulse width violated" in run.stdout


def test_net_without_parasitics_fails(tmp_path):
    text = SPEF.read_text()
    partial = re.sub(r"\*D_NET \*1 .*?\*END\n", "", text, count=1, flags=re.S)
    assert partial != text
    spef = tmp_path / "eq4.spef"
    spef.write_text(partial)

    run = sta(spef=spef)
    assert run.returncode == 1, run.stdout
    assert re.search(r"FAIL: [1-9]\d* nets without parasitics", run.stdout), run.stdout


def test_missing_spef_fails(tmp_path):
    env = dict(os.environ, LIBERTY=str(TT), NETLIST=str(NETLIST), SPEF=str(tmp_path / "eq4.spef"), SDC=str(SDC))
    run = subprocess.run(["sta", "-no_splash", "-exit", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 1
    assert "set SPEF to a file" in run.stdout + run.stderr


def test_underloaded_edcvsl_output_fails(tmp_path):
    text = TT.read_text()
    start, end = cell_of(text, "judcel_edcvsl2_and4_1")
    limit = float(re.search(r'pin \("OUT"\) \{.*?min_capacitance : (\S+);', text[start:end], re.S).group(1))
    assert limit > 0
    sdc = tmp_path / "eq4.sdc"
    sdc.write_text(SDC.read_text() + "set_load 0 [get_ports and2_t]\n")

    run = sta(sdc=sdc)
    assert run.returncode == 1, run.stdout
    assert re.search(r"^min capacitance\n(.*\n)*?reduce_and2/OUT .*\(VIOLATED\)$", run.stdout, re.M), run.stdout
    assert "FAIL: slew, capacitance or pulse width violated" in run.stdout

