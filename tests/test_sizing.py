from pathlib import Path

import pytest

from judcel import benches, sizing
from judcel.sizing import SizingError, least, parametrise, parse

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("scores, chosen", [([5.0, 3.0], 1), ([3.0, 5.0], 0)])
def test_least_picks_the_smaller_in_both_orders(scores, chosen):
    assert least(range(2), lambda index: scores[index]) == (chosen, min(scores))


def test_least_keeps_the_earlier_of_a_tie():
    assert least(["a", "b"], lambda name: 1.0)[0] == "a"


@pytest.mark.parametrize("candidates, score", [([], lambda index: 1.0), ([0], lambda index: float("nan"))])
def test_least_of_nothing_or_nan_fails(candidates, score):
    with pytest.raises(SizingError):
        least(candidates, score)


def test_worst_is_the_larger_of_fall_and_rise():
    figures = {"t_out": 110e-12, "t_outb": 100e-12, "r_out": 100e-12, "r_outb": 130e-12}
    assert sizing.worst(figures) == pytest.approx(30 / 115 * 100)


OUTPUT = ["@@ point 0", "t_out = 1.1e-10", "t_outb = 1.0e-10", "r_out = 1.2e-10", "r_outb = 1.3e-10", "@@ end"]


def test_parse_reads_every_figure():
    assert parse(OUTPUT, 1) == [{"t_out": 1.1e-10, "t_outb": 1.0e-10, "r_out": 1.2e-10, "r_outb": 1.3e-10}]


@pytest.mark.parametrize("lines, message", [
    (OUTPUT[:2] + OUTPUT[3:], "no t_outb"),
    ([OUTPUT[0], "t_out = abc"] + OUTPUT[2:], "unparsed value"),
    (OUTPUT[:-1], "stopped"),
    (OUTPUT[:1] + ["Error: measure t_out failed"] + OUTPUT[1:], "ngspice says"),
])
def test_parse_refuses_bad_output(lines, message):
    with pytest.raises(SizingError, match=message):
        parse(lines, 1)


def test_parametrise_needs_every_device(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("XM1 OUT CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1\n")
    with pytest.raises(SizingError, match="not found"):
        parametrise(netlist)


def test_committed_bench_is_the_generator_output():
    for path, build in benches.BENCHES.items():
        assert (ROOT / path).read_text() == build(), f"{path} differs from python -m judcel.benches"
