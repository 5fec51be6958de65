"""Command line: write the skew benches under benches/ (python -m judcel.benches)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 10.0
RAMP_NS = 0.1 / 0.6
DATA_DELAY_NS = 0.5
FANOUT = 4
WIRE_FF = 1.0


def pwl(levels, start_ns, clock=False):
    """Breakpoints of a straight-ramp waveform, one level per cycle."""
    points = [(0.0, 0 if clock else levels[0])]
    for cycle, level in enumerate(levels):
        begin = cycle * PERIOD_NS
        if clock:
            points += [(begin + PERIOD_NS / 2, 0), (begin + PERIOD_NS / 2 + RAMP_NS, 1),
                       (begin + PERIOD_NS, 1), (begin + PERIOD_NS + RAMP_NS, 0)]
        elif level != points[-1][1]:
            points += [(begin + start_ns, points[-1][1]), (begin + start_ns + RAMP_NS, level)]
    return points


def source(name, node, points):
    words = [f"{time:.4f}n {{{level}*vdd}}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[index:index + 6]))
    lines.append("+ )")
    return lines


def and4_skew(cell, complements):
    """Every vector, each after an f = 0 and an f = 1 cycle in both orders; OUT falls when f = 0."""
    cycles, measured = [], []
    for vector in range(16):
        for order in (0, 1):
            cycles += [0b0000, 0b1111] if order == 0 else [0b1111, 0b0000]
            measured.append((len(cycles), vector, order))
            cycles.append(vector)
    lines = [
        f"* {cell} skew bench at fan-out 4, written by python -m judcel.benches",
        "",
        "* Supplies and clock: 100 MHz, 100 ps 20-80% edges, low first. The cell has a supply of its own.",
        "Vdd vpwr 0 {vdd}",
        "Vdut vdut 0 {vdd}",
        "Vgnd vgnd 0 0",
        *source("Vclk", "clk", pwl([1] * len(cycles), 0, clock=True)),
        "",
        "* Data rails, set while CLK is low",
    ]
    for bit, pin in enumerate("abcd"):
        levels = [(vector >> (3 - bit)) & 1 for vector in cycles]
        lines += source(f"V{pin}", pin, pwl(levels, DATA_DELAY_NS))
        if complements:
            lines += source(f"V{pin}_n", f"{pin}_n", pwl([1 - level for level in levels], DATA_DELAY_NS))
    ports = "a b c d a_n b_n c_n d_n" if complements else "a b c d"
    lines += [
        "",
        "* Cell and fan-out 4 on each rail",
        f"Xdut {ports} clk out outb vdut vgnd vdut vgnd {cell}",
    ]
    for rail in ("out", "outb"):
        for index in range(FANOUT):
            lines.append(f"Xload_{rail}{index} {rail} vgnd vgnd vpwr vpwr load_{rail}{index} judcel_inv_1")
        lines.append(f"Cwire_{rail} {rail} 0 {FANOUT * WIRE_FF:g}f")
    stop = len(cycles) * PERIOD_NS + 1
    lines += ["", f".tran 5p {stop:g}n", "", "* CLK rise to the falling rail, CLK fall to its rise"]
    for cycle, vector, order in measured:
        rail = "outb" if vector == 0b1111 else "out"
        evaluate = cycle * PERIOD_NS + PERIOD_NS / 2 - 0.1
        precharge = (cycle + 1) * PERIOD_NS - 0.1
        lines.append(f".meas tran fall_{vector}_{order} trig v(clk) val={{vdd/2}} td={evaluate:g}n rise=1 "
                     f"targ v({rail}) val={{vdd/2}} td={evaluate:g}n fall=1")
        lines.append(f".meas tran rise_{vector}_{order} trig v(clk) val={{vdd/2}} td={precharge:g}n fall=1 "
                     f"targ v({rail}) val={{vdd/2}} td={precharge:g}n rise=1")
    lines += ["", "* The cell's supply energy per cycle over the whole sequence, loads' charge included, in fJ",
              f".meas tran charge_dut integ i(Vdut) from=0 to={len(cycles) * PERIOD_NS:g}n",
              f".meas tran energy_fj param='-charge_dut*vdd/{len(cycles)}*1e15'"]
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def dcvsl_and4():
    return and4_skew("judcel_dcvsl_and4_1", complements=True)


def edcvsl2_and4():
    return and4_skew("judcel_edcvsl2_and4_1", complements=False)


BENCHES = {"benches/skew_dcvsl_and4.sp": dcvsl_and4, "benches/skew_edcvsl2_and4.sp": edcvsl2_and4}


def main(argv=None):
    for path, build in BENCHES.items():
        (ROOT / path).write_text(build())
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
