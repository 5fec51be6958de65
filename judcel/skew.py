"""Skew figures of a clocked dual-rail cell from its skew bench's delays.

Run by signoff after each run of the bench (post = "python3 -m judcel.skew"): it reads the
bench's log in $SIGNOFF_DIR and prints the figures as name = value lines. Only the standard
library is used, so the system python3 serves.
"""

import os
import re
import sys
from pathlib import Path

# fall_V_O and rise_V_O: vector V (ABCD as a number), preceded by order O (0: f=0 then f=1, 1: the reverse)
DELAY = re.compile(r"^(fall|rise)_(\d+)_([01])\s*=\s*(\S+)")
FIGURE_LIKE = re.compile(r"^(fall|rise)_\w*\s*=")


class SkewError(Exception):
    pass


def skew(first, second):
    """Skew in percent of the mean and the slower of the two (0 for the first, 1 for the second)."""
    if not (first > 0 and second > 0):
        raise SkewError(f"delays {first:.4g} and {second:.4g} must both be positive")
    return abs(first - second) / ((first + second) / 2) * 100, int(second > first)


def read(lines, vectors=range(16), orders=(0, 1)):
    """Every vector's delays from the bench's output; a missing or garbled one fails."""
    found = {}
    for line in lines:
        line = line.strip()
        match = DELAY.match(line)
        if not match:
            if FIGURE_LIKE.match(line):
                raise SkewError(f"unparsed delay line: {line!r}")
            continue
        edge, vector, order, text = match.group(1), int(match.group(2)), int(match.group(3)), match.group(4)
        try:
            value = float(text)
        except ValueError:
            raise SkewError(f"{edge} delay of vector {vector:04b}, order {order}: {text!r} is not a number") from None
        found[edge, vector, order] = value
    missing = [f"{edge}_{vector}_{order}" for edge in ("fall", "rise") for vector in vectors for order in orders
               if (edge, vector, order) not in found]
    if missing:
        raise SkewError(f"the bench printed no {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return found


def slowest(found, edge, vectors):
    """The slowest delay of an edge over the vectors and both preceding orders, with its vector."""
    best = None
    for vector in vectors:
        for order in (0, 1):
            value = found[edge, vector, order]
            if best is None or value > best[0]:
                best = (value, vector)
    if best is None:
        raise SkewError(f"no vector for the {edge}")
    return best


def figures(found, function):
    """T(OUT), T(OUTB), the precharge delays and both skews; OUT falls where the function is 0."""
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
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
