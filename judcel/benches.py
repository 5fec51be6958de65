"""Command line: write the skew benches under benches/ (python -m judcel.benches)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 10.0
# Clock edges (20-80%) of the cell's copies, the specification's 100 ps first
EDGES_PS = (100, 50, 200)
NOMINAL_PS = EDGES_PS[0]
DATA_DELAY_NS = 0.5
FANOUT = 4
WIRE_FF = 1.0


def ramp_ns(edge_ps):
    """Full swing of a straight ramp whose 20-80% time is edge_ps."""
    return edge_ps / 1000 / 0.6


RAMP_NS = ramp_ns(NOMINAL_PS)


def suffix(edge_ps):
    """Name ending of a copy's nodes and delays; the 100 ps copy keeps the plain names."""
    return "" if edge_ps == NOMINAL_PS else f"_e{edge_ps}"


def pwl(levels, start_ns, clock=False, ramp=RAMP_NS):
    """Breakpoints of a straight-ramp waveform, one level per cycle."""
    points = [(0.0, 0 if clock else levels[0])]
    for cycle, level in enumerate(levels):
        begin = cycle * PERIOD_NS
        if clock:
            points += [(begin + PERIOD_NS / 2, 0), (begin + PERIOD_NS / 2 + ramp, 1),
                       (begin + PERIOD_NS, 1), (begin + PERIOD_NS + ramp, 0)]
        elif level != points[-1][1]:
            points += [(begin + start_ns, points[-1][1]), (begin + start_ns + ramp, level)]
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

    # Supplies and clocks
    lines = [
        f"* {cell} skew bench at fan-out 4, written by python -m judcel.benches",
        "",
        "* Supplies and clocks of 100 MHz, low first, one copy of the cell on each clock.",
        "* The 100 ps copy has a supply of its own, the others share VPWR with the loads.",
        "Vdd vpwr 0 {vdd}",
        "Vdut vdut 0 {vdd}",
        "Vgnd vgnd 0 0",
    ]
    for edge in EDGES_PS:
        lines.append(f"* {edge} ps 20-80% edges")
        lines += source(f"Vclk{suffix(edge)}", f"clk{suffix(edge)}",
                        pwl([1] * len(cycles), 0, clock=True, ramp=ramp_ns(edge)))

    # Data shared by every copy
    lines += ["", "* Data rails, set while every CLK is low"]
    for bit, pin in enumerate("abcd"):
        levels = [(vector >> (3 - bit)) & 1 for vector in cycles]
        lines += source(f"V{pin}", pin, pwl(levels, DATA_DELAY_NS))
        if complements:
            lines += source(f"V{pin}_n", f"{pin}_n", pwl([1 - level for level in levels], DATA_DELAY_NS))

    # Cells and loads
    ports = "a b c d a_n b_n c_n d_n" if complements else "a b c d"
    lines += ["", "* Each copy with fan-out 4 on each rail"]
    for edge in EDGES_PS:
        tail = suffix(edge)
        supply = "vdut" if edge == NOMINAL_PS else "vpwr"
        lines.append(f"Xdut{tail} {ports} clk{tail} out{tail} outb{tail} {supply} vgnd {supply} vgnd {cell}")
        for rail in (f"out{tail}", f"outb{tail}"):
            for index in range(FANOUT):
                lines.append(f"Xload_{rail}_{index} {rail} vgnd vgnd vpwr vpwr load_{rail}_{index} judcel_inv_1")
            lines.append(f"Cwire_{rail} {rail} 0 {FANOUT * WIRE_FF:g}f")
    stop = len(cycles) * PERIOD_NS + 1
    lines += ["", f".tran 5p {stop:g}n"]

    # Delays of each copy
    for edge in EDGES_PS:
        tail = suffix(edge)
        lines += ["", f"* CLK rise to the falling rail, CLK fall to its rise, {edge} ps edges"]
        for cycle, vector, order in measured:
            rail = f"outb{tail}" if vector == 0b1111 else f"out{tail}"
            evaluate = cycle * PERIOD_NS + PERIOD_NS / 2 - 0.1
            precharge = (cycle + 1) * PERIOD_NS - 0.1
            lines.append(f".meas tran fall_{vector}_{order}{tail} trig v(clk{tail}) val={{vdd/2}} td={evaluate:g}n "
                         f"rise=1 targ v({rail}) val={{vdd/2}} td={evaluate:g}n fall=1")
            lines.append(f".meas tran rise_{vector}_{order}{tail} trig v(clk{tail}) val={{vdd/2}} td={precharge:g}n "
                         f"fall=1 targ v({rail}) val={{vdd/2}} td={precharge:g}n rise=1")

    # Energy of the 100 ps copy
    lines += ["", "* The 100 ps copy's supply energy per cycle over the whole sequence, loads' charge included, in fJ",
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
