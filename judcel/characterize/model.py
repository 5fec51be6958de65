"""What the characteriser measures, in Liberty units: ns, pF, V, pJ and nW."""

import itertools
from dataclasses import dataclass, field


class CharacterizeError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        return f"judcel__{self.process}_{self.temp:03.0f}C_{self.vdd:.2f}".replace(".", "v")


@dataclass
class Table:
    slews: list
    loads: list
    values: list

    def __post_init__(self):
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise CharacterizeError(f"table of {len(self.values)} rows does not fit {len(self.slews)} x {len(self.loads)}")


@dataclass
class Arc:
    related_pin: str
    timing_sense: str
    cell_rise: Table = None
    rise_transition: Table = None
    cell_fall: Table = None
    fall_transition: Table = None
    rise_power: Table = None
    fall_power: Table = None
    timing_type: str = "combinational"
    when: str = None


@dataclass
class Constraint:
    """A scalar timing check of a data pin against a clock pin, in ns."""
    related_pin: str
    timing_type: str
    rise: float
    fall: float


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_capacitance: float = None
    min_capacitance: float = None
    max_transition: float = None
    arcs: list = field(default_factory=list)
    clock: bool = False
    min_pulse_width_high: float = None
    min_pulse_width_low: float = None
    constraints: list = field(default_factory=list)
    internal_node: str = None
    state_function: str = None


@dataclass
class Leakage:
    when: str
    value: float


@dataclass
class Statetable:
    """Rows of input levels, current state and next state of one node, in Liberty's notation."""
    inputs: list
    node: str
    rows: list


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    leakage: list = field(default_factory=list)
    cell_leakage: float = 0.0
    pg_pins: dict = field(default_factory=lambda: {
        "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"})
    physical_only: bool = False
    statetable: Statetable = None


def threshold_statetable(inputs, threshold, node="IQ"):
    """Statetable of an NCL gate that sets at the threshold and resets with every input low."""
    if isinstance(threshold, bool) or not isinstance(threshold, int) or not 1 <= threshold <= len(inputs):
        raise CharacterizeError(f"threshold {threshold!r} does not fit a gate of {len(inputs)} inputs")

    rows = []
    for levels in itertools.product("LH", repeat=len(inputs)):
        high = levels.count("H")
        if high >= threshold:
            rows.append((levels, "-", "H"))
        elif high == 0:
            rows.append((levels, "-", "L"))
        else:
            rows.append((levels, "-", "N"))
    return Statetable(list(inputs), node, rows)
