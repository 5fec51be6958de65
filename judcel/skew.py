"""Skew figures of a clocked dual-rail cell from its skew bench's delays.

Run by signoff after each run of the bench (post = "python3 -m judcel.skew"): it reads the
bench's log in $SIGNOFF_DIR and prints the figures as name = value lines. Only the standard
library is used, so the system python3 serves.
"""

import math
import os
import re
import sys
from pathlib import Path

from judcel.benches import EDGES_PS, NOMINAL_PS, suffix

# fall_V_O and rise_V_O: vector V (ABCD as a number), preceded by order O (0: f=0 then f=1, 1: the reverse),
# with _eN after them for the copy on N ps clock edges other than 100 ps
DELAY = re.compile(r"^(fall|rise)_(\d+)_([01])(?:_e(\d+))?\s*=\s*(\S+)")
FIGURE_LIKE = re.compile(r"^(fall|rise)_\w*\s*=")
# ngspice's word for a rail that never crossed half VDD after the clock edge, to the end of the run
NEVER = re.compile(r"^\.meas tran (fall|rise)_(\d+)_([01])(?:_e(\d+))? .*\bfailed!$")


class SkewError(Exception):
    pass


def skew(first, second):
    """Skew in percent of the mean and the slower of the two (0 for the first, 1 for the second).
    A rail that never crossed is infinitely late, and the skew then takes its limit of 200%."""
    if not (first > 0 and second > 0):
        raise SkewError(f"delays {first:.4g} and {second:.4g} must both be positive")
    if math.isinf(first) or math.isinf(second):
        return 200.0, int(second > first or math.isinf(second))
    return abs(first - second) / ((first + second) / 2) * 100, int(second > first)


def read(lines, vectors=range(16), orders=(0, 1), edges=EDGES_PS):
    """Every vector's delays on every clock edge, keyed by the edge in ps; a missing or garbled one fails."""
    found = {edge: {} for edge in edges}
    for line in lines:
        line = line.strip()
        match = DELAY.match(line)
        never = NEVER.match(line)
        if never:
            match, text = never, "inf"
        elif not match:
            if FIGURE_LIKE.match(line):
                raise SkewError(f"unparsed delay line: {line!r}")
            continue
        else:
            text = match.group(5)
        transition, vector, order = match.group(1), int(match.group(2)), int(match.group(3))
        edge = int(match.group(4)) if match.group(4) else NOMINAL_PS
        if edge not in found or suffix(edge) != (f"_e{match.group(4)}" if match.group(4) else ""):
            raise SkewError(f"delay line of no clock edge in the bench: {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise SkewError(f"{transition} delay of vector {vector:04b}, order {order}, {edge} ps clock edges: "
                            f"{text!r} is not a number") from None
        found[edge][transition, vector, order] = value

    missing = [f"{transition}_{vector}_{order}{suffix(edge)}" for edge in edges for transition in ("fall", "rise")
               for vector in vectors for order in orders if (transition, vector, order) not in found[edge]]
    if missing:
        raise SkewError(f"the bench printed no {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return found


def slowest(found, transition, vectors):
    """The slowest delay of a fall or rise over the vectors and both preceding orders, with its vector."""
    best = None
    for vector in vectors:
        for order in (0, 1):
            value = found[transition, vector, order]
            if best is None or value > best[0]:
                best = (value, vector)
    if best is None:
        raise SkewError(f"no vector for the {transition}")
    return best


def worst(skews):
    """The greatest skew of {clock edge: skew} and its clock edge."""
    if not skews:
        raise SkewError("no clock edge to take the worst skew over")
    edge = max(skews, key=lambda key: skews[key])
    return skews[edge], edge


def rails(found, function):
    """T(OUT), T(OUTB), the precharge delays and both skews of one clock edge; OUT falls where the function is 0."""
    low = [vector for vector in range(16) if not function(vector)]
    high = [vector for vector in range(16) if function(vector)]
    t_out, out_vector = slowest(found, "fall", low)
    t_outb, outb_vector = slowest(found, "fall", high)
    r_out, _ = slowest(found, "rise", low)
    r_outb, _ = slowest(found, "rise", high)
    fall, fall_slower = skew(t_out, t_outb)
    rise, rise_slower = skew(r_out, r_outb)
    return {
        "t_out_ps": t_out * 1e12, "t_outb_ps": t_outb * 1e12,
        "r_out_ps": r_out * 1e12, "r_outb_ps": r_outb * 1e12,
        "fall_skew_pct": fall, "rise_skew_pct": rise,
        "fall_slower_is_outb": fall_slower, "rise_slower_is_outb": rise_slower,
        "t_out_vector": out_vector, "t_outb_vector": outb_vector,
    }


def figures(found, function):
    """The 100 ps figures, then the skews on the other edges and the worst over all of them."""
    by_edge = {edge: rails(delays, function) for edge, delays in found.items()}
    if NOMINAL_PS not in by_edge:
        raise SkewError(f"no delays on {NOMINAL_PS} ps clock edges")
    result = dict(by_edge[NOMINAL_PS])

    for edge, rail_figures in by_edge.items():
        if edge != NOMINAL_PS:
            for name in ("t_out", "t_outb", "r_out", "r_outb"):
                result[f"{name}_e{edge}_ps"] = rail_figures[f"{name}_ps"]
            result[f"fall_skew_e{edge}_pct"] = rail_figures["fall_skew_pct"]
            result[f"rise_skew_e{edge}_pct"] = rail_figures["rise_skew_pct"]

    for transition in ("fall", "rise"):
        value, edge = worst({edge: rail_figures[f"{transition}_skew_pct"] for edge, rail_figures in by_edge.items()})
        result[f"{transition}_skew_edges_pct"] = value
        result[f"{transition}_skew_edges_worst_ps"] = edge
    return result


def and4(vector):
    return vector == 0b1111


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        if not log.is_file():
            raise SkewError(f"no bench log at {log}")
        result = figures(read(log.read_text(errors="replace").splitlines()), and4)
    except SkewError as error:
        print(f"skew: {error}", file=sys.stderr)
        return 1
    # A delay that never came is counted, not printed
    print(f"never_crossed = {sum(math.isinf(value) for name, value in result.items() if name.endswith('_ps'))}")
    for name, value in result.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
