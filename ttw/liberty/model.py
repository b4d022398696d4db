"""Liberty's typed model of a characterised library, in the bench's units: ns, pF, nW.

    Library(name, header, pvt, cells)
      Cell(name, area, pg_pins [PgPin], pins {name: Pin}, arcs [TimingArc],
           cell_leakage_power, leakage [LeakageState], internal_power [InternalPower],
           sequential [Sequential])
        Sequential(kind ff | latch, var1 IQ, var2 IQN, clocked_on, next_state, clear, preset,
                   clear_preset_var1/2, enable, data_in)
        TimingArc(pin, related_pin, timing_type, timing_sense, when, sdf_cond, tables {name: Table},
                  comment)     timing_type of sequential cells: rising_edge / falling_edge (cell_*,
                  *_transition), setup_/hold_/recovery_/removal_rising|falling and min_pulse_width
                  (rise_constraint / fall_constraint), clear / preset
          Table(template, index_1, index_2, values)   values: 2-D [len(index_1)][len(index_2) or 1],
                                                       or a float for a Liberty "scalar" table
        InternalPower(pin, related_pin, when, related_pg_pin, tables {rise_power, fall_power: Table})
          an output pin's group names its related_pin (slew x load tables); an input pin's own group
          (the pin's internal energy, outputs held) has related_pin None (slew tables, index_2 empty)

Each table carries its own index grid (Liberty allows index_1 / index_2 inside every table group), so
tables of one arc may sit on different grids (sg13g2's three-state fall tables do). The reader
(ttw.liberty.reader) fills this from any file; the builder (ttw.liberty.builder) from characterisation
results; the writer (ttw.liberty.writer) writes it. Header facts stay the dict of ttw.kit.libhdr.header.
Internal power tables hold energy per event in pJ (V x pF: Liberty's unit is voltage_unit^2 x
capacitive_load_unit).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..errors import TTWError
from ..kit import libhdr

DELAY_TABLES = libhdr.DELAY_TABLES

TIME_VARS = {"input_net_transition", "related_pin_transition", "constrained_pin_transition",
             "input_transition_time"}
CAP_VARS = {"total_output_net_capacitance", "related_out_total_output_net_capacitance"}


def _var_scale(var: str | None, ts: float, cs: float) -> float:
    if var in CAP_VARS:
        return cs
    if var in TIME_VARS:
        return ts
    return 1.0


@dataclass
class Table:
    """One lookup table (ns). `values` is a float for a "scalar" table (no index)."""
    template: str | None
    index_1: list[float] = field(default_factory=list)    # ns (slew) as the template's variable_1 says
    index_2: list[float] = field(default_factory=list)    # pF (load)
    values: list[list[float]] | float = 0.0

    @property
    def scalar(self) -> bool:
        return isinstance(self.values, (int, float))

    def grid(self) -> tuple[list[float], list[float]]:
        return list(self.index_1), list(self.index_2)

    def check_finite(self, where: str) -> None:
        """NaN / inf anywhere in the table is an error naming where it is."""
        vals = [self.values] if self.scalar else [x for r in self.values for x in r]
        bad = [x for x in vals + list(self.index_1) + list(self.index_2) if not math.isfinite(float(x))]
        if bad:
            raise TTWError(f"{where}: non-finite value {bad[0]} in the table")


@dataclass
class TimingArc:
    pin: str
    related_pin: str
    timing_type: str | None = None
    timing_sense: str | None = None
    when: str | None = None
    sdf_cond: str | None = None
    tables: dict[str, Table] = field(default_factory=dict)   # cell_rise, cell_fall, rise_transition, ...
    comment: str | None = None        # written as a /* */ comment in the timing group (not read back)

    def key(self) -> tuple:
        """What matches an arc between two libraries."""
        return (self.pin, self.related_pin, self.timing_type, self.timing_sense, self.when)

    def label(self) -> str:
        return f"{self.related_pin}->{self.pin} {self.timing_type or 'combinational'}" \
               + (f" when {self.when}" if self.when else "")


POWER_TABLES = libhdr.POWER_TABLES


@dataclass
class InternalPower:
    """One internal_power group: energy tables in pJ (rise_power, fall_power) on their own grids."""
    pin: str
    related_pin: str | None = None
    when: str | None = None
    related_pg_pin: str | None = None
    tables: dict[str, Table] = field(default_factory=dict)

    def key(self) -> tuple:
        """What matches a group between two libraries."""
        return (self.pin, self.related_pin, self.when)

    def label(self) -> str:
        s = f"{self.related_pin}->{self.pin} internal_power" if self.related_pin else f"{self.pin} input internal_power"
        return s + (f" when {self.when}" if self.when else "")


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None          # pF
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None       # ns
    function: str | None = None
    three_state: str | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    clock: bool | None = None                 # `clock : true` on the clock / enable pin of a ff / latch
    clock_gate: str | None = None             # clock gate: "clock" | "enable" | "out" (clock_gate_<x>_pin)
    state_function: str | None = None         # an output of a statetable cell (clock gate): over pins and
    internal_node: str | None = None          # the internal pin's node name


#: the attributes of a ff / latch group, in the order written
SEQ_ATTRS = libhdr.SEQ_ATTRS


@dataclass
class Sequential:
    """A Liberty `ff (var1, var2)` or `latch (var1, var2)` group. Expressions are Liberty function
    strings over the cell's input pins: ff clocked_on / next_state, latch enable / data_in, both
    clear / preset (asynchronous, true when active) and clear_preset_var1/2 (L, H, N, T, X) when both
    are active. The output pins' `function` names var1 (IQ) or var2 (IQN)."""
    kind: str                                 # "ff" | "latch"
    var1: str = "IQ"
    var2: str = "IQN"
    clocked_on: str | None = None
    next_state: str | None = None
    clear: str | None = None
    preset: str | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None
    enable: str | None = None
    data_in: str | None = None

    def attrs(self) -> dict[str, str]:
        return {k: getattr(self, k) for k in SEQ_ATTRS if getattr(self, k) is not None}


@dataclass
class PgPin:
    name: str
    pg_type: str | None = None
    voltage_name: str | None = None
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass
class LeakageState:
    """One leakage_power group set: the state (`when`) and the power per pg pin (nW)."""
    when: str | None
    power: dict[str, float] = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    area: float | None = None
    pg_pins: list[PgPin] = field(default_factory=list)
    pins: dict[str, Pin] = field(default_factory=dict)
    arcs: list[TimingArc] = field(default_factory=list)
    cell_leakage_power: float | None = None   # nW
    leakage: list[LeakageState] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)   # written as comments inside the cell group
    internal_power: list[InternalPower] = field(default_factory=list)
    sequential: list[Sequential] = field(default_factory=list)   # ff / latch groups
    clock_gating_integrated_cell: str | None = None   # e.g. "latch_posedge"
    statetable: list[tuple] = field(default_factory=list)        # (input names, internal names, table)
    pvt: str | None = None                    # the PVT it was characterised at (not written)
    source: str | None = None                 # the file it was read from (not written)

    def inputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d.direction == "input"]

    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d.direction == "output"]

    def tables(self):
        """(arc, table name, Table) of every table of the cell."""
        for a in self.arcs:
            for name, t in a.tables.items():
                yield a, name, t


@dataclass(frozen=True)
class OperatingPoint:
    name: str
    process: float
    voltage: float
    temperature: float


@dataclass
class Library:
    name: str
    header: dict                   # header facts (ttw.kit.libhdr.header / the reader's), ns and pF
    pvt: OperatingPoint
    cells: list[Cell] = field(default_factory=list)

    def cell(self, name: str) -> Cell:
        for c in self.cells:
            if c.name == name:
                return c
        raise TTWError(f"library {self.name}: no cell {name}")
