import re
from pathlib import Path

import pytest

from judcel import benches, sizing
from judcel.characterize.model import Corner
from judcel.sizing import EDCVSL2, SizingError, choose, deck, least, parametrise, parse, slowest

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


def corner(fall, level=0.0):
    """Figures of one corner with a fall skew of fall percent, equal rises and OUT's end level."""
    return {"t_out": 100e-12 * (200 + fall) / (200 - fall), "t_outb": 100e-12,
            "r_out": 80e-12, "r_outb": 80e-12, "low": level}


@pytest.mark.parametrize("tt, ss, tt_only", [
    ([12.0, 8.0], [3.0, 5.0], 1),
    ([3.0, 5.0], [12.0, 8.0], 0),
])
def test_choose_takes_the_least_worst_of_two_corners(tt, ss, tt_only):
    results = {"tt": [corner(value) for value in tt], "ss": [corner(value) for value in ss]}

    number, score = choose(results, 2, ["tt", "ss"])

    assert (number, score) == (1, pytest.approx(8.0))
    assert choose(results, 2, ["tt"])[0] == tt_only


def test_choose_refuses_a_point_past_the_bound():
    results = {"tt": [corner(1.0), corner(6.0)], "ss": [corner(1.0, level=0.17), corner(6.0, level=0.05)]}

    assert choose(results, 2, ["tt", "ss"])[0] == 0
    assert choose(results, 2, ["tt", "ss"], ("ss", 0.16))[0] == 1
    with pytest.raises(SizingError, match="no point keeps OUT"):
        choose(results, 2, ["tt", "ss"], ("ss", 0.04))


@pytest.mark.parametrize("level", [None, float("nan"), "0.1"])
def test_choose_fails_on_a_missing_or_garbled_low_level(level):
    results = {"tt": [corner(1.0), corner(6.0)], "ss": [corner(1.0), corner(6.0)]}
    if level is None:
        del results["ss"][1]["low"]
    else:
        results["ss"][1]["low"] = level

    with pytest.raises(SizingError, match="no OUT low level"):
        choose(results, 2, ["tt", "ss"], ("ss", 0.16))


def session(corner_name):
    """Session output of one EDCVSL point with every figure that the corner prints."""
    lines = ["@@ point 0"]
    for name in EDCVSL2.figures(corner_name):
        lines.append(f"{name} = {0.01 if name.startswith('low') else 3e-10}")
    return lines + ["@@ end"]


def test_edcvsl_figures_take_the_slowest_vector():
    lines = session("ss")
    lines[lines.index("t_out_1101 = 3e-10")] = "t_out_1101 = 4e-10"
    lines[lines.index("low_0111 = 0.01")] = "low_0111 = 0.02"

    figures = slowest(EDCVSL2, parse(lines, 1, EDCVSL2.figures("ss"))[0], "ss")

    assert (figures["t_out"], figures["t_out_vector"]) == (4e-10, "1101")
    assert (figures["low"], figures["low_vector"]) == (0.02, "0111")
    assert "low" not in slowest(EDCVSL2, parse(session("tt"), 1, EDCVSL2.figures("tt"))[0], "tt")


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("low_1110")], "no low_1110"),
    (lambda lines: [line.replace("t_outb_1011 = 3e-10", "t_outb_1011 = 3e-10s") for line in lines], "unparsed value"),
])
def test_edcvsl_session_fails_on_a_missing_or_garbled_figure(change, message):
    with pytest.raises(SizingError, match=message):
        parse(change(session("ss")), 1, EDCVSL2.figures("ss"))


def test_slowest_fails_on_a_missing_vector():
    figures = parse(session("tt"), 1, EDCVSL2.figures("tt"))[0]
    del figures["r_outb_1101"]

    with pytest.raises(SizingError, match="no figure r_outb_1101"):
        slowest(EDCVSL2, figures, "tt")


def test_edcvsl_bound_load_only_at_ss(tmp_path):
    point = {name: values[0] for name, values in EDCVSL2.sweep.items()}
    decks = {name: deck(Corner(name, name, vdd, 25), tmp_path / "cell.spice", tmp_path / "loads.spice",
                        [point], EDCVSL2) for name, vdd in (("tt", 1.8), ("ss", 1.6))}

    assert "Xdut a b c d clk out outb " in decks["tt"][0]
    assert "out_heavy" not in decks["tt"][0] and "low_" not in decks["tt"][1]
    assert sum(line.startswith("Xload_out_heavy") for line in decks["ss"][0].splitlines()) == 16
    assert "meas tran low_1110 find v(out_heavy) at=80n" in decks["ss"][1]


def test_parametrise_counts_m9_in_fingers(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("".join(
        f"X{device} a b c d sky130_fd_pr__nfet_01v8 L=0.15 W={6 if device == 'M9' else 0.84} nf=1\n+ sa=0 mult=1 m=1\n"
        for devices in EDCVSL2.islands.values() for device in devices))

    text = parametrise(netlist, EDCVSL2)

    m9 = text[text.index("XM9"):].split("\n")[:2]
    assert "W=1.2" in m9[0]
    assert m9[1] == "+ sa=0 mult={n_current_source} m={n_current_source}"
    assert "XM6 a b c d sky130_fd_pr__nfet_01v8 L=0.15 W={w_accelerator_out} nf=1\n+ sa=0 mult=1 m=1" in text
    with pytest.raises(SizingError, match="whole number"):
        sizing.fingers(EDCVSL2, "current_source", 5.0)


def test_committed_bench_is_the_generator_output():
    for path, build in benches.BENCHES.items():
        assert (ROOT / path).read_text() == build(), f"{path} differs from python -m judcel.benches"


# The cell's supply energy per cycle in the skew benches
def test_skew_bench_energy_spans_whole_cycles():
    text = benches.edcvsl2_and4()
    cycles = 16 * 2 * 3
    integral = re.search(r"^\.meas tran charge_dut integ i\(Vdut\) from=0 to=(\S+)n$", text, re.M)
    energy = re.search(r"^\.meas tran energy_fj param='-charge_dut\*vdd/(\d+)\*1e15'$", text, re.M)
    assert integral and float(integral.group(1)) == cycles * benches.PERIOD_NS
    assert energy and int(energy.group(1)) == cycles
    # Only the cell hangs on Vdut; the loads and the sources keep the shared supply
    assert re.findall(r"^\S+ .*\bvdut\b.*$", text, re.M) == [
        "Vdut vdut 0 {vdd}", "Xdut a b c d clk out outb vdut vgnd vdut vgnd judcel_edcvsl2_and4_1"]


def test_skew_bench_energy_by_hand():
    # The tt run of the EDCVSL bench printed charge_dut = -6.25722e-12 C and energy_fj = 117.323.
    # 6.25722 pC from 1.8 V over 96 cycles is 6.25722e-12 * 1.8 / 96 = 117.32 fJ a cycle.
    expression = re.search(r"param='(.*)'", benches.edcvsl2_and4().splitlines()[-3]).group(1)
    value = eval(expression, {"__builtins__": {}}, {"charge_dut": -6.25722e-12, "vdd": 1.8})
    assert value == pytest.approx(6.25722e-12 * 1.8 / 96 * 1e15, rel=1e-9)
    assert value == pytest.approx(117.323, abs=0.001)
