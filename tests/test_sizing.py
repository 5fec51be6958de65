import re
from pathlib import Path

import pytest

from judcel import sizing
from judcel.characterize.model import Corner
from judcel.sizing import (EDCVSL2, EDCVSL2_PAPER, Rules, SizingError, choose, deck, edge_worst, least,
                           other_load, parametrise, parse, signed, slowest)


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


def edcvsl_decks(tmp_path, cell=EDCVSL2, **options):
    point = {name: values[0] for name, values in cell.sweep.items()}
    return {name: deck(Corner(name, name, vdd, 25), tmp_path / "cell.spice", tmp_path / "loads.spice",
                       [point], cell, **options) for name, vdd in (("tt", 1.8), ("ss", 1.6))}


def test_edcvsl_bound_load_only_at_ss(tmp_path):
    decks = edcvsl_decks(tmp_path)

    assert "Xdut a b c d clk out outb vdut vgnd vdut vgnd judcel_edcvsl2_and4_1" in decks["tt"][0]
    assert "out_heavy" not in decks["tt"][0] and "low_" not in decks["tt"][1]
    assert "Cwire_out_heavy out_heavy 0 5.7e-14" in decks["ss"][0].splitlines()
    assert "meas tran low_1110 find v(out_heavy) at=80n" in decks["ss"][1]


def test_edcvsl_copies_take_their_own_clock_and_loads(tmp_path):
    bench, control = edcvsl_decks(tmp_path)["tt"]
    lines = bench.splitlines()

    # 50 ps 20-80% is a 83.3 ps ramp from 0 to VDD
    clock = next(line for line in lines if line.startswith("Vclk_50 "))
    assert clock.startswith("Vclk_50 clk_50 0 pwl(0 0 5e-09 0 5.08333e-09 1.8 ")
    assert "Xdut_e50 a b c d clk_50 out_e50 outb_e50 vpwr vgnd vpwr vgnd judcel_edcvsl2_and4_1" in lines
    assert "Cwire_outb_olo outb_olo 0 1.5e-14" in lines and "Cwire_outb_ohi outb_ohi 0 5.7e-14" in lines
    assert sum(line.startswith("Xload_out_olo") for line in lines) == 4
    assert "meas tran t_outb_0111_blo trig v(clk) val=0.9 td=25n rise=1 targ v(outb_blo) val=0.9 td=25n fall=1" in control
    assert "r_out_0111_olo" not in control


def test_edcvsl_energy_by_hand(tmp_path):
    # Eight cycles after the first, from 10 to 90 ns: 0.4 pC from 1.8 V is 0.4e-12 * 1.8 / 8 = 90 fJ a cycle
    control = edcvsl_decks(tmp_path)["tt"][1]
    assert "meas tran charge_dut integ i(Vdut) from=10n to=90n" in control
    expression = re.search(r"let energy = (.*)", control).group(1)
    value = eval(expression.replace("charge_dut", "(-0.4e-12)"), {"__builtins__": {}})
    assert value == pytest.approx(90e-15, rel=1e-9)


def test_extra_copies_run_without_end_level_or_energy(tmp_path):
    decks = edcvsl_decks(tmp_path, copies=sizing.fanout_copies([1, 5]), extras=False)
    bench, control = decks["ss"]

    assert "out_heavy" not in bench and "Vdut" not in bench and "energy" not in control
    assert sum(line.startswith("Xload_out_fo5") for line in bench.splitlines()) == 5
    assert "Cwire_out_fo5 out_fo5 0 5e-15" in bench.splitlines()


def test_parametrise_counts_m9_in_fingers(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("".join(
        f"X{device} a b c d sky130_fd_pr__nfet_01v8 L=0.15 W={6 if device == 'M9' else 0.84} nf=1\n+ sa=0 mult=1 m=1\n"
        for devices in EDCVSL2_PAPER.islands.values() for device in devices))

    text = parametrise(netlist, EDCVSL2_PAPER)

    m9 = text[text.index("XM9"):].split("\n")[:2]
    assert "W=1.2" in m9[0]
    assert m9[1] == "+ sa=0 mult={n_current_source} m={n_current_source}"
    assert "XM6 a b c d sky130_fd_pr__nfet_01v8 L=0.15 W={w_accelerator_out} nf=1\n+ sa=0 mult=1 m=1" in text
    with pytest.raises(SizingError, match="whole number"):
        sizing.fingers(EDCVSL2_PAPER, "current_source", 5.0)


# The hard bounds of the sweep and the energy tie-break
def judged(fall=3.0, level=0.05, light=300e-12, heavy=300e-12, edge=(2.0, 2.0), energy=80e-15):
    """Figures of one point at one corner."""
    figures = corner(fall, level)
    figures.update({"t_out_olo": 200e-12, "t_out_ohi": 200e-12, "t_outb_blo": light, "t_outb_bhi": heavy,
                    "energy": energy})
    for suffix, value in zip(("_e50", "_e200"), edge):
        figures.update({f"t_out{suffix}": 100e-12 * (200 + value) / (200 - value), f"t_outb{suffix}": 100e-12,
                        f"r_out{suffix}": 80e-12, f"r_outb{suffix}": 80e-12})
    return figures


RULES = Rules(("ss", 0.16), 5.0, (50e-12, 200e-12), 10.0)


@pytest.mark.parametrize("light, heavy", [(315.3e-12, 300e-12), (300e-12, 315.3e-12)])
def test_other_load_just_past_the_bound_is_refused(light, heavy):
    results = {corner: [judged(light=light, heavy=heavy)] for corner in ("tt", "ss")}

    assert other_load(results["tt"][0])[:2] == (pytest.approx(5.1), "outb")
    assert RULES.refusal(results, 0) == "other load"


@pytest.mark.parametrize("light, heavy, slower", [(314.7e-12, 300e-12, "least"), (300e-12, 314.7e-12, "largest")])
def test_other_load_just_under_the_bound_is_kept(light, heavy, slower):
    results = {corner: [judged(light=light, heavy=heavy)] for corner in ("tt", "ss")}

    assert other_load(results["ss"][0]) == (pytest.approx(4.9), "outb", slower)
    assert RULES.refusal(results, 0) is None


@pytest.mark.parametrize("value", [None, float("nan"), 0.0])
def test_other_load_fails_on_a_missing_or_garbled_fall(value):
    figures = judged()
    if value is None:
        del figures["t_outb_bhi"]
    else:
        figures["t_outb_bhi"] = value
    with pytest.raises(SizingError, match="no fall of OUTB"):
        other_load(figures)


@pytest.mark.parametrize("edge, worse", [((9.9, 4.0), 50), ((4.0, 9.9), 200)])
def test_edges_pick_the_worse_edge_in_both_orders(edge, worse):
    figures = judged(edge=edge)
    assert edge_worst(figures, (50e-12, 200e-12)) == (pytest.approx(9.9), worse)
    assert RULES.refusal({"tt": [figures], "ss": [judged()]}, 0) is None

    figures = judged(edge=(edge[0] + 0.2, edge[1] + 0.2))
    assert RULES.refusal({"tt": [judged()], "ss": [figures]}, 0) == "clock edges"


def test_edges_fail_on_a_missing_edge():
    figures = judged()
    del figures["r_outb_e200"]
    with pytest.raises(SizingError, match="no r_outb_e200"):
        edge_worst(figures, (50e-12, 200e-12))


@pytest.mark.parametrize("energies, taken", [([90e-15, 80e-15], 1), ([80e-15, 90e-15], 0)])
def test_energy_breaks_a_tie_in_both_orders(energies, taken):
    results = {corner: [judged(fall=4.0, energy=value) for value in energies] for corner in ("tt", "ss")}

    assert choose(results, 2, ["tt", "ss"], RULES, tie=1.0) == (taken, pytest.approx(4.0))
    assert choose(results, 2, ["tt", "ss"], RULES)[0] == 0


def test_energy_competes_only_within_the_tie():
    # The second point has less energy but 1.1 points more skew
    results = {corner: [judged(fall=3.0, energy=90e-15), judged(fall=4.1, energy=50e-15)] for corner in ("tt", "ss")}
    assert choose(results, 2, ["tt", "ss"], RULES, tie=1.0)[0] == 0

    results = {corner: [judged(fall=3.0, energy=90e-15), judged(fall=3.9, energy=50e-15)] for corner in ("tt", "ss")}
    assert choose(results, 2, ["tt", "ss"], RULES, tie=1.0)[0] == 1


@pytest.mark.parametrize("value", [None, float("nan"), -1e-15])
def test_tie_break_fails_on_a_missing_or_garbled_energy(value):
    results = {corner: [judged(), judged()] for corner in ("tt", "ss")}
    if value is None:
        del results["tt"][1]["energy"]
    else:
        results["tt"][1]["energy"] = value
    with pytest.raises(SizingError, match="no energy"):
        choose(results, 2, ["tt", "ss"], RULES, tie=1.0)


def test_no_point_within_the_bounds_fails():
    results = {corner: [judged(light=400e-12)] for corner in ("tt", "ss")}
    with pytest.raises(SizingError, match="no point meets the bounds"):
        choose(results, 1, ["tt", "ss"], RULES, tie=1.0)


@pytest.mark.parametrize("out, outb, sign", [(110e-12, 100e-12, 1), (100e-12, 110e-12, -1)])
def test_signed_skew_is_positive_where_out_falls_later(out, outb, sign):
    assert signed({"t_out_fo2": out, "t_outb_fo2": outb}, "_fo2") == pytest.approx(sign * 10 / 105 * 100)


# The sweeps, the schematics and the generator agree
ROOT = Path(__file__).resolve().parent.parent


def schematic_widths(name):
    text = (ROOT / "schematics" / f"{name}.sch").read_text()
    return {device: float(width) for device, width in re.findall(r"\{name=(M\w+)\nW=([0-9.]+)\n", text)}


@pytest.mark.parametrize("cell", [EDCVSL2, EDCVSL2_PAPER], ids=lambda cell: cell.name)
def test_islands_hold_every_device_of_the_schematic(cell):
    devices = [device for devices in cell.islands.values() for device in devices]
    assert sorted(devices) == sorted(schematic_widths(cell.name))


def test_schematic_and_generator_carry_the_widths_that_the_report_takes():
    from judcel.cells.edcvsl import AND4_SIZES
    report = (ROOT / EDCVSL2.report).read_text().split("Its widths:")[1]
    taken = {name: float(width) for name, width in re.findall(r"\* - (\w+)\n     - ([0-9.]+)\n", report)}
    widths = schematic_widths(EDCVSL2.name)

    assert set(taken) == set(EDCVSL2.islands) == set(AND4_SIZES)
    for island, devices in EDCVSL2.islands.items():
        assert AND4_SIZES[island] == round(taken[island] * 1000)
        assert all(widths[device] == taken[island] for device in devices), island


def test_paper_form_carries_the_widths_that_its_report_takes():
    from judcel.cells.edcvsl import PAPER_SIZES
    report = (ROOT / EDCVSL2_PAPER.report).read_text().split("Its widths:")[1]
    taken = {name: float(width) for name, width in re.findall(r"\* - (\w+)\n     - ([0-9.]+)\n", report)}
    widths = schematic_widths(EDCVSL2_PAPER.name)
    finger = EDCVSL2_PAPER.fingers["current_source"]
    fingers = re.search(r"\{name=M9\nW=[0-9.]+\nL=0.15\nnf=1\nmult=(\d+)\n",
                        (ROOT / "schematics" / f"{EDCVSL2_PAPER.name}.sch").read_text()).group(1)

    assert set(taken) == set(EDCVSL2_PAPER.islands)
    assert PAPER_SIZES["current_source"] * PAPER_SIZES["current_source_fingers"] == round(taken["current_source"] * 1000)
    assert int(fingers) * finger == pytest.approx(taken["current_source"]) and widths["M9"] == finger
    # M7 is the last finger of M9's island
    assert taken["footer"] == finger == widths["M7"]
    for island, devices in EDCVSL2_PAPER.islands.items():
        if island not in ("current_source", "footer"):
            assert PAPER_SIZES[island] == round(taken[island] * 1000)
            assert all(widths[device] == taken[island] for device in devices), island
