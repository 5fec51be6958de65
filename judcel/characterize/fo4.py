"""Command line: FO4 delays of our cells and the kit's, read from their Liberty tables."""

import argparse
import os
import sys

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
PAIRS = [("judcel_inv_1", "sky130_fd_sc_hd__inv_1", "A", "Y"), ("judcel_buf_4", "sky130_fd_sc_hd__buf_4", "A", "X")]


def lookup(group, slew, load):
    """Bilinear interpolation in a delay or slew table, extrapolating from its end cells."""
    slews = np.array(group.get_array("index_1")[0], float)
    loads = np.array(group.get_array("index_2")[0], float)
    values = np.array(group.get_array("values"), float)
    i = min(max(int(np.searchsorted(slews, slew)) - 1, 0), len(slews) - 2)
    j = min(max(int(np.searchsorted(loads, load)) - 1, 0), len(loads) - 2)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float(values[i, j] * (1 - x) * (1 - y) + values[i + 1, j] * x * (1 - y)
                 + values[i, j + 1] * (1 - x) * y + values[i + 1, j + 1] * x * y)


def fo4(library, cell, input_pin, output_pin, rounds=30):
    """Rise and fall delay into four of the cell's own inputs, at the slew that this load gives."""
    group = select_cell(library, cell)
    load = 4 * float(select_pin(group, input_pin)["capacitance"])
    timing = select_pin(group, output_pin).get_groups("timing")[0]
    slew = 0.05
    for _ in range(rounds):
        slew = (lookup(timing.get_group("rise_transition"), slew, load)
                + lookup(timing.get_group("fall_transition"), slew, load)) / 2
    return load, slew, lookup(timing.get_group("cell_rise"), slew, load), lookup(timing.get_group("cell_fall"), slew, load)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m judcel.characterize.fo4")
    parser.add_argument("liberty")
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)
    ours, kit = (parse_liberty(open(path).read()) for path in (args.liberty, args.kit))
    print(f"{'cell':26s} {'load fF':>8s} {'slew ps':>8s} {'rise ps':>8s} {'fall ps':>8s}")
    for mine, theirs, input_pin, output_pin in PAIRS:
        for library, cell in ((ours, mine), (kit, theirs)):
            load, slew, rise, fall = fo4(library, cell, input_pin, output_pin)
            print(f"{cell:26s} {load * 1e3:8.2f} {slew * 1e3:8.1f} {rise * 1e3:8.1f} {fall * 1e3:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
