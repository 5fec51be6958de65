from pathlib import Path

import pytest

from judcel import skew as skew_module
from judcel.skew import SkewError, and4, figures, read, skew, slowest, worst

CASE = Path(__file__).resolve().parent / "cases" / "skew_dcvsl_and4_tt.out"


def log_lines():
    return open(CASE).read().splitlines()


def edge_lines(edge, t_out, t_outb, r_out, r_outb):
    """The delay lines of one clock edge's copy, every OUT vector alike (delays in ps)."""
    lines = []
    for vector in range(16):
        fall, rise = (t_outb, r_outb) if vector == 0b1111 else (t_out, r_out)
        for order in (0, 1):
            lines.append(f"fall_{vector}_{order}_e{edge}      =  {fall * 1e-12:e} targ=  1e-07 trig=  1e-07")
            lines.append(f"rise_{vector}_{order}_e{edge}      =  {rise * 1e-12:e} targ=  1e-07 trig=  1e-07")
    return lines


def three_edges(fast=(250.0, 240.0, 190.0, 185.0), slow=(300.0, 270.0, 200.0, 190.0)):
    """The case log of the 100 ps copy with 50 ps and 200 ps copies added."""
    return log_lines() + edge_lines(50, *fast) + edge_lines(200, *slow)


def percent(first, second):
    return abs(first - second) / ((first + second) / 2) * 100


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


# Worst clock edge
@pytest.mark.parametrize("skews, edge", [({50: 7.5, 100: 5.0, 200: 6.0}, 50), ({50: 6.0, 100: 5.0, 200: 7.5}, 200)])
def test_worst_finds_the_greater_skew_first_and_last(skews, edge):
    assert worst(skews) == (7.5, edge)


def test_worst_of_no_edge_fails():
    with pytest.raises(SkewError):
        worst({})


# The bench's own output, against a hand calculation
def test_skew_of_a_bench_log_against_its_printed_delays():
    result = figures(read(three_edges()), and4)
    # Worked from the printed delays: fall_14_1 is the slowest OUT fall, fall_15_0 the slower OUTB fall
    t_out, t_outb = 2.835547e-10, 2.570608e-10
    assert result["t_out_ps"] == pytest.approx(283.5547)
    assert result["t_outb_ps"] == pytest.approx(257.0608)
    assert result["t_out_vector"] == 14
    assert result["fall_skew_pct"] == pytest.approx((t_out - t_outb) / ((t_out + t_outb) / 2) * 100)
    assert result["fall_skew_pct"] == pytest.approx(9.8014, abs=1e-3)
    assert result["fall_slower_is_outb"] == 0


@pytest.mark.parametrize("fast, slow, fall_edge", [
    # 50 ps worst: 60 ps apart on 270 is 22.2%, against 9.80% at 100 ps and 3.6% at 200 ps
    ((300.0, 240.0, 190.0, 185.0), (280.0, 270.0, 200.0, 190.0), 50),
    # 200 ps worst, the same figures the other way round
    ((280.0, 270.0, 190.0, 185.0), (300.0, 240.0, 200.0, 190.0), 200),
])
def test_worst_skew_over_edges_first_and_last(fast, slow, fall_edge):
    result = figures(read(three_edges(fast, slow)), and4)
    assert result["fall_skew_e50_pct"] == pytest.approx(percent(fast[0], fast[1]), rel=1e-6)
    assert result["fall_skew_e200_pct"] == pytest.approx(percent(slow[0], slow[1]), rel=1e-6)
    assert result["fall_skew_edges_pct"] == pytest.approx(60.0 / 270.0 * 100, rel=1e-6)
    assert result["fall_skew_edges_worst_ps"] == fall_edge
    assert result["fall_skew_pct"] == pytest.approx(9.8014, abs=1e-3)


def test_worst_rise_skew_can_be_the_100_ps_edge():
    result = figures(read(three_edges()), and4)
    rise_100 = result["rise_skew_pct"]
    assert rise_100 > percent(190.0, 185.0) and rise_100 > percent(200.0, 190.0)
    assert result["rise_skew_edges_pct"] == rise_100
    assert result["rise_skew_edges_worst_ps"] == 100


def test_delays_of_each_edge_stay_apart():
    result = figures(read(three_edges()), and4)
    assert result["t_out_e50_ps"] == pytest.approx(250.0)
    assert result["t_outb_e200_ps"] == pytest.approx(270.0)
    assert result["r_out_e200_ps"] == pytest.approx(200.0)
    assert result["t_out_ps"] == pytest.approx(283.5547)


# Missing and garbled delays
def test_a_missing_delay_fails():
    lines = [line for line in three_edges() if not line.startswith("rise_15_1 ")]
    with pytest.raises(SkewError, match="rise_15_1"):
        read(lines)


def test_a_missing_edge_fails():
    lines = [line for line in three_edges() if "_e200 " not in line]
    with pytest.raises(SkewError, match="fall_0_0_e200"):
        read(lines)


def test_a_missing_vector_of_one_edge_fails():
    lines = [line for line in three_edges() if not line.startswith("fall_7_1_e50 ")]
    with pytest.raises(SkewError, match="fall_7_1_e50"):
        read(lines)


def test_a_log_of_the_100_ps_copy_alone_fails():
    with pytest.raises(SkewError, match="_e50"):
        read(log_lines())


def test_a_garbled_delay_fails():
    lines = [line.replace("=  2.8", "=  2,8") if line.startswith("fall_14_1") else line for line in three_edges()]
    with pytest.raises(SkewError, match="vector 1110"):
        read(lines)


def test_a_garbled_delay_of_another_edge_fails():
    lines = [line.replace("e-10", "e-1O", 1) if line.startswith("rise_3_0_e200") else line for line in three_edges()]
    with pytest.raises(SkewError, match="vector 0011, order 0, 200 ps"):
        read(lines)


def test_a_garbled_name_fails():
    with pytest.raises(SkewError, match="unparsed"):
        read(three_edges() + ["fall_x_1 = 1e-10"])


@pytest.mark.parametrize("name", ["fall_3_0_e75", "rise_3_0_e100"])
def test_a_delay_of_no_copy_in_the_bench_fails(name):
    with pytest.raises(SkewError, match="no clock edge"):
        read(three_edges() + [f"{name} = 1e-10"])


# Post step
def test_post_step_prints_the_edge_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("\n".join(three_edges()) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert skew_module.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fall_skew_edges_pct"]) == pytest.approx(percent(300.0, 270.0), rel=1e-5)
    assert float(printed["fall_skew_pct"]) == pytest.approx(9.8014, abs=1e-3)
    assert {"fall_skew_e50_pct", "rise_skew_e50_pct", "fall_skew_e200_pct", "rise_skew_e200_pct",
            "rise_skew_edges_pct"} <= set(printed)


def test_post_step_fails_on_a_missing_edge(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("\n".join(line for line in three_edges() if "_e50 " not in line) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert skew_module.main() == 1
    output = capsys.readouterr()
    assert output.out == "" and "_e50" in output.err


def test_post_step_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert skew_module.main() == 1
    assert "no bench log" in capsys.readouterr().err


# A rail that never crosses half VDD, as ngspice reports a failed measurement
def never(name):
    return (f" .meas tran {name} trig v(clk) val=    8.000000000000000e-01     td=24.9n rise=1 targ v(out) "
            f"val=    8.000000000000000e-01     td=24.9n fall=1 failed!")


def with_never(names):
    lines = three_edges()
    return [never(line.split()[0]) if line.split() and line.split()[0] in names else line for line in lines]


@pytest.mark.parametrize("first, second, slower", [(float("inf"), 257.0, 0), (257.0, float("inf"), 1)])
def test_skew_of_a_rail_that_never_crossed_is_the_limit(first, second, slower):
    assert skew(first, second) == (200.0, slower)


@pytest.mark.parametrize("name, rail", [("fall_14_1", "t_out_ps"), ("fall_15_0", "t_outb_ps")])
def test_a_fall_that_never_came_is_infinitely_late(name, rail):
    result = figures(read(with_never({name})), and4)
    assert result[rail] == float("inf")
    assert result["fall_skew_pct"] == 200.0 and result["fall_skew_edges_pct"] == 200.0


def test_a_garbled_failed_measurement_fails():
    lines = [line.replace("failed!", "failed") for line in with_never({"fall_14_1"})]
    with pytest.raises(SkewError, match="printed no fall_14_1"):
        read(lines)


def test_post_step_counts_what_never_crossed_and_prints_no_infinity(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("\n".join(with_never({"fall_0_0", "rise_0_0"})) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert skew_module.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["never_crossed"] == "2"
    assert "t_out_ps" not in printed and "r_out_ps" not in printed
    assert float(printed["fall_skew_pct"]) == 200.0 and float(printed["rise_skew_pct"]) == 200.0
    assert all(value != "inf" for value in printed.values())
