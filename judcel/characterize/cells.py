"""Characterisation set-up of each built cell: pins, functions, arcs and index grids."""

from dataclasses import dataclass, field

MAX_TRANSITION = 1.5
# Nine of a 25-point geometric ladder from 10 ps to max_transition, denser at the slow end where
# the delay bends most. Picked on dense tables of judcel_inv_1 and judcel_buf_4 at tt and ss, so
# that a delay between points stays within 3% (or 1 ps) of ngspice; see doc/characterization.rst.
SLEWS = [round(0.01 * (MAX_TRANSITION / 0.01) ** (k / 24), 4) for k in (0, 3, 8, 11, 14, 17, 20, 22, 24)]
LOAD_POINTS = 9
LIGHTEST_LOAD = 0.0005

# Clocked cells: five clock slews from the same ladder by five loads
CLOCKED_SLEWS = [SLEWS[index] for index in (0, 2, 4, 6, 8)]
CLOCKED_LOAD_POINTS = 5

# Least and held loads of judcel_dcvsl_and4_1 (pF). A light output dips as the other one falls, and
# it is the gate of the falling side's accelerator, so the fall slows as the other load goes below
# a few fF. 4 fF keeps that movement within about 7% up to max_capacitance, and 10 fF puts the
# tables near its middle.
DCVSL_LEAST_LOAD = 0.004
DCVSL_HELD_LOAD = 0.010

# Load on the other output of judcel_edcvsl2_and4_1 while one output's tables are measured (pF).
# OUTB's fall moves by 6 to 8% as OUT's load goes from 15 to 90 fF, and 25 fF puts the Liberty
# delay near the middle of that range.
EDCVSL2_HELD_LOAD = 0.025


@dataclass
class Spec:
    inputs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    drive_ohm: float = 10e3
    physical_only: bool = False
    tie: bool = False
    area: float = None
    clock: str = None
    rails: dict = field(default_factory=dict)
    period: float = 10.0
    slews: list = None
    load_points: int = LOAD_POINTS
    threshold: int = None
    min_capacitance: dict = field(default_factory=dict)
    # Clocked cells: held load of each output (pF)
    held_load: dict = field(default_factory=dict)


CELLS = {
    "judcel_tap_1": Spec(physical_only=True),
    "judcel_fill_1": Spec(physical_only=True),
    "judcel_conb_1": Spec(outputs={"HI": "1", "LO": "0"}, tie=True, drive_ohm=20e3),
    "judcel_inv_1": Spec(inputs=["A"], outputs={"Y": "!A"}, arcs=[("A", "Y")], drive_ohm=12e3),
    "judcel_buf_4": Spec(inputs=["A"], outputs={"X": "A"}, arcs=[("A", "X")], drive_ohm=3e3),
    "judcel_dcvsl_and4_1": Spec(
        inputs=["A", "B", "C", "D"], rails={"A": "A_N", "B": "B_N", "C": "C_N", "D": "D_N"}, clock="CLK",
        outputs={"OUT": "!CLK | (A&B&C&D)", "OUTB": "!CLK | !(A&B&C&D)"}, arcs=[("CLK", "OUT"), ("CLK", "OUTB")],
        slews=CLOCKED_SLEWS, load_points=CLOCKED_LOAD_POINTS, drive_ohm=8e3,
        min_capacitance={"OUT": DCVSL_LEAST_LOAD, "OUTB": DCVSL_LEAST_LOAD},
        held_load={"OUT": DCVSL_HELD_LOAD, "OUTB": DCVSL_HELD_LOAD}),
    # Single-rail inputs. A light OUT dips while M9 and the tree both conduct, and slows OUTB's fall
    # through M5, so the cell is sized for 15 fF or more on each output (doc/edcvsl.rst).
    "judcel_edcvsl2_and4_1": Spec(
        inputs=["A", "B", "C", "D"], clock="CLK",
        outputs={"OUT": "!CLK | (A&B&C&D)", "OUTB": "!CLK | !(A&B&C&D)"}, arcs=[("CLK", "OUT"), ("CLK", "OUTB")],
        slews=CLOCKED_SLEWS, load_points=CLOCKED_LOAD_POINTS, drive_ohm=8e3,
        min_capacitance={"OUT": 0.015, "OUTB": 0.015},
        held_load={"OUT": EDCVSL2_HELD_LOAD, "OUTB": EDCVSL2_HELD_LOAD}),
    # Y follows the internal state IQ of the statetable: set by A&B, reset by !A&!B, held otherwise
    "judcel_th22_1": Spec(inputs=["A", "B"], outputs={"Y": "IQ"}, arcs=[("A", "Y"), ("B", "Y")], threshold=2,
                          drive_ohm=12e3),
}


def evaluate(function, levels):
    """Value of a Liberty function for a dict of input levels (0 or 1)."""
    text = function.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    text = text.replace("|", " or ").replace("+", " or ").replace("^", " != ")
    return int(bool(eval(text, {"__builtins__": {}}, {pin: bool(level) for pin, level in levels.items()})))


def switching_states(spec, pin, output):
    """Side states in which a change of pin changes output, each with the arc's sense there."""
    others = [other for other in spec.inputs if other != pin]
    states = []
    for number in range(2 ** len(others)):
        state = {other: (number >> (len(others) - 1 - k)) & 1 for k, other in enumerate(others)}
        low = evaluate(spec.outputs[output], dict(state, **{pin: 0}))
        high = evaluate(spec.outputs[output], dict(state, **{pin: 1}))
        if low != high:
            states.append((state, "positive_unate" if high else "negative_unate"))
    return states
