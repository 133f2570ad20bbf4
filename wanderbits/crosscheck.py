"""Second simulations of the flip-flop's and the arbiter's Liberty figures"""

import argparse
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

CELL = "wb_detff_1"
GENERATOR = "wb_pulsegen_1"
LATCH = "wb_pulselatch_1"
CORNER = spice.CORNERS["tt_025C_1v80"]
LIBRARIES = spice.ROOT / "build" / "views" / "lib"
# the extracted netlists as characterised; make copies a netlist here only when its extraction changed
EXTRACTED = spice.ROOT / "build" / "netlists"
RUNS = spice.RUNS / "crosscheck"
JOBS = 3

# thresholds, as shares of the supply
HALF = 0.5
SLEW_SHARE = 0.6  # a straight ramp spends this share of its time between 20% and 80%
SETTLED = 0.1
DEGRADE = 0.10

# Setup and hold must pass at the Liberty value plus MARGIN and fail at the Liberty value less MARGIN. Offsets
# between the two are run on a grid of STEP, and the least passing one is this run's own value.
MARGIN = 5e-12
STEP = 1e-12
ENERGY_TOLERANCE = 0.10
LEAKAGE_TOLERANCE = 0.15

# grid points of the Liberty tables, as (index_1, index_2). At the first CLK slew a setup can lie within 17 ps of
# zero, where half its value is within reach of the margin. At the slowest D slew the delay grows by only 0.1 ps
# for each ps of setup, so a setup there moves by several ps with the smallest change of bench.
CONSTRAINT_POINT = (1, 0)
ENERGY_POINT = (0, 2)

# constraint bench timing (s) and load (F)
PREPARE = 0.3e-9
PREPARE_RAMP = 50e-12
OPEN = 1.2e-9  # after the first edge, three times the longest pulse at tt_025C_1v80
FAR = 1e-9  # D ends its ramp this long before the edge, or starts it this long after, for the reference delay
REACH = 0.8e-9  # largest offset of D from the edge that the bench runs
MAX_STEP = 5e-12
CONSTRAINT_LOAD = 6e-15  # the load that the characteriser names for constraints

# A disturbed S keeps drifting after a late hold, so Q is read as late after the edge as the characteriser reads it.
SETTLE = 1.5e-9

# energy bench: edges every PERIOD, each integrated over WINDOW from the start of its ramp
ENERGY_FIRST = 0.5e-9
PERIOD = 3e-9
WINDOW = 2e-9
DATA_AT = 2.5e-9  # D moves this long after an edge starts, between two windows
DATA_RAMP = 50e-12
ENERGY_MAX_STEP = 5e-12

# clock edge and D at each edge of the energy bench. Q is unknown at the start, so the first edge only stores a
# zero and is not counted.
SEQUENCE = (("fall", 0), ("rise", 1), ("fall", 0), ("rise", 0), ("fall", 1), ("rise", 0))

# leakage state, with Q unlike D
STATE = {"CLK": 1, "D": 0, "Q": 1}
GMIN = 1e-15

EDGES = ("rise", "fall")
KINDS = ("setup", "hold")
SENSES = ("rise", "fall")
EDGE_NAMES = {"rise": "rising", "fall": "falling"}
OTHER = {"rise": "fall", "fall": "rise"}


class CrosscheckError(spice.SpiceError):
    pass


class LibertyError(CrosscheckError):
    pass


def number(value):
    return f"{value:.12g}"


def ramp(slew):
    """0-to-100% time of a straight ramp whose 20-80% time is `slew`."""
    return slew / SLEW_SHARE


# Liberty reader

TOKEN = re.compile(r'(\s+|\\\r?\n|/\*.*?\*/)|"((?:[^"\\\n]|\\.)*)"|([(){}:;,])|((?:[^\s(){}:;,"\\/]|/(?!\*))+)', re.S)


@dataclass
class Group:
    kind: str
    names: tuple
    where: str
    attributes: dict = field(default_factory=dict)  # by name, a list of values (a tuple for a complex attribute)
    groups: list = field(default_factory=list)

    def values(self, name):
        return self.attributes.get(name, [])

    def attribute(self, name):
        found = self.values(name)
        if len(found) != 1:
            raise LibertyError(f"{self.where}: {'no' if not found else 'more than one'} attribute {name}")
        return found[0]

    def number(self, name):
        value = self.attribute(name)
        try:
            return float(value)
        except (TypeError, ValueError):
            raise LibertyError(f"{self.where}: {name} is {value!r}, not a number") from None

    def find(self, kind, name=None, **attributes):
        """The one group of `kind` inside this one, with the given name and simple attributes."""
        def matches(group):
            if name is not None and group.names[:1] != (name,):
                return False
            for key, wanted in attributes.items():
                found = group.values(key)
                if len(found) != 1 or not isinstance(found[0], str) or squeeze(found[0]) != squeeze(wanted):
                    return False
            return True

        found = [group for group in self.groups if group.kind == kind and matches(group)]
        if len(found) != 1:
            described = " ".join([kind] + ([name] if name else []) + [f"{key}={value}" for key, value in attributes.items()])
            raise LibertyError(f"{self.where}: {'no' if not found else 'more than one'} {described}")
        return found[0]


def squeeze(text):
    return re.sub(r"\s+", "", text)


def tokens(text, source):
    found = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{source}, line {line}: unreadable text {text[position:position + 20]!r}")
        _, string, mark, word = match.groups()
        if string is not None:
            found.append(("string", string, line))
        elif mark is not None:
            found.append(("mark", mark, line))
        elif word is not None:
            found.append(("word", word, line))
        line += match.group(0).count("\n")
        position = match.end()
    return found


def parse(text, source="Liberty"):
    """The library group of a Liberty text."""
    items = tokens(text, source)
    root = Group("", (), source)
    stack = [root]
    index = 0

    def take(what):
        nonlocal index
        if index >= len(items):
            raise LibertyError(f"{source}: the file ends where {what} should follow")
        item = items[index]
        index += 1
        return item

    while index < len(items):
        kind, text, line = take("a statement")
        if (kind, text) == ("mark", "}"):
            if len(stack) == 1:
                raise LibertyError(f"{source}, line {line}: a closing brace without a group")
            stack.pop()
            continue
        if (kind, text) == ("mark", ";"):
            continue
        if kind != "word":
            raise LibertyError(f"{source}, line {line}: expected a name, found {text!r}")
        name, group = text, stack[-1]
        kind, text, line = take(f"a value or arguments of {name}")

        # read a simple attribute
        if (kind, text) == ("mark", ":"):
            kind, value, line = take(f"the value of {name}")
            if kind == "mark":
                raise LibertyError(f"{source}, line {line}: {name} has no value")
            kind, text, line = take(f"the semicolon after {name}")
            if (kind, text) != ("mark", ";"):
                raise LibertyError(f"{source}, line {line}: expected ';' after {name}, found {text!r}")
            group.attributes.setdefault(name, []).append(value)
            continue
        if (kind, text) != ("mark", "("):
            raise LibertyError(f"{source}, line {line}: expected ':' or '(' after {name}, found {text!r}")

        # read the arguments, then a group or a complex attribute
        arguments, separated = [], True
        while True:
            kind, text, line = take(f"the arguments of {name}")
            if (kind, text) == ("mark", ")"):
                break
            if (kind, text) == ("mark", ",") and not separated:
                separated = True
                continue
            if kind == "mark" or not separated:
                raise LibertyError(f"{source}, line {line}: unexpected {text!r} in the arguments of {name}")
            arguments.append(text)
            separated = False
        kind, text, line = take(f"'{{' or ';' after {name}")
        if (kind, text) == ("mark", "{"):
            where = f"{group.where} / {name}({', '.join(arguments)})" if group is not root else f"{source}: {name}"
            child = Group(name, tuple(arguments), where)
            group.groups.append(child)
            stack.append(child)
        elif (kind, text) == ("mark", ";"):
            group.attributes.setdefault(name, []).append(tuple(arguments))
        else:
            raise LibertyError(f"{source}, line {line}: expected '{{' or ';' after {name}(...), found {text!r}")

    if len(stack) != 1:
        raise LibertyError(f"{source}: {stack[-1].where} is not closed")
    libraries = [group for group in root.groups if group.kind == "library"]
    if len(libraries) != 1 or len(root.groups) != 1:
        raise LibertyError(f"{source}: holds {len(libraries)} library groups and {len(root.groups)} groups in all")
    return libraries[0]


def numbers(text, where):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise LibertyError(f"{where}: unreadable numbers {text!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{where}: numbers that are not finite in {text!r}")
    return values


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list  # a row for each entry of index_1

    def at(self, point):
        first, second = point
        if not (0 <= first < len(self.index_1) and 0 <= second < len(self.index_2)):
            raise LibertyError(f"grid point {point} is outside a {len(self.index_1)} x {len(self.index_2)} table")
        return self.values[first][second]

    def interpolate(self, first, second):
        """Bilinear value between the grid points; a point outside the grid is refused."""
        def place(index, value, name):
            # a value a rounding step off either end is taken as that end
            span = (index[-1] - index[0]) * 1e-9
            if not index[0] - span <= value <= index[-1] + span:
                raise LibertyError(f"{name} {value:g} lies outside the table ({index[0]:g} to {index[-1]:g})")
            value = min(max(value, index[0]), index[-1])
            upper = next(position for position in range(1, len(index)) if value <= index[position])
            share = (value - index[upper - 1]) / (index[upper] - index[upper - 1])
            return upper - 1, upper, share

        low_1, high_1, share_1 = place(self.index_1, first, "index_1")
        low_2, high_2, share_2 = place(self.index_2, second, "index_2")
        row = lambda position: (self.values[position][low_2] * (1 - share_2)
                                + self.values[position][high_2] * share_2)
        return row(low_1) * (1 - share_1) + row(high_1) * share_1


TIME_UNITS = {"1ps": 1e-12, "1ns": 1e-9}
VOLTAGE_UNITS = {"1mV": 1e-3, "1V": 1.0}
POWER_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


class Library:
    def __init__(self, text, source="Liberty"):
        self.group = parse(text, source)
        self.source = source

        # read the units
        self.time = self.unit("time_unit", TIME_UNITS)
        self.voltage = self.unit("voltage_unit", VOLTAGE_UNITS)
        self.power = self.unit("leakage_power_unit", POWER_UNITS)
        load = self.group.attribute("capacitive_load_unit")
        if not isinstance(load, tuple) or len(load) != 2 or load[1].lower() not in CAPACITANCE_UNITS:
            raise LibertyError(f"{source}: unreadable capacitive_load_unit {load!r}")
        self.capacitance = numbers(load[0], f"{source}: capacitive_load_unit")[0] * CAPACITANCE_UNITS[load[1].lower()]

        # Liberty gives internal energy no unit of its own, so it is taken as capacitance times voltage squared.
        self.energy = self.capacitance * self.voltage ** 2

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise LibertyError(f"no Liberty file at {path}")
        return cls(path.read_text(), str(path))

    def unit(self, name, known):
        value = self.group.attribute(name)
        if value not in known:
            raise LibertyError(f"{self.source}: {name} is {value!r}; known units are {', '.join(known)}")
        return known[value]

    def cell(self, name):
        return self.group.find("cell", name)

    def variables(self, template):
        found = [group for group in self.group.groups
                 if group.kind in ("lu_table_template", "power_lut_template") and group.names == (template,)]
        if len(found) != 1:
            raise LibertyError(f"{self.source}: {'no' if not found else 'more than one'} template {template}")
        names = []
        for index in (1, 2, 3):
            value = found[0].values(f"variable_{index}")
            if value:
                names.append(value[0])
        return tuple(names)

    def table(self, group, name, variables):
        """A two-dimensional table of `group`, whose template must have the given variables."""
        found = group.find(name)
        where = found.where
        if len(found.names) != 1:
            raise LibertyError(f"{where}: no template")
        if self.variables(found.names[0]) != tuple(variables):
            raise LibertyError(f"{where}: template {found.names[0]} has variables "
                               f"{', '.join(self.variables(found.names[0]))}, expected {', '.join(variables)}")
        indexes = []
        for key in ("index_1", "index_2"):
            value = found.attribute(key)
            if not isinstance(value, tuple) or len(value) != 1:
                raise LibertyError(f"{where}: unreadable {key}")
            indexes.append(numbers(value[0], f"{where} {key}"))
        rows = found.attribute("values")
        if not isinstance(rows, tuple):
            raise LibertyError(f"{where}: unreadable values")
        values = [numbers(row, f"{where} values") for row in rows]
        if len(values) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in values):
            raise LibertyError(f"{where}: values are not {len(indexes[0])} x {len(indexes[1])}")
        return Table(indexes[0], indexes[1], values)


# Liberty figures, in SI units

@dataclass(frozen=True)
class Point:
    edge: str  # clock edge
    kind: str  # setup or hold
    sense: str  # the move of D that names the table

    @property
    def timing_type(self):
        return f"{self.kind}_{EDGE_NAMES[self.edge]}"

    @property
    def table(self):
        return f"{self.sense}_constraint"

    @property
    def name(self):
        return f"{self.timing_type} {self.table}"

    @property
    def value(self):
        """Q after the edge: setup moves D to it, hold moves D away from it."""
        return int((self.sense == "rise") == (self.kind == "setup"))


POINTS = tuple(Point(edge, kind, sense) for edge in EDGES for kind in KINDS for sense in SENSES)


@dataclass
class Constraint:
    point: Point
    value: float
    clock_slew: float
    data_slew: float


def constraint(library, point, grid=CONSTRAINT_POINT):
    pin = library.cell(CELL).find("pin", "D")
    timing = pin.find("timing", related_pin="CLK", timing_type=point.timing_type)
    table = library.table(timing, point.table, ("related_pin_transition", "constrained_pin_transition"))
    scale = library.time
    return Constraint(point, table.at(grid) * scale, table.index_1[grid[0]] * scale, table.index_2[grid[1]] * scale)


@dataclass
class Energy:
    rise: float  # Q rising, less the load's C V^2, the mean of both clock edges (J)
    fall: float
    clock_slew: float
    load: float

    @property
    def total(self):
        return self.rise + self.fall


def output_energy(library, grid=ENERGY_POINT):
    power = library.cell(CELL).find("pin", "Q").find("internal_power", related_pin="CLK")
    variables = ("input_transition_time", "total_output_net_capacitance")
    rise = library.table(power, "rise_power", variables)
    fall = library.table(power, "fall_power", variables)
    if (rise.index_1, rise.index_2) != (fall.index_1, fall.index_2):
        raise LibertyError(f"{power.where}: rise_power and fall_power have different indexes")
    return Energy(rise.at(grid) * library.energy, fall.at(grid) * library.energy,
                  rise.index_1[grid[0]] * library.time, rise.index_2[grid[1]] * library.capacitance)


def state_name(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def leakage(library, state=STATE):
    found = library.cell(CELL).find("leakage_power", when=state_name(state))
    return found.number("value") * library.power


def check_corner(library, corner):
    voltage = library.group.number("nom_voltage") * library.voltage
    temperature = library.group.number("nom_temperature")
    if not (math.isclose(voltage, corner.vdd, rel_tol=1e-6) and math.isclose(temperature, corner.temp, abs_tol=1e-6)):
        raise LibertyError(f"{library.source} is for {voltage:g} V and {temperature:g} C, not {corner.name}")


# Extracted cells

def ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise CrosscheckError(f"no extracted netlist at {path}; run make characterise")
    found = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text(), re.I | re.M)
    if found is None:
        raise CrosscheckError(f"{path} holds no subcircuit {cell}")
    return [port.upper() for port in found.group(1).split()]


def instance(name, netlist, cell, nets):
    """An instance line with each port on the net given for it; supplies and wells on the usual rails."""
    order = ports(netlist, cell)
    connected = {"VGND": "0", "VNB": "0", **nets}
    missing = [port for port in order if port not in connected]
    unknown = [port for port in nets if port not in order]
    if missing or unknown:
        raise CrosscheckError(f"{cell} ports {', '.join(order)} do not fit the bench "
                              f"(unconnected {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'})")
    return f"X{name} {' '.join(connected[port] for port in order)} {cell}"


def pwl(name, node, points):
    times = [moment for moment, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CrosscheckError(f"source {name} has times out of order: {', '.join(f'{moment:.4g}' for moment in times)}")
    return f"V{name} {node} 0 PWL({' '.join(f'{number(moment)} {number(level)}' for moment, level in points)})"


# Setup and hold bench

@dataclass(frozen=True)
class Timing:
    edge: float  # half-supply crossing of the clock edge under test
    stop: float  # Q is read here


def far(data_ramp):
    """Offset of D for the reference delay."""
    return FAR + data_ramp / 2


def timing(clock_ramp, data_ramp):
    """Place the edge so that every move of D starts after the first pulse, and read Q late enough."""
    edge = PREPARE + PREPARE_RAMP + OPEN + far(data_ramp) + 1.5 * data_ramp + clock_ramp / 2
    return Timing(edge, edge + far(data_ramp) + data_ramp / 2 + SETTLE)


def deck_timing(constraints, points):
    return timing(max(ramp(constraints[point].clock_slew) for point in points),
                  max(ramp(constraints[point].data_slew) for point in points))


@dataclass(frozen=True)
class Trial:
    point: Point
    offset: float  # from the clock's half-supply crossing to D's
    reference: bool = False


def offsets(value):
    """The grid from the Liberty value less MARGIN to the value plus MARGIN."""
    count = round(MARGIN / STEP)
    return [value + step * STEP for step in range(-count, count + 1)]


def clock_points(edge, clock_ramp, vdd, moment):
    after = vdd if edge == "rise" else 0.0
    before = vdd - after
    return [(0, after), (PREPARE, after), (PREPARE + PREPARE_RAMP, before),
            (moment - clock_ramp / 2, before), (moment + clock_ramp / 2, after)]


def data_points(trial, data_ramp, vdd, moment):
    """D of one trial around the clock's crossing at `moment`; a hold trial's D arrives as early as a reference."""
    new = trial.point.value * vdd
    old = vdd - new
    if trial.point.kind == "setup":
        arrive = moment - trial.offset
        return [(0, old), (arrive - data_ramp / 2, old), (arrive + data_ramp / 2, new)]
    arrive, leave = moment - far(data_ramp) - data_ramp, moment + trial.offset
    return [(0, old), (arrive - data_ramp / 2, old), (arrive + data_ramp / 2, new),
            (leave - data_ramp / 2, new), (leave + data_ramp / 2, old)]


def constraint_deck(trials, constraints, corner, netlist, waves, bench):
    vdd = corner.vdd
    lines = ["* supply", "Vpwr vpwr 0 {vdd}", "", "* a flip-flop for each trial, stored the other way at the first edge"]
    for index, trial in enumerate(trials):
        limits = constraints[trial.point]
        if not trial.reference and abs(trial.offset) > REACH:
            raise CrosscheckError(f"{trial.point.name}: offset {trial.offset * 1e12:.1f} ps is beyond the bench's "
                                  f"{REACH * 1e12:.0f} ps")
        lines += [
            pwl(f"clk_{index}", f"clk_{index}", clock_points(trial.point.edge, ramp(limits.clock_slew), vdd, bench.edge)),
            pwl(f"d_{index}", f"d_{index}", data_points(trial, ramp(limits.data_slew), vdd, bench.edge)),
            instance(str(index), netlist, CELL, {"CLK": f"clk_{index}", "D": f"d_{index}", "VPB": "vpwr",
                                                 "VPWR": "vpwr", "Q": f"q_{index}"}),
            f"Cload_{index} q_{index} 0 {number(CONSTRAINT_LOAD)}",
        ]
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {number(bench.stop)} 0 {number(MAX_STEP)}",
        f"wrdata {waves} " + " ".join(f"v(q_{index})" for index in range(len(trials))),
    ]
    title = f"{CELL} setup and hold trials, {corner.name}"
    return spice.deck(title, corner, "\n".join(lines), "\n".join(control), [netlist])


def read_waves(path, count, stop):
    """Time and the level of each Q from a wrdata file of one scale and `count` vectors, run to `stop`."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"no waveforms at {path}")
    lines = path.read_text().splitlines()
    expected = ["time"] + [f"v(q_{index})" for index in range(count)]
    if not lines or lines[0].split() != expected:
        raise CrosscheckError(f"{path}: the header is not time and v(q_0) to v(q_{count - 1})")
    times, levels = [], [[] for _ in range(count)]
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            row = [float(value) for value in fields]
        except ValueError:
            raise CrosscheckError(f"{path}, line {line_number}: unreadable row") from None
        if len(row) != count + 1 or not all(math.isfinite(value) for value in row):
            raise CrosscheckError(f"{path}, line {line_number}: {len(row)} values, expected {count + 1} finite ones")
        if times and row[0] <= times[-1]:
            raise CrosscheckError(f"{path}, line {line_number}: time does not increase")
        times.append(row[0])
        for index in range(count):
            levels[index].append(row[index + 1])
    if not times or times[-1] < stop - 1e-15:
        raise CrosscheckError(f"{path}: the run ends at {times[-1] if times else 0:g} s, before {stop:g} s")
    return times, levels


@dataclass
class Response:
    before: float  # Q at the clock's half-supply crossing
    crossings: list  # (time, rising) of Q through half the supply after that crossing
    final: float


def level_at(times, levels, moment):
    for (t0, v0), (t1, v1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    raise CrosscheckError(f"no level at {moment:g} s, outside the run")


def response(times, levels, vdd, edge):
    half = HALF * vdd
    crossings = []
    for (t0, v0), (t1, v1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        if t1 <= edge:
            continue
        if v0 < half <= v1 or v0 > half >= v1:
            moment = t0 + (half - v0) * (t1 - t0) / (v1 - v0)
            if moment > edge:
                crossings.append((moment, v1 > v0))
    return Response(level_at(times, levels, edge), crossings, levels[-1])


def settled(level, vdd, value):
    return level >= (1 - SETTLED) * vdd if value else level <= SETTLED * vdd


def delay(found, value, edge):
    """Clock to Q, to the last crossing of half the supply, if that is towards `value`."""
    if not found.crossings:
        return None
    moment, rising = found.crossings[-1]
    if rising != bool(value):
        return None
    return moment - edge


def holds(found, value, vdd, reference, edge):
    """Q ends within SETTLED of its new rail, and its delay exceeds the reference by no more than DEGRADE."""
    taken = delay(found, value, edge)
    return taken is not None and taken <= (1 + DEGRADE) * reference and settled(found.final, vdd, value)


@dataclass
class Sweep:
    point: Point
    liberty: float
    reference: float  # clock-to-Q delay with D far from the edge
    offsets: list
    delays: list  # None where Q does not end past half the supply
    passed: list
    finals: list = field(default_factory=list)  # Q at the end of the run


def least_passing(offsets, passed, name):
    """Least passing offset; every offset above it must pass and every one below it fail."""
    pairs = sorted(zip(offsets, passed))
    good = [offset for offset, result in pairs if result]
    if not good:
        return None
    least = good[0]
    late = [offset for offset, result in pairs if offset > least and not result]
    if late:
        raise CrosscheckError(f"{name}: passes at {least * 1e12:.1f} ps but fails at {late[0] * 1e12:.1f} ps")
    return least


def sweeps(trials, times, levels, vdd, constraints, edge):
    """Judge every trial against the reference of its point, the clock crossing half the supply at `edge`."""
    responses = {trial: response(times, trace, vdd, edge) for trial, trace in zip(trials, levels)}
    for trial, found in responses.items():
        if not settled(found.before, vdd, 1 - trial.point.value):
            raise CrosscheckError(f"{trial.point.name}: Q is at {found.before:.3f} V at the edge, "
                                  f"not stored {1 - trial.point.value} by the first edge")
    results = {}
    for point in dict.fromkeys(trial.point for trial in trials):
        references = [responses[trial] for trial in trials if trial.point == point and trial.reference]
        if len(references) != 1:
            raise CrosscheckError(f"{point.name}: {len(references)} reference trials, expected one")
        reference = references[0]
        base = delay(reference, point.value, edge)
        if base is None or len(reference.crossings) != 1 or not settled(reference.final, vdd, point.value):
            raise CrosscheckError(f"{point.name}: Q does not switch cleanly to {point.value} with D far from the edge")
        tested = sorted((trial for trial in trials if trial.point == point and not trial.reference),
                        key=lambda trial: trial.offset)
        results[point] = Sweep(
            point, constraints[point].value, base, [trial.offset for trial in tested],
            [delay(responses[trial], point.value, edge) for trial in tested],
            [holds(responses[trial], point.value, vdd, base, edge) for trial in tested],
            [responses[trial].final for trial in tested],
        )
    return results


@dataclass
class Comparison:
    name: str
    unit: str
    scale: float
    liberty: float
    measured: float = None
    limit: str = ""
    passed: bool = False
    note: str = ""
    error: str = ""  # why the run gave no figure

    @property
    def difference(self):
        return None if self.measured is None else self.measured - self.liberty

    def shown(self, value):
        return "none" if value is None else f"{value * self.scale:.2f} {self.unit}"

    def line(self):
        if self.error:
            return f"{self.name}: Liberty {self.shown(self.liberty)}, no own run ({self.error}): MISS"
        verdict = "pass" if self.passed else "MISS"
        text = (f"{self.name}: Liberty {self.shown(self.liberty)}, own run {self.shown(self.measured)}, "
                f"difference {self.shown(self.difference)}, limit {self.limit}: {verdict}")
        return text + (f" ({self.note})" if self.note else "")


def judge_sweep(sweep):
    comparison = Comparison(sweep.point.name, "ps", 1e12, sweep.liberty,
                            limit=f"pass at +{MARGIN * 1e12:g} ps and fail at -{MARGIN * 1e12:g} ps")
    lowest, highest = min(sweep.offsets), max(sweep.offsets)
    if not (math.isclose(lowest, sweep.liberty - MARGIN, abs_tol=1e-15)
            and math.isclose(highest, sweep.liberty + MARGIN, abs_tol=1e-15)):
        raise CrosscheckError(f"{sweep.point.name}: the trials do not run from the Liberty value less to plus the margin")
    least = least_passing(sweep.offsets, sweep.passed, sweep.point.name)
    if least is None:
        comparison.note = f"fails even at {highest * 1e12:.2f} ps"
        return comparison
    if least <= lowest:
        comparison.note = f"passes already at {lowest * 1e12:.2f} ps"
        return comparison
    comparison.measured = least
    comparison.passed = True
    return comparison


def mistakes(values):
    """Liberty values with one likely mistake each, by name: a factor of 2 in one table, the clock edges of setup
    or hold swapped, or the moves of D of one timing group swapped. Each gives the points that it changes."""
    found = {}
    for point in POINTS:
        found[f"{point.name} doubled"] = {point: 2 * values[point]}
        found[f"{point.name} halved"] = {point: values[point] / 2}
    for kind in KINDS:
        found[f"{kind} with the clock edges swapped"] = {
            point: values[Point(OTHER[point.edge], kind, point.sense)] for point in POINTS if point.kind == kind}
    for edge in EDGES:
        for kind in KINDS:
            found[f"{kind}_{EDGE_NAMES[edge]} with the moves of D swapped"] = {
                point: values[Point(edge, kind, OTHER[point.sense])]
                for point in POINTS if (point.edge, point.kind) == (edge, kind)}
    return found


def catches(least, wrong):
    """Whether a trial grid around `wrong` fails for a flip-flop whose constraint lies above least - STEP and at
    most least: it must pass already at wrong - MARGIN or still fail at wrong + MARGIN."""
    tolerance = 1e-16
    return least <= wrong - MARGIN + tolerance or least - STEP >= wrong + MARGIN - tolerance


def uncaught(values, measured, likely=None):
    """Mistakes that no changed point would catch, given the least passing offset of each point that has one.
    `likely` names the mistakes to consider, by default those of the flip-flop."""
    likely = mistakes(values) if likely is None else likely
    return {name: changed for name, changed in likely.items()
            if not any(point not in measured or catches(measured[point], wrong) for point, wrong in changed.items())}


def harmless(values, changed):
    """A mistake that moves no value by more than MARGIN leaves the file as good as the comparison asks."""
    return all(abs(wrong - values[point]) <= MARGIN for point, wrong in changed.items())


def constraint_trials(constraints):
    """A reference and the grid of trials for each Constraint given."""
    trials = []
    for point, limits in constraints.items():
        trials.append(Trial(point, far(ramp(limits.data_slew)), reference=True))
        trials += [Trial(point, offset) for offset in offsets(limits.value)]
    return trials


# Energy bench

def energy_edges():
    """(start, clock edge, Q before, Q after) of every edge of the sequence."""
    edges, stored = [], None
    for index, (edge, data) in enumerate(SEQUENCE):
        edges.append((ENERGY_FIRST + index * PERIOD, edge, stored, data))
        stored = data
    return edges


def energy_deck(energy, corner, netlist):
    vdd = corner.vdd
    clock_ramp = ramp(energy.clock_slew)
    clock = [(0, vdd if SEQUENCE[0][0] == "fall" else 0.0)]
    data = [(0, SEQUENCE[0][1] * vdd)]
    for start, edge, _, _ in energy_edges():
        after = vdd if edge == "rise" else 0.0
        clock += [(start, vdd - after), (start + clock_ramp, after)]
    for (start, _, _, level), (_, _, _, following) in zip(energy_edges(), energy_edges()[1:]):
        data += [(start + DATA_AT, level * vdd), (start + DATA_AT + DATA_RAMP, following * vdd)]
    stop = energy_edges()[-1][0] + WINDOW
    body = [
        "* supply, which feeds the N-well too",
        "Vpwr vpwr 0 {vdd}",
        "",
        "* the flip-flop through the sequence, Q loaded at the grid point",
        pwl("clk", "clk", clock),
        pwl("d", "d", data),
        instance("ff", netlist, CELL, {"CLK": "clk", "D": "d", "VPB": "vpwr", "VPWR": "vpwr", "Q": "q"}),
        f"Cload q 0 {number(energy.load)}",
    ]
    control = ["set numdgt=12", f"tran 1p {number(stop + 2 * ENERGY_MAX_STEP)} 0 {number(ENERGY_MAX_STEP)}"]
    for index, (start, _, _, _) in enumerate(energy_edges()):
        control += [
            f"meas tran charge_{index} integ i(vpwr) from={number(start)} to={number(start + WINDOW)}",
            f"meas tran q_{index} find v(q) at={number(start + WINDOW)}",
        ]
    title = f"{CELL} supply energy of Q against CLK, {corner.name}"
    return spice.deck(title, corner, "\n".join(body), "\n".join(control), [netlist])


@dataclass
class EdgeEnergy:
    edge: str
    rising: bool
    energy: float  # drawn from VPWR over the window, less the load's C V^2 where Q rises


def energy_figures(values, energy, vdd):
    names = [f"{kind}_{index}" for index in range(len(SEQUENCE)) for kind in ("charge", "q")]
    missing = [name for name in names if name not in values]
    if missing:
        raise CrosscheckError(f"missing measurement(s): {', '.join(missing)}")
    found = []
    for index, (_, edge, before, after) in enumerate(energy_edges()):
        if not settled(values[f"q_{index}"], vdd, after):
            raise CrosscheckError(f"energy bench: Q is at {values[f'q_{index}']:.3f} V after edge {index}, not {after}")
        if before is None or before == after:
            continue
        drawn = -vdd * values[f"charge_{index}"]
        rising = bool(after)
        found.append(EdgeEnergy(edge, rising, drawn - (energy.load * vdd ** 2 if rising else 0.0)))

    # require both clock edges for each direction of Q
    for rising in (True, False):
        if sorted(item.edge for item in found if item.rising == rising) != sorted(EDGES):
            raise CrosscheckError("energy bench: the sequence does not switch Q both ways on both clock edges")
    return found


def energy_total(found):
    """Mean over the clock edges of Q rising, plus the same of Q falling."""
    total = 0.0
    for rising in (True, False):
        chosen = [item.energy for item in found if item.rising == rising]
        total += sum(chosen) / len(chosen)
    return total


ENERGY_NAME = "Q internal power against CLK, rise_power + fall_power"


def judge_energy(liberty, measured):
    comparison = Comparison(ENERGY_NAME, "fJ", 1e15, liberty, measured, f"{ENERGY_TOLERANCE:.0%}")
    comparison.passed = abs(measured - liberty) <= ENERGY_TOLERANCE * abs(liberty)
    return comparison


# Leakage bench

def leakage_deck(corner, generator_netlist, latch_netlist, state=STATE):
    vdd = corner.vdd
    clock, data, stored = (state[pin] * vdd for pin in ("CLK", "D", "Q"))
    body = [
        f".options gmin={GMIN:g}",
        "",
        "* pulse generator at rest, CLK held",
        "Vgenerator vgenerator 0 {vdd}",
        f"Vclk clk 0 {number(clock)}",
        instance("generator", generator_netlist, GENERATOR,
                 {"CLK": "clk", "VPB": "vgenerator", "VPWR": "vgenerator", "P": "p", "PB": "pb"}),
        "",
        "* latch closed, as the generator leaves it",
        "Vlatch vlatch 0 {vdd}",
        f"Vd d 0 {number(data)}",
        "Vp p_latch 0 0",
        "Vpb pb_latch 0 {vdd}",
        instance("latch", latch_netlist, LATCH,
                 {"D": "d", "P": "p_latch", "PB": "pb_latch", "VPB": "vlatch", "VPWR": "vlatch", "Q": "q"}),
        "",
        "* The DC solution would leave S where its leakage currents balance, so a source holds it at the level",
        "* that stores Q. Its current is the leakage that would move S.",
        f"Vhold xlatch.s 0 {number(vdd - stored)}",
    ]
    control = [
        "set numdgt=12",
        "op",
        "let generator_current = i(vgenerator)",
        "let latch_current = i(vlatch)",
        "let hold_current = i(vhold)",
        "let p_level = v(p)",
        "let pb_level = v(pb)",
        "let q_level = v(q)",
        "print generator_current latch_current hold_current p_level pb_level q_level",
    ]
    title = f"{GENERATOR} and {LATCH} leakage in the state {state_name(state)}, {corner.name}"
    return spice.deck(title, corner, "\n".join(body), "\n".join(control), [generator_netlist, latch_netlist])


LEAKAGE_NAMES = ("generator_current", "latch_current", "hold_current", "p_level", "pb_level", "q_level")


@dataclass
class Leakage:
    generator: float  # W
    latch: float
    hold: float  # A into S from the holding source

    @property
    def total(self):
        return self.generator + self.latch


def leakage_figures(values, vdd, state=STATE):
    missing = [name for name in LEAKAGE_NAMES if name not in values]
    if missing:
        raise CrosscheckError(f"missing measurement(s): {', '.join(missing)}")

    # check the state of both cells
    if not (settled(values["p_level"], vdd, 0) and settled(values["pb_level"], vdd, 1)):
        raise CrosscheckError(f"leakage bench: the generator gives P = {values['p_level']:.3f} V and "
                              f"PB = {values['pb_level']:.3f} V, not a closed latch")
    if not settled(values["q_level"], vdd, state["Q"]):
        raise CrosscheckError(f"leakage bench: Q is at {values['q_level']:.3f} V, not {state['Q']}")
    generator, latch = (-vdd * values[name] for name in ("generator_current", "latch_current"))
    for name, power in (("generator", generator), ("latch", latch)):
        if power <= 0:
            raise CrosscheckError(f"leakage bench: the {name} returns {-power:.3g} W to its supply")
    return Leakage(generator, latch, values["hold_current"])


def leakage_name(state=STATE):
    return f"leakage in {state_name(state)} against {GENERATOR} plus {LATCH}"


def judge_leakage(liberty, measured, state=STATE):
    comparison = Comparison(leakage_name(state), "pW", 1e12, liberty, measured, f"{LEAKAGE_TOLERANCE:.0%}")
    comparison.passed = abs(measured - liberty) <= LEAKAGE_TOLERANCE * abs(liberty)
    return comparison


# Arbiter setup and hold

ARBITER = "wb_pufbit_1"

# grid point of the arbiter's tables, as (index_1, index_2): B at its fastest slew and T at its middle one. There
# setup and hold lie 15 ps or more from zero, from each other and from their transposed values at every corner, so
# each likely mistake fails the margin. On the diagonal a transposed table reads the same. At B 1.5 ns and T 0.01 ns
# R's delay grows slowly with the setup (0.15% a ps at ss_100C_1v60 in a trial whose script was not kept), so a
# small change of delay moves the setup by a ps. At (1, 0) the setup at ff_n40C_1v95 is -3.5 ps, within reach of a factor of two, and at (1, 2) setup
# and hold are equal at tt_025C_1v80. Of (0, 1) and (0, 2), which remain, the faster T is taken.
ARBITER_POINT = (0, 1)

# arbiter bench timing (s); the setup reference's T crosses far() ahead of B
ARBITER_QUIET = 0.2e-9  # both inputs low before any move
ARBITER_SETTLE = 1e-9  # after the latest move of either input

# In a trial at tt_025C_1v80 (script not kept), a 0.25 ps step gave every trial the same delay growth to 0.1% and
# the same verdict, and a 5 ps step moved the growth by up to 0.6%.
ARBITER_MAX_STEP = 1e-12


@dataclass(frozen=True)
class ArbiterPoint:
    kind: str  # setup or hold of T's rise against B's rise

    @property
    def timing_type(self):
        return f"{self.kind}_rising"

    @property
    def name(self):
        return f"{ARBITER} T {self.timing_type} rise_constraint"


ARBITER_POINTS = tuple(ArbiterPoint(kind) for kind in KINDS)


@dataclass
class ArbiterFigures:
    constraints: dict  # Constraint by ArbiterPoint, B's slew as the clock's and T's as the data's
    transposed: dict  # value at the grid point with index_1 and index_2 swapped, by ArbiterPoint


def arbiter_table(library, point):
    pin = library.cell(ARBITER).find("pin", "T")
    timing = pin.find("timing", related_pin="B", timing_type=point.timing_type)
    return library.table(timing, "rise_constraint", ("related_pin_transition", "constrained_pin_transition"))


def arbiter_plan(library, corner, grid=ARBITER_POINT):
    check_corner(library, corner)
    constraints, transposed = {}, {}
    scale = library.time
    for point in ARBITER_POINTS:
        table = arbiter_table(library, point)
        constraints[point] = Constraint(point, table.at(grid) * scale, table.index_1[grid[0]] * scale,
                                        table.index_2[grid[1]] * scale)
        transposed[point] = table.interpolate(table.index_2[grid[1]], table.index_1[grid[0]]) * scale
    return ArbiterFigures(constraints, transposed)


def arbiter_mistakes(values, transposed):
    """Liberty values of the arbiter with one likely mistake each, by name: one table doubled, halved or of the
    wrong sign, setup and hold swapped, or index_1 and index_2 swapped. Each gives the points that it changes."""
    found = {}
    for point in ARBITER_POINTS:
        found[f"{point.timing_type} doubled"] = {point: 2 * values[point]}
        found[f"{point.timing_type} halved"] = {point: values[point] / 2}
        found[f"{point.timing_type} of the other sign"] = {point: -values[point]}
    setup, hold = ARBITER_POINTS
    found["setup and hold swapped"] = {setup: values[hold], hold: values[setup]}
    found["index_1 and index_2 swapped"] = dict(transposed)
    return found


def arbiter_ramps(constraints):
    slews = {(limits.clock_slew, limits.data_slew) for limits in constraints.values()}
    if len(slews) != 1:
        raise CrosscheckError(f"{ARBITER}: setup and hold are taken at different slews")
    clock_slew, data_slew = slews.pop()
    return ramp(clock_slew), ramp(data_slew)


def arbiter_timing(b_ramp, t_ramp):
    """B crosses half the supply at `edge`, late enough for B and the setup reference's T to start after the
    quiet, and the run ends ARBITER_SETTLE after the last move of either."""
    edge = ARBITER_QUIET + max(far(t_ramp) + t_ramp / 2, b_ramp / 2)
    return Timing(edge, edge + max(REACH + t_ramp / 2, b_ramp / 2) + ARBITER_SETTLE)


def arbiter_trials(constraints):
    """The setup reference, then each point's grid of offsets."""
    trials = []
    for point, limits in constraints.items():
        if point.kind == "setup":
            trials.append(Trial(point, far(ramp(limits.data_slew)), reference=True))
        trials += [Trial(point, offset) for offset in offsets(limits.value)]
    return trials


def t_crossing(trial, edge):
    """T's half-supply crossing: `offset` ahead of B's for a setup trial, after it for a hold trial."""
    return edge - trial.offset if trial.point.kind == "setup" else edge + trial.offset


def arbiter_deck(trials, corner, netlist, waves, bench, b_ramp, t_ramp):
    vdd = corner.vdd
    lines = [
        "* supply",
        "Vpwr vpwr 0 {vdd}",
        "",
        "* B rises once, shared by every trial",
        pwl("b", "b", [(0, 0.0), (bench.edge - b_ramp / 2, 0.0), (bench.edge + b_ramp / 2, vdd)]),
        "",
        "* an arbiter for each trial, T and B starting low",
    ]
    for index, trial in enumerate(trials):
        if not trial.reference and abs(trial.offset) > REACH:
            raise CrosscheckError(f"{trial.point.name}: offset {trial.offset * 1e12:.1f} ps is beyond the bench's "
                                  f"{REACH * 1e12:.0f} ps")
        crossing = t_crossing(trial, bench.edge)
        lines += [
            pwl(f"t_{index}", f"t_{index}", [(0, 0.0), (crossing - t_ramp / 2, 0.0), (crossing + t_ramp / 2, vdd)]),
            instance(str(index), netlist, ARBITER, {"B": "b", "T": f"t_{index}", "VPB": "vpwr", "VPWR": "vpwr",
                                                    "R": f"r_{index}"}),
            f"Cload_{index} r_{index} 0 {number(CONSTRAINT_LOAD)}",
        ]
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {number(bench.stop)} 0 {number(ARBITER_MAX_STEP)}",
        f"wrdata {waves} " + " ".join(arbiter_names(len(trials))),
    ]
    title = f"{ARBITER} setup and hold trials of T against B, {corner.name}"
    return spice.deck(title, corner, "\n".join(lines), "\n".join(control), [netlist])


def arbiter_names(count):
    return [f"v(r_{index})" for index in range(count)]


def highest(times, levels, moment):
    """Highest level from `moment` to the end."""
    return max([level_at(times, levels, moment)] + [level for when, level in zip(times, levels) if when > moment])


@dataclass
class ArbiterSweep(Sweep):
    peaks: list = field(default_factory=list)  # highest R from B's crossing to the end


def arbiter_sweeps(trials, times, levels, vdd, constraints, edge):
    """Judge every trial: a setup by R's delay from T's crossing against the reference, a hold by R's peak after
    B's crossing. R must be low before any input moves."""
    for trial, trace in zip(trials, levels):
        start = level_at(times, trace, ARBITER_QUIET)
        if not settled(start, vdd, 0):
            raise CrosscheckError(f"{trial.point.name}: R is at {start:.3f} V before T and B move, not low")

    traces = dict(zip(trials, levels))
    results = {}
    for point in dict.fromkeys(trial.point for trial in trials):
        tested = sorted((trial for trial in trials if trial.point == point and not trial.reference),
                        key=lambda trial: trial.offset)
        liberty = constraints[point].value
        if point.kind == "hold":
            peaks = [highest(times, traces[trial], edge) for trial in tested]
            results[point] = ArbiterSweep(point, liberty, None, [trial.offset for trial in tested],
                                          [None] * len(tested), [peak <= SETTLED * vdd for peak in peaks],
                                          [traces[trial][-1] for trial in tested], peaks)
            continue

        # time R from T's crossing, against the reference with T far ahead
        references = [trial for trial in trials if trial.point == point and trial.reference]
        if len(references) != 1:
            raise CrosscheckError(f"{point.name}: {len(references)} reference trials, expected one")
        crossing = t_crossing(references[0], edge)
        reference = response(times, traces[references[0]], vdd, crossing)
        base = delay(reference, 1, crossing)
        if base is None or len(reference.crossings) != 1 or not settled(reference.final, vdd, 1):
            raise CrosscheckError(f"{point.name}: R does not rise cleanly with T far ahead of B")
        crossings = [t_crossing(trial, edge) for trial in tested]
        found = [response(times, traces[trial], vdd, moment) for trial, moment in zip(tested, crossings)]
        results[point] = ArbiterSweep(
            point, liberty, base, [trial.offset for trial in tested],
            [delay(item, 1, moment) for item, moment in zip(found, crossings)],
            [holds(item, 1, vdd, base, moment) for item, moment in zip(found, crossings)],
            [item.final for item in found],
        )
    return results


def constraint_comparison(point, value, outcome):
    """The sweep of one constraint judged against its Liberty value; a run that failed is a miss."""
    comparison = Comparison(point.name, "ps", 1e12, value, limit=f"{MARGIN * 1e12:g} ps")
    if isinstance(outcome, Exception):
        comparison.error = str(outcome)
        return comparison
    try:
        return judge_sweep(outcome[point])
    except CrosscheckError as error:
        comparison.note = str(error)
        return comparison


def arbiter_comparisons(figures, outcome):
    """A comparison for setup and for hold; a run that failed turns both into misses."""
    values = {point: limits.value for point, limits in figures.constraints.items()}
    found = {point: constraint_comparison(point, values[point], outcome) for point in ARBITER_POINTS}
    refuse(values, found, arbiter_mistakes(values, figures.transposed))
    return list(found.values())


def run_arbiter(figures, corner, netlist, folder):
    b_ramp, t_ramp = arbiter_ramps(figures.constraints)
    bench = arbiter_timing(b_ramp, t_ramp)
    trials = arbiter_trials(figures.constraints)
    waves = Path(folder) / "waves.txt"
    waves.unlink(missing_ok=True)
    spice.run(arbiter_deck(trials, corner, netlist, waves.name, bench, b_ramp, t_ramp), folder)
    names = arbiter_names(len(trials))
    columns = spice.read_waves(waves, names, bench.stop)
    return arbiter_sweeps(trials, columns["time"], [columns[name] for name in names], corner.vdd,
                          figures.constraints, bench.edge)


def arbiter_crosscheck(library_path, netlists=EXTRACTED, runs=RUNS, corner=CORNER):
    """Comparisons of the arbiter's setup and hold with one run, with the figures and the run's result."""
    figures = arbiter_plan(Library.read(library_path), corner)
    netlist = Path(netlists) / f"{ARBITER}.spice"
    ports(netlist, ARBITER)

    # refuse a Liberty file that was written before the netlist it describes
    if newer_netlists(library_path, netlists, (ARBITER,)):
        raise CrosscheckError(f"{library_path} is older than the extracted {ARBITER}; run make characterise")

    folder = Path(runs) / corner.name / "arbiter"
    print(f"arbiter: running in {folder}", flush=True)
    began = time.monotonic()
    try:
        outcome = run_arbiter(figures, corner, netlist, folder)
    except spice.SpiceError as error:
        print(f"arbiter: {error}", flush=True)
        outcome = error
    else:
        print(f"arbiter: done in {time.monotonic() - began:.1f} s", flush=True)
    return arbiter_comparisons(figures, outcome), figures, outcome


def arbiter_details(figures, outcome):
    """Lines behind the comparisons: each trial of setup and hold."""
    if not isinstance(outcome, dict):
        return []
    lines = []
    for point, sweep in outcome.items():
        limits = figures.constraints[point]

        # show delay growth for a setup and R's peak for a hold
        if point.kind == "setup":
            shown = ["no switch" if taken is None else f"{(taken / sweep.reference - 1) * 100:+.1f}%"
                     for taken in sweep.delays]
            measure = f"reference delay {sweep.reference * 1e12:.1f} ps from T; delay growth"
        else:
            shown = [f"{peak:.2f} V" for peak in sweep.peaks]
            measure = "highest R after B"
        shown = [text + ("" if good else "!") for text, good in zip(shown, sweep.passed)]
        lines.append(f"{point.name} at B {limits.clock_slew * 1e9:g} ns, T {limits.data_slew * 1e9:g} ns: {measure} "
                     f"from {sweep.offsets[0] * 1e12:.2f} ps in steps of {STEP * 1e12:g} ps: {', '.join(shown)}")
    return lines


# Running

@dataclass
class Plan:
    constraints: dict  # Constraint by Point
    energy: Energy
    leakage: float


def plan(library, corner):
    check_corner(library, corner)
    return Plan({point: constraint(library, point) for point in POINTS}, output_energy(library), leakage(library))


def run_constraints(edge, figures, corner, netlist, folder):
    points = {point: figures.constraints[point] for point in POINTS if point.edge == edge}
    trials = constraint_trials(points)
    bench = deck_timing(figures.constraints, points)
    waves = Path(folder) / "waves.txt"
    waves.unlink(missing_ok=True)
    spice.run(constraint_deck(trials, figures.constraints, corner, netlist, waves.name, bench), folder)
    times, levels = read_waves(waves, len(trials), bench.stop)
    return sweeps(trials, times, levels, corner.vdd, figures.constraints, bench.edge)


def run_energy(figures, corner, netlist, folder):
    output = spice.run(energy_deck(figures.energy, corner, netlist), folder)
    return energy_figures(spice.read(output), figures.energy, corner.vdd)


def run_leakage(corner, netlists, folder):
    text = leakage_deck(corner, Path(netlists) / f"{GENERATOR}.spice", Path(netlists) / f"{LATCH}.spice")
    return leakage_figures(spice.read(spice.run(text, folder), LEAKAGE_NAMES), corner.vdd)


def refuse(values, found, likely):
    """Refuse the points of a mistake that the comparisons (by point) would let through, unless it moves them
    within the margin, which is only noted."""
    measured = {point: comparison.measured for point, comparison in found.items() if comparison.measured is not None}
    for name, changed in uncaught(values, measured, likely).items():
        for point, comparison in found.items():
            if point not in changed or not comparison.passed:
                continue
            if harmless(values, changed):
                shift = abs(changed[point] - values[point]) * 1e12
                comparison.note = f"{name} would move it by only {shift:.2f} ps and is not told apart"
            else:
                comparison.passed = False
                comparison.note = f"a Liberty file with {name} would pass too"


def comparisons(figures, results):
    """One comparison a figure; a run that failed turns its figures into misses."""
    values = {point: limits.value for point, limits in figures.constraints.items()}
    found = [constraint_comparison(point, values[point], results[f"constraints_{point.edge}"]) for point in POINTS]

    refuse(values, dict(zip(POINTS, found)), mistakes(values))

    outcome = results["energy"]
    if isinstance(outcome, Exception):
        found.append(Comparison(ENERGY_NAME, "fJ", 1e15, figures.energy.total, error=str(outcome)))
    else:
        found.append(judge_energy(figures.energy.total, energy_total(outcome)))

    outcome = results["leakage"]
    if isinstance(outcome, Exception):
        found.append(Comparison(leakage_name(), "pW", 1e12, figures.leakage, error=str(outcome)))
    else:
        found.append(judge_leakage(figures.leakage, outcome.total))
    return found


def newer_netlists(library_path, netlists, cells=(CELL, GENERATOR, LATCH)):
    written = Path(library_path).stat().st_mtime
    return [cell for cell in cells if (Path(netlists) / f"{cell}.spice").stat().st_mtime > written]


def crosscheck(library_path, netlists=EXTRACTED, runs=RUNS, corner=CORNER, jobs=JOBS):
    """Comparisons of the Liberty figures with four runs, with the figures and the runs' results."""
    figures = plan(Library.read(library_path), corner)
    netlist = Path(netlists) / f"{CELL}.spice"
    for cell in (CELL, GENERATOR, LATCH):
        ports(Path(netlists) / f"{cell}.spice", cell)

    # refuse a Liberty file that was written before the netlists it describes
    newer = newer_netlists(library_path, netlists)
    if newer:
        raise CrosscheckError(f"{library_path} is older than the extracted {', '.join(newer)}; run make characterise")

    tasks = {
        "constraints_rise": lambda folder: run_constraints("rise", figures, corner, netlist, folder),
        "constraints_fall": lambda folder: run_constraints("fall", figures, corner, netlist, folder),
        "energy": lambda folder: run_energy(figures, corner, netlist, folder),
        "leakage": lambda folder: run_leakage(corner, netlists, folder),
    }

    printing = threading.Lock()

    def report(text):
        with printing:
            print(text, flush=True)

    def one(name):
        folder = Path(runs) / corner.name / name
        report(f"{name}: running in {folder}")
        began = time.monotonic()
        try:
            result = tasks[name](folder)
        except spice.SpiceError as error:
            report(f"{name}: {error}")
            return error
        report(f"{name}: done in {time.monotonic() - began:.1f} s")
        return result

    # run the tasks, one ngspice each
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        results = dict(zip(tasks, pool.map(one, tasks)))
    return comparisons(figures, results), figures, results


def details(figures, results):
    """Lines behind the comparisons: the constraint trials, each edge's energy and the leakage parts."""
    lines = []
    for edge in EDGES:
        outcome = results.get(f"constraints_{edge}")
        if not isinstance(outcome, dict):
            continue
        for point, sweep in outcome.items():
            limits = figures.constraints[point]

            # show delay growth for a setup and final Q for a hold
            shown = []
            for taken, good, final in zip(sweep.delays, sweep.passed, sweep.finals):
                if point.kind == "setup":
                    text = "no switch" if taken is None else f"{(taken / sweep.reference - 1) * 100:+.1f}%"
                else:
                    text = f"{final:.2f} V"
                shown.append(text + ("" if good else "!"))
            measure = "delay growth" if point.kind == "setup" else "Q at the end"
            lines.append(f"{point.name} at CLK {limits.clock_slew * 1e9:g} ns, D {limits.data_slew * 1e9:g} ns: "
                         f"reference delay {sweep.reference * 1e12:.1f} ps; {measure} from "
                         f"{sweep.offsets[0] * 1e12:.2f} ps in steps of {STEP * 1e12:g} ps: {', '.join(shown)}")
    outcome = results.get("energy")
    if isinstance(outcome, list):
        energy = figures.energy
        for rising, liberty in ((True, energy.rise), (False, energy.fall)):
            chosen = [item for item in outcome if item.rising == rising]
            mean = sum(item.energy for item in chosen) / len(chosen)
            edges = ", ".join(f"CLK {item.edge} {item.energy * 1e15:.2f} fJ" for item in chosen)
            lines.append(f"Q {'rise' if rising else 'fall'} energy at CLK {energy.clock_slew * 1e9:g} ns, load "
                         f"{energy.load * 1e15:g} fF: Liberty {liberty * 1e15:.2f} fJ, own run {mean * 1e15:.2f} fJ "
                         f"({edges})")
    outcome = results.get("leakage")
    if isinstance(outcome, Leakage):
        lines.append(f"leakage: {GENERATOR} {outcome.generator * 1e12:.3f} pW, {LATCH} {outcome.latch * 1e12:.3f} pW, "
                     f"current into S from its holding source {outcome.hold * 1e12:.3f} pA")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wanderbits.crosscheck")
    parser.add_argument("--corner", choices=list(spice.CORNERS), default=CORNER.name)
    parser.add_argument("--lib", help="Liberty file (default build/views/lib/wb_CORNER.lib)")
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--runs", default=str(RUNS), help="folder that holds the run folders")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, at most {JOBS}")
    parser.add_argument("--arbiter", action="store_true",
                        help=f"compare the setup and hold of {ARBITER} instead of the flip-flop's figures")
    args = parser.parse_args(argv)
    corner = spice.CORNERS[args.corner]
    library = args.lib or str(LIBRARIES / f"wb_{corner.name}.lib")

    try:
        if args.arbiter:
            found, figures, outcome = arbiter_crosscheck(library, args.netlists, args.runs, corner)
            lines = arbiter_details(figures, outcome)
        else:
            found, figures, results = crosscheck(library, args.netlists, args.runs, corner, args.jobs)
            lines = details(figures, results)
    except spice.SpiceError as error:
        print(f"crosscheck: {error}", file=sys.stderr, flush=True)
        return 1

    print()
    for line in lines:
        print(line)
    print()
    for comparison in found:
        print(comparison.line())
    missed = [comparison for comparison in found if not comparison.passed]
    subject = f"{ARBITER} " if args.arbiter else ""
    print(f"crosscheck {subject}{corner.name}: {len(found) - len(missed)} of {len(found)} comparisons pass")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
