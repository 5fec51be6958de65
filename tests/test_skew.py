from pathlib import Path

import pytest

from judcel.skew import SkewError, and4, figures, read, skew, slowest

CASE = Path(__file__).resolve().parent / "cases" / "skew_dcvsl_and4_tt.out"


def log_lines():
    return open(CASE).read().splitlines()


# Skew and slower rail
@pytest.mark.parametrize("first, second, slower", [(283.0, 257.0, 0), (257.0, 283.0, 1)])
def test_skew_is_the_same_in_both_orders_and_names_the_slower(first, second, slower):
    value, which = skew(first, second)
    assert value == pytest.approx(26.0 / 270.0 * 100)
    assert which == slower


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, -2.0)])
def test_skew_of_a_non_positive_delay_fails(first, second):
    with pytest.raises(SkewError):
        skew(first, second)


# Slowest vector
@pytest.mark.parametrize("values, vector", [((1.0, 3.0), 2), ((3.0, 1.0), 1)])
def test_slowest_finds_the_greater_in_both_orders(values, vector):
    found = {("fall", 1, 0): values[0], ("fall", 1, 1): 0.5, ("fall", 2, 0): values[1], ("fall", 2, 1): 0.5}
    assert slowest(found, "fall", [1, 2]) == (3.0, vector)


def test_slowest_over_both_orders():
    found = {("rise", 3, 0): 1.0, ("rise", 3, 1): 2.0}
    assert slowest(found, "rise", [3]) == (2.0, 3)


# The bench's own output, against a hand calculation
def test_skew_of_a_bench_log_against_its_printed_delays():
    result = figures(read(log_lines()), and4)
    # Worked from the printed delays: fall_14_1 is the slowest OUT fall, fall_15_0 the slower OUTB fall
    t_out, t_outb = 2.835547e-10, 2.570608e-10
    assert result["t_out_ps"] == pytest.approx(283.5547)
    assert result["t_outb_ps"] == pytest.approx(257.0608)
    assert result["t_out_vector"] == 14
    assert result["fall_skew_pct"] == pytest.approx((t_out - t_outb) / ((t_out + t_outb) / 2) * 100)
    assert result["fall_skew_pct"] == pytest.approx(9.8014, abs=1e-3)
    assert result["fall_slower_is_outb"] == 0


def test_a_missing_delay_fails():
    lines = [line for line in log_lines() if not line.startswith("rise_15_1")]
    with pytest.raises(SkewError, match="rise_15_1"):
        read(lines)


def test_a_garbled_delay_fails():
    lines = [line.replace("=  2.8", "=  2,8") if line.startswith("fall_14_1") else line for line in log_lines()]
    with pytest.raises(SkewError, match="vector 1110"):
        read(lines)


def test_a_garbled_name_fails():
    with pytest.raises(SkewError, match="unparsed"):
        read(log_lines() + ["fall_x_1 = 1e-10"])
