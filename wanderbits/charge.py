"""Flip-flop energy from node charge"""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import paper, spice
from .paper import CLOCK_LOAD, DRIVER, FLOP, LOAD, number, say
from .retention import table

CORNER = spice.CORNERS["tt_025C_1v80"]
RUNS = spice.RUNS / "charge"
MEASURED = paper.RESULTS / f"{CORNER.name}.json"
FREQUENCY = 10e6
JOBS = 2

# The hand figure leaves out crowbar current, so it reads low, and it takes N1 to N3 at a full swing, which
# reads high by at most their 6.7 fJ (7% of the total). At tt it gives 0.91 of the measured total and 0.87
# to 0.95 of each part. The band allows crowbar of up to a third of the measured energy and a hand excess
# of 10%, while half the hand figure (0.45) and twice it (1.82) both fall outside it.
BAND = (0.65, 1.1)

# inner nodes of the extracted cell, as its netlist names them
INNER = ("xpg_ckb", "xpg_a", "xpg_c", "xpg_x", "xpg_n1", "xpg_n2", "xpg_n3", "p", "pb", "xl_db", "xl_s")

# the levels of the sweep: CLK low and high, D low and high, the node at 0 and at VDD
STATES = tuple((clock, data, level) for clock in (0, 1) for data in (0, 1) for level in (0, 1))


@dataclass(frozen=True)
class Node:
    net: str
    name: str
    part: str  # clock, data, generator, latch or load
    static: object  # level with CLK and D at rest, from (clock, data)
    events: object  # charging events a stored bit, or "data" or "output" for half the measured activity
    reason: str


NODES = (
    Node("clk", "CLK", "clock", lambda clock, data: clock, 0.5,
         "one rise a clock period, two stored bits a period"),
    Node("d", "D", "data", lambda clock, data: data, "data",
         "rises on half the changes of the stored bit"),
    Node("xpg_ckb", "CKB", "generator", lambda clock, data: 1 - clock, 0.5, "rises once a period, on CLK fall"),
    Node("xpg_a", "A", "generator", lambda clock, data: 1 - clock, 0.5, "rises once a period, on CLK fall"),
    Node("xpg_c", "C", "generator", lambda clock, data: clock, 0.5, "rises once a period, on CLK rise"),
    Node("xpg_x", "X", "generator", lambda clock, data: 1, 1.0, "falls and rises again in every pulse"),
    Node("xpg_n1", "N1", "generator", lambda clock, data: clock, 0.5,
         "charged from X through MN3 after the CLK rise pulse, emptied by MN4 when A rises"),
    Node("xpg_n2", "N2", "generator", lambda clock, data: 1 - clock, 0.5,
         "charged from X through MN5 after the CLK fall pulse, emptied by MN6 when C rises"),
    Node("xpg_n3", "N3", "generator", lambda clock, data: 1, 0.5,
         "drained into X in the CLK rise pulse with MP3 and MP4 off, held by MP3 in the CLK fall pulse"),
    Node("p", "P", "generator", lambda clock, data: 0, 1.0, "one pulse every clock edge"),
    Node("pb", "PB", "generator", lambda clock, data: 1, 1.0, "one pulse every clock edge"),
    Node("xl_db", "DB", "latch", lambda clock, data: 1 - data, "data",
         "rises on half the changes of the stored bit"),
    Node("xl_s", "S", "latch", lambda clock, data: 1 - data, "output", "rises on half the changes of Q"),
    Node("q", "Q", "latch", lambda clock, data: data, "output", "rises on half the changes of Q"),
)
LOAD_NODE = Node("load", "21 fF load", "load", None, "output", "charged on half the changes of Q")

PARTS = {
    "clock": "clock driver (CLK net)",
    "data": "data driver (D net)",
    "load": "load on Q",
    "cell": "cell (generator, latch, load)",
    "total": "total",
}
CELL_PARTS = ("generator", "latch", "load")


# the cell with its inner nodes brought out

def with_ports(text, cell, nodes):
    """The cell's subckt with `nodes` added to the end of its .subckt line; the body is kept as it is."""
    block = paper.subcircuit(text, cell)
    lines = block.splitlines()
    header = 1
    while header < len(lines) and lines[header].lstrip().startswith("+"):
        header += 1
    words = " ".join(line.lstrip().lstrip("+") for line in lines[:header]).split()
    ports = {word.lower() for word in words[2:]}
    body = "\n".join(lines[header:])

    # each node must be a net of the body and not yet a port
    taken = [node for node in nodes if node.lower() in ports]
    if taken:
        raise spice.SpiceError(f"{cell} already has the port(s) {', '.join(taken)}")
    absent = [node for node in nodes if not re.search(rf"(?<!\S){re.escape(node)}(?!\S)", body, re.I)]
    if absent:
        raise spice.SpiceError(f"{cell} has no net {', '.join(absent)}")
    return " ".join(words + list(nodes)) + "\n" + body + "\n"


# the capacitance deck

def source(node):
    return f"vforce_{node.net}"


def value_name(node, clock, data, level):
    return f"imag_{node.net}_{clock}{data}{level}"


def body(vdd):
    ports = " ".join(INNER)
    lines = [
        "* one supply; the drivers' inputs are held at the inverse of CLK and D",
        "Vsupply vpwr 0 {vdd}",
        "Vclock_in clock_in 0 0",
        "Vdata_in data_in 0 0",
        f"Xclock_driver clock_in 0 0 vpwr vpwr clk {DRIVER}",
        f"Cclock clk 0 {number(CLOCK_LOAD)}",
        f"Xdata_driver data_in 0 0 vpwr vpwr d {DRIVER}",
        "",
        "* the cell with its inner nodes as ports",
        f"Xdut clk d 0 0 vpwr vpwr q {ports} {FLOP}",
        "",
        "* every switching node held by a source of its own",
        *(f"Vforce_{node.net} {node.net} 0 DC 0 AC 0" for node in NODES),
    ]
    return "\n".join(lines)


def held(node, level, vdd):
    """Alter lines that hold `node` at `level`, with its driver's input at the inverse."""
    lines = [f"alter {source(node)} dc = {number(level * vdd)}"]
    if node.net == "clk":
        lines.append(f"alter vclock_in dc = {number((1 - level) * vdd)}")
    elif node.net == "d":
        lines.append(f"alter vdata_in dc = {number((1 - level) * vdd)}")
    return lines


def control(clock, vdd):
    lines = ["set numdgt=12"]
    for data in (0, 1):
        # set every node to rest for this CLK and D
        for node in NODES:
            lines += held(node, node.static(clock, data), vdd)

        # move each node to both levels in turn, with AC on its own source alone
        for node in NODES:
            for level in (0, 1):
                name = value_name(node, clock, data, level)
                lines += held(node, level, vdd)
                lines += [
                    f"alter {source(node)} acmag = 1",
                    f"ac lin 1 {number(FREQUENCY)} {number(FREQUENCY)}",
                    f"let {name} = imag(i({source(node)}))",
                    f"print {name}",
                    f"alter {source(node)} acmag = 0",
                ]
            lines += held(node, node.static(clock, data), vdd)
    return "\n".join(lines)


def deck(clock, corner, netlists):
    state = "high" if clock else "low"
    title = f"{FLOP} node capacitance at {number(FREQUENCY / 1e6)} MHz with CLK {state}, {corner.name}"
    return spice.deck(title, corner, body(corner.vdd), control(clock, corner.vdd), netlists)


def capacitance(imaginary, frequency=FREQUENCY):
    """Capacitance seen by a source from the imaginary part of its current at 1 V AC."""
    return -imaginary / (2 * math.pi * frequency)


def required(clock):
    return [value_name(node, clock, data, level) for node in NODES for data in (0, 1) for level in (0, 1)]


def capacitances(values):
    """Capacitance of every node in every state of the sweep, by net; each must be positive."""
    found = {}
    for node in NODES:
        found[node.net] = []
        for clock, data, level in STATES:
            name = value_name(node, clock, data, level)
            if name not in values:
                raise spice.SpiceError(f"missing measurement(s): {name}")
            value = capacitance(values[name])
            if not (value > 0 and math.isfinite(value)):
                raise spice.SpiceError(f"capacitance of {node.name} is {value:.4g} F from {name}")
            found[node.net].append(value)
    return found


def measure(corner, runs, cell_netlist, driver_netlist, jobs=JOBS, note=say):
    """Node capacitances from two ngspice runs, CLK low and CLK high, each with its own copy of the cell."""
    cell_netlist, driver_netlist = Path(cell_netlist), Path(driver_netlist)
    for path in (cell_netlist, driver_netlist):
        if not path.is_file():
            raise spice.SpiceError(f"no extracted netlist at {path}; run make paper")
    text = with_ports(cell_netlist.read_text(), FLOP, INNER)

    def one(clock):
        folder = Path(runs) / corner.name / ("clock_high" if clock else "clock_low")
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / f"{FLOP}.spice"
        copy.write_text(text)
        note(f"charge: node capacitance with CLK {'high' if clock else 'low'} in {folder}")
        output = spice.run(deck(clock, corner, [driver_netlist, copy]), folder)
        return spice.read(output, required(clock))

    values = {}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        for found in pool.map(one, (0, 1)):
            values.update(found)
    return capacitances(values)


# the bench's measured figures

@dataclass
class Measured:
    energy: dict  # J a stored bit, by part: clock, data, cell (with the load) and load
    activity: float  # Q transitions a stored bit
    data_activity: float

    @property
    def total(self):
        return self.energy["clock"] + self.energy["data"] + self.energy["cell"]


def positive(value, what, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise spice.SpiceError(f"{path}: {what} is {value!r}, not a positive number")
    return float(value)


def read_measured(path):
    """The flip-flop's energy by part and its Q and D activity from the paper bench's JSON."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no paper bench figures at {path}; run python -m wanderbits.paper "
                               f"--corners {CORNER.name}")
    try:
        flop = json.loads(path.read_text())["extracted"]["flop"]
        energy, cell, errors = flop["energy"], flop["cell"], flop["errors"]
        activity, data_activity = flop["activity"], flop["data_activity"]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise spice.SpiceError(f"{path} is not readable JSON: {error}") from None
    except (KeyError, TypeError) as error:
        raise spice.SpiceError(f"{path} holds no extracted flop figure {error}") from None
    if cell != FLOP:
        raise spice.SpiceError(f"{path}: the flop run is of {cell!r}, not {FLOP}")
    if errors != 0:
        raise spice.SpiceError(f"{path}: the flop stored {errors!r} wrong bit(s), so its energy is not compared")
    if not isinstance(energy, dict):
        raise spice.SpiceError(f"{path}: energy is {energy!r}")
    parts = {}
    for part in ("clock", "data", "cell", "load"):
        if part not in energy:
            raise spice.SpiceError(f"{path}: no {part} energy")
        parts[part] = positive(energy[part], f"{part} energy", path)
    return Measured(parts, positive(activity, "Q activity", path), positive(data_activity, "D activity", path))


# the hand figure

def sequence_activity():
    """Q transitions a counted stored bit, and the rises among them, of the bench's sequence."""
    bits = paper.stored_bits()
    counted = bits[len(paper.WARMUP) - 1:]
    rises = sum(1 for before, after in zip(counted, counted[1:]) if after > before)
    return paper.changes(counted) / (len(counted) - 1), rises / (len(counted) - 1)


def events(node, activity, data_activity):
    """Charging events of a node a stored bit: a rise on half the transitions for the data-driven nodes."""
    if node.events == "output":
        return activity / 2
    if node.events == "data":
        return data_activity / 2
    return node.events


@dataclass
class Line:
    node: Node
    capacitance: float
    events: float
    vdd: float

    @property
    def energy(self):
        return self.capacitance * self.vdd**2 * self.events


def hand_lines(found, activity, data_activity, vdd, load=LOAD):
    """C * VDD^2 * events of every node, the node's capacitance the mean of the sweep, and of the load."""
    lines = []
    for node in NODES:
        if not found.get(node.net):
            raise spice.SpiceError(f"no capacitance of {node.name}")
        mean = sum(found[node.net]) / len(found[node.net])
        lines.append(Line(node, mean, events(node, activity, data_activity), vdd))
    lines.append(Line(LOAD_NODE, load, events(LOAD_NODE, activity, data_activity), vdd))
    return lines


def hand_parts(lines):
    by_part = {}
    for line in lines:
        by_part[line.node.part] = by_part.get(line.node.part, 0.0) + line.energy
    parts = {
        "clock": by_part["clock"],
        "data": by_part["data"],
        "load": by_part["load"],
        "cell": sum(by_part[part] for part in CELL_PARTS),
    }
    parts["total"] = parts["clock"] + parts["data"] + parts["cell"]
    return parts


def measured_parts(measured):
    return {**measured.energy, "total": measured.total}


def in_band(ratio, band=BAND):
    return band[0] <= ratio <= band[1]


# report

def report(found, lines, hand, measured, path, vdd):
    text = []
    text.append(f"Node capacitance, AC at {number(FREQUENCY / 1e6)} MHz, mean of {len(STATES)} states: "
                "CLK low and high, D low and high, the node at 0 and at VDD, every other node at rest")
    rows = [("node", "net", "C mean (fF)", "least (fF)", "greatest (fF)")]
    for node in NODES:
        values = found[node.net]
        rows.append((node.name, node.net, f"{sum(values) / len(values) * 1e15:.3f}",
                     f"{min(values) * 1e15:.3f}", f"{max(values) * 1e15:.3f}"))
    text += [table(rows), ""]
    text.append("CLK includes the clock driver's output and the 3 fF after it, D the data driver's output. "
                "Q excludes the load.")
    text.append("")

    text.append(f"Charging events a stored bit (Q activity {measured.activity:.4f} and D activity "
                f"{measured.data_activity:.4f} transitions a bit, from {path})")
    rows = [("node", "part", "events", "from")]
    for line in lines:
        rows.append((line.node.name, line.node.part, f"{line.events:.4f}", line.node.reason))
    text += [table(rows), ""]
    text.append("N1, N2 and N3 swing short of the rails, so their full-swing figures are an upper bound.")
    text.append("")

    text.append(f"Energy a stored bit, C * VDD^2 * events, VDD = {vdd:g} V")
    rows = [("node", "part", "C (fF)", "events", "E (fJ)")]
    for line in lines:
        rows.append((line.node.name, line.node.part, f"{line.capacitance * 1e15:.3f}", f"{line.events:.4f}",
                     f"{line.energy * 1e15:.3f}"))
    text += [table(rows), ""]

    measured = measured_parts(measured)
    rows = [("part", "hand (fJ)", "measured (fJ)", "hand/measured")]
    for part, name in PARTS.items():
        rows.append((name, f"{hand[part] * 1e15:.3f}", f"{measured[part] * 1e15:.3f}",
                     f"{hand[part] / measured[part]:.3f}"))
    text.append(table(rows))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wanderbits.charge")
    parser.add_argument("--measured", default=str(MEASURED), help="the paper bench's JSON at tt")
    parser.add_argument("--extracted", default=str(paper.EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--runs", default=str(RUNS), help="folder that holds the run folders")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time, at most {JOBS}")
    args = parser.parse_args(argv)

    # read the bench's figures, then measure the node capacitances
    try:
        measured = read_measured(args.measured)
        say(f"charge: {CORNER.name}, measured energy from {args.measured}")
        extracted = Path(args.extracted)
        found = measure(CORNER, args.runs, extracted / f"{FLOP}.spice", extracted / f"{DRIVER}.spice", args.jobs)
    except spice.SpiceError as error:
        say(f"charge: failed: {error}", sys.stderr)
        return 1

    # note where the measured activity differs from the sequence's
    activity, rises = sequence_activity()
    for name, value in (("Q", measured.activity), ("D", measured.data_activity)):
        if not math.isclose(value, activity, rel_tol=1e-9):
            say(f"charge: measured {name} activity {value:.4f} differs from the sequence's {activity:.4f}; "
                "the measured one is used")
    say(f"charge: the counted bits change {activity:.4f} a bit, {rises:.4f} of them rises")

    lines = hand_lines(found, measured.activity, measured.data_activity, CORNER.vdd)
    hand = hand_parts(lines)
    say("")
    say(report(found, lines, hand, measured, args.measured, CORNER.vdd))
    say("")

    ratio = hand["total"] / measured.total
    low, high = BAND
    if not in_band(ratio):
        say(f"charge: hand/measured of the total is {ratio:.3f}, outside {low:g} to {high:g}")
        return 1
    say(f"charge: hand/measured of the total is {ratio:.3f}, within {low:g} to {high:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
