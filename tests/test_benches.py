import re
from pathlib import Path

import pytest

from judcel import benches

ROOT = Path(__file__).resolve().parent.parent


def test_committed_bench_is_the_generator_output():
    for path, build in benches.BENCHES.items():
        assert (ROOT / path).read_text() == build(), f"{path} differs from python -m judcel.benches"


def clock_points(text, name):
    """Breakpoints (ns, level) of a clock source in a bench."""
    block = re.search(rf"^{name} \S+ 0 pwl\(\n((?:\+ .*\n)+)", text, re.M).group(1)
    words = block.replace("+", " ").replace(")", " ").split()
    return [(float(time[:-1]), int(level[1])) for time, level in zip(words[0::2], words[1::2])]


# Clocks of the three copies
@pytest.mark.parametrize("build", [benches.dcvsl_and4, benches.edcvsl2_and4])
@pytest.mark.parametrize("edge, name", [(100, "Vclk"), (50, "Vclk_e50"), (200, "Vclk_e200")])
def test_each_clock_has_its_own_edges_on_the_same_cycles(build, edge, name):
    points = clock_points(build(), name)
    rises = [(start, end) for (start, low), (end, high) in zip(points, points[1:]) if (low, high) == (0, 1)]
    falls = [(start, end) for (start, high), (end, low) in zip(points, points[1:]) if (high, low) == (1, 0)]
    assert len(rises) == len(falls) == 96
    for start, end in rises + falls:
        assert 0.6 * (end - start) == pytest.approx(edge / 1000, abs=1e-4)
    assert [start for start, _ in rises] == pytest.approx([cycle * 10 + 5 for cycle in range(96)])
    assert [start for start, _ in falls] == pytest.approx([cycle * 10 + 10 for cycle in range(96)])


@pytest.mark.parametrize("build", [benches.dcvsl_and4, benches.edcvsl2_and4])
def test_every_clock_is_low_before_the_data_moves(build):
    points = clock_points(build(), "Vclk_e200")
    falls_end = [end for (_, high), (end, low) in zip(points, points[1:]) if (high, low) == (1, 0)]
    assert max(end % 10 for end in falls_end) < benches.DATA_DELAY_NS


# Loads and delays of each copy
@pytest.mark.parametrize("tail", ["", "_e50", "_e200"])
def test_each_copy_is_loaded_at_fan_out_4(tail):
    text = benches.dcvsl_and4()
    for rail in (f"out{tail}", f"outb{tail}"):
        loads = re.findall(rf"^Xload_\S+ {rail} vgnd vgnd vpwr vpwr \S+ judcel_inv_1$", text, re.M)
        wires = re.findall(rf"^Cwire_\S+ {rail} 0 (\S+)$", text, re.M)
        assert len(loads) == 4
        assert wires == ["4f"]


@pytest.mark.parametrize("tail", ["", "_e50", "_e200"])
def test_each_copy_measures_every_vector_on_its_own_clock_and_rails(tail):
    text = benches.dcvsl_and4()
    lines = re.findall(rf"^\.meas tran (?:fall|rise)_\d+_[01]{tail} .*$", text, re.M)
    assert len(lines) == 16 * 2 * 2
    for line in lines:
        assert f"trig v(clk{tail}) " in line
        assert re.search(rf"targ v\(outb?{tail}\) ", line)


# The cell's supply energy per cycle in the skew benches
def test_skew_bench_energy_spans_whole_cycles():
    text = benches.edcvsl2_and4()
    cycles = 16 * 2 * 3
    integral = re.search(r"^\.meas tran charge_dut integ i\(Vdut\) from=0 to=(\S+)n$", text, re.M)
    energy = re.search(r"^\.meas tran energy_fj param='-charge_dut\*vdd/(\d+)\*1e15'$", text, re.M)
    assert integral and float(integral.group(1)) == cycles * benches.PERIOD_NS
    assert energy and int(energy.group(1)) == cycles
    # Only the 100 ps copy hangs on Vdut; its loads, the other copies and the sources keep the shared supply
    assert re.findall(r"^\S+ .*\bvdut\b.*$", text, re.M) == [
        "Vdut vdut 0 {vdd}", "Xdut a b c d clk out outb vdut vgnd vdut vgnd judcel_edcvsl2_and4_1"]
    assert len(re.findall(r"^Xdut_e\d+ .* vpwr vgnd vpwr vgnd judcel_edcvsl2_and4_1$", text, re.M)) == 2


def test_skew_bench_energy_by_hand():
    # The tt run of the EDCVSL bench printed charge_dut = -6.25722e-12 C and energy_fj = 117.323.
    # 6.25722 pC from 1.8 V over 96 cycles is 6.25722e-12 * 1.8 / 96 = 117.32 fJ a cycle.
    line = re.search(r"^\.meas tran energy_fj .*$", benches.edcvsl2_and4(), re.M).group(0)
    expression = re.search(r"param='(.*)'", line).group(1)
    value = eval(expression, {"__builtins__": {}}, {"charge_dut": -6.25722e-12, "vdd": 1.8})
    assert value == pytest.approx(6.25722e-12 * 1.8 / 96 * 1e15, rel=1e-9)
    assert value == pytest.approx(117.323, abs=0.001)
