"""Characterisation set-up of each built cell: pins, functions, arcs and index grids."""

from dataclasses import dataclass, field

SLEWS = [0.01, 0.05, 0.15, 0.4, 1.0]


@dataclass
class Spec:
    inputs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    loads: list = None
    drive_ohm: float = 10e3
    physical_only: bool = False


CELLS = {
    "judcel_tap_1": Spec(physical_only=True),
    "judcel_fill_1": Spec(physical_only=True),
    "judcel_conb_1": Spec(outputs={"HI": "1", "LO": "0"}),
    "judcel_inv_1": Spec(
        inputs=["A"], outputs={"Y": "!A"}, arcs=[("A", "Y", "negative_unate")],
        loads=[0.0005, 0.002, 0.005, 0.012, 0.03], drive_ohm=12e3),
    "judcel_buf_4": Spec(
        inputs=["A"], outputs={"X": "A"}, arcs=[("A", "X", "positive_unate")],
        loads=[0.001, 0.006, 0.02, 0.05, 0.12], drive_ohm=3e3),
}


def evaluate(function, levels):
    """Value of a Liberty function for a dict of input levels (0 or 1)."""
    text = function.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    text = text.replace("|", " or ").replace("+", " or ").replace("^", " != ")
    return int(bool(eval(text, {"__builtins__": {}}, {pin: bool(level) for pin, level in levels.items()})))
