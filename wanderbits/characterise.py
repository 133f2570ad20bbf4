"""Cell characterisation on the extracted netlists"""

import argparse
import itertools
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

EXTRACTED = spice.ROOT / "build" / "extracted"
RESULTS = spice.ROOT / "build" / "characterise"

# thresholds, as shares of the supply
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
SETTLED = 0.1  # an output within this share of the swing from its rail has settled
# Below this the operating point gives noise of either sign (+4.6e-17 and -1.25e-17 W on the tie cells, whose
# devices have no voltage across them), so such a reading is written as this bound.
LEAKAGE_RESOLUTION = 1e-16  # W
DEGRADE = 0.10  # a constraint holds while the delay to the output grows by no more than this share

# index grids: input slews (20% to 80%, ns) and loads (pF)
SLEWS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS = (0.0005, 0.002, 0.006, 0.02, 0.06)
CONSTRAINT_LOAD = 0.006
PIN_LOAD = 0.002  # load on the output while input pins are characterised
# wb_pulsegen_1 is sized for one wb_pulselatch_1, whose P takes 1.2 fF, so its grid spans that load with its wire
GENERATOR_LOADS = (0.0005, 0.001, 0.0015, 0.002, 0.0025)
CAPACITANCE_SLEW = 1  # index of the input slew at which pin capacitance is taken

# bench timing (s)
QUIET = 0.5e-9
SETTLE = 3e-9
PREPARE_RAMP = 60e-12
# from an edge that prepares a state to the next event; the falling-edge pulse at ss ends 1.2 ns after its edge
OPEN = 1.5e-9
MAX_STEP = 5e-12

# constraint search: a run at each end of the bracket, then bisection
SEARCH_STEPS = 10

# Each range holds the constraints of the three corners with half a nanosecond or more to spare, and a search
# whose answer falls outside stops the build. The flip-flop's hold reaches 1.2 ns at ss, where the pulse of the
# falling edge ends that long after the edge.
SEARCH_RANGES = {
    "latch setup": (-0.5e-9, 1.5e-9),
    "latch hold": (-1.5e-9, 0.5e-9),
    "flop setup": (-1.2e-9, 1.2e-9),
    "flop hold": (-0.3e-9, 2e-9),
    "arbiter setup": (-0.6e-9, 0.6e-9),
    "arbiter hold": (-0.6e-9, 0.6e-9),
}
# The kit's flip-flop has a hold down to -0.67 ns (D falling in 1.5 ns at ss_100C_1v60), below the project's range,
# so its hold is searched over a range of the same width moved down. Its setup reaches 0.91 ns there, which leaves
# 0.29 ns of the project's range to spare.
KIT_SEARCH_RANGES = {"sky130_fd_sc_hd__dfxtp_1 hold": (-1.5e-9, 0.8e-9)}
SEARCH_STEP = 10e-12  # largest time step; against 5 ps, 20 ps moved a constraint by up to 5.4 ps and 10 ps by 1.5 ps
SEARCH_SETTLE = 1e-9
ROUNDING = 2e-14  # of an offset, which the control section keeps to six digits of ps
FAR = 2e-9  # unused waveform events sit this far past the end of a run


class CharacteriseError(spice.SpiceError):
    pass


def ramp(slew):
    """0-to-100% duration of a straight ramp whose 20-80% time is `slew`."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def number(value):
    return f"{value:.9g}"


# Cells

@dataclass
class Cell:
    name: str
    ports: tuple  # in the order of the extracted netlist
    inputs: tuple  # driven by sources
    output: str
    slews: dict  # index of input slews (ns) by input pin
    complement: dict = field(default_factory=dict)  # pin: the driven pin whose complement it gets
    parts: tuple = ("arcs",)
    storage: str = ""  # the dynamic storage node, held while leakage is taken
    sense: str = ""  # of a one-input gate: negative_unate or positive_unate
    loads: tuple = LOADS  # index of output loads (pF)
    constant: int = None  # the level of a tie cell's output
    # of a static flip-flop: internal node, (parameter of its level, inverted), to guide leakage runs
    nodeset: dict = field(default_factory=dict)
    outputs: tuple = ()  # further outputs, each loaded as the first one
    logic: object = None  # of a combinational cell: {input: level} to {output: level}
    functions: dict = field(default_factory=dict)  # Liberty function of each output


def gate(name, output, sense, drive):
    """A one-input gate A to `output`, whose load grid grows with its drive."""
    ports = ("A", "VGND", "VNB", "VPB", "VPWR", output)
    loads = tuple(round(load * drive, 6) for load in LOADS)
    return Cell(name, ports, ("A",), output, {"A": SLEWS}, sense=sense, loads=loads)


def flop_slews():
    return {"CLK": (0.01, 0.04, 0.1, 0.2, 0.4), "D": SLEWS}


def tie(name, output, constant):
    return Cell(name, ("VGND", "VNB", "VPB", "VPWR", output), (), output, {}, parts=("leakage",), constant=constant)


def launch_logic(levels):
    return {"XT": levels["A"], "XB": levels["A"]}


def race_logic(levels):
    t, b, c = levels["T"], levels["B"], levels["C"]
    return {"YT": 1 - (b if c else t), "YB": 1 - (t if c else b)}


# The arbiter is a latch opened by B low: T sets R while B is low, and T low clears it.
ARBITER = Cell(
    "wb_pufbit_1", ("B", "T", "VGND", "VNB", "VPB", "VPWR", "R"), ("T", "B"), "R", {"T": SLEWS, "B": SLEWS},
    parts=("arcs", "constraints", "leakage"), nodeset={"nt": ("stored", True), "nb": ("stored", False)},
)


CELLS = {
    cell.name: cell
    for cell in (
        gate("wb_inv_1", "Y", "negative_unate", 1),
        gate("wb_inv_2", "Y", "negative_unate", 2),
        gate("wb_inv_4", "Y", "negative_unate", 4),
        gate("wb_buf_1", "X", "positive_unate", 1),
        gate("wb_buf_4", "X", "positive_unate", 4),
        tie("wb_tiehi_1", "HI", 1),
        tie("wb_tielo_1", "LO", 0),
        Cell(
            "wb_pulselatch_1", ("D", "P", "PB", "VGND", "VNB", "VPB", "VPWR", "Q"), ("D", "P"), "Q",
            {"D": SLEWS, "P": (0.01, 0.02, 0.04, 0.08, 0.15)}, complement={"PB": "P"},
            parts=("arcs", "constraints"), storage="s",
        ),
        Cell(
            "wb_pulsegen_1", ("CLK", "VGND", "VNB", "VPB", "VPWR", "P", "PB"), ("CLK",), "P",
            {"CLK": (0.01, 0.04, 0.1, 0.2, 0.4)}, parts=("arcs", "pins"), loads=GENERATOR_LOADS, outputs=("PB",),
        ),
        Cell(
            "wb_detff_1", ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), ("CLK", "D"), "Q", flop_slews(),
            parts=("arcs", "setup_rise", "hold_rise", "setup_fall", "hold_fall"), storage="xl_s",
        ),
        Cell(
            "wb_launch_1", ("A", "VGND", "VNB", "VPB", "VPWR", "XB", "XT"), ("A",), "XT", {"A": SLEWS},
            outputs=("XB",), logic=launch_logic, functions={"XT": "A", "XB": "A"},
        ),
        Cell(
            "wb_racestage_1", ("B", "C", "T", "VGND", "VNB", "VPB", "VPWR", "YB", "YT"), ("T", "B", "C"), "YT",
            {"T": SLEWS, "B": SLEWS, "C": SLEWS}, outputs=("YB",), parts=("arcs", "select"), logic=race_logic,
            functions={"YT": "!((C&B)|(!C&T))", "YB": "!((C&T)|(!C&B))"},
        ),
        ARBITER,
    )
}


# the kit's cells of the same functions, characterised alike to compare with
KIT = {
    cell.name: cell
    for cell in (
        gate("sky130_fd_sc_hd__inv_1", "Y", "negative_unate", 1),
        gate("sky130_fd_sc_hd__inv_2", "Y", "negative_unate", 2),
        gate("sky130_fd_sc_hd__inv_4", "Y", "negative_unate", 4),
        gate("sky130_fd_sc_hd__buf_1", "X", "positive_unate", 1),
        gate("sky130_fd_sc_hd__buf_4", "X", "positive_unate", 4),
        # Magic's names of the latch nodes: the slave's a_891_413 follows Q and a_1059_315 is its inverse, the
        # master's a_634_159 and a_466_413 (its inverse) follow D while CLK is low and hold Q while it is high
        Cell(
            "sky130_fd_sc_hd__dfxtp_1", ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), ("CLK", "D"), "Q",
            flop_slews(), parts=("setup_rise", "hold_rise", "leakage"),
            nodeset={"a_891_413": ("stored", False), "a_1059_315": ("stored", True),
                     "a_634_159": ("master", False), "a_466_413": ("master", True)},
        ),
    )
}


def constraint_slews(cell, pin):
    index = cell.slews[pin]
    return (index[0], index[2], index[4])


# Stimulus: every input is a PWL source of a start level and EVENTS ramps, set by parameters

EVENTS = 3


def source(pin, node, inverted=False):
    def level(index):
        return f"{{(1 - {pin}_v{index})*vdd}}" if inverted else f"{{{pin}_v{index}*vdd}}"

    points = [f"0 {level(0)}"]
    for index in range(1, EVENTS + 1):
        points.append(f"{{{pin}_t{index}}} {level(index - 1)}")
        points.append(f"{{{pin}_t{index} + {pin}_r{index}}} {level(index)}")
    return f"V{node} {node} 0 PWL({' '.join(points)})"


def waveform(pin, start, events, stop):
    """Parameters of one input: a start level (0 or 1) and up to EVENTS (time, ramp, level) events."""
    if len(events) > EVENTS:
        raise CharacteriseError(f"{pin} has {len(events)} events, the bench drives {EVENTS}")
    values = {f"{pin}_v0": start}
    level, last = start, 0.0
    for index in range(1, EVENTS + 1):
        if index <= len(events):
            moment, duration, level = events[index - 1]
        else:
            moment, duration = stop + FAR * index, 1e-12
        if moment < last or duration <= 0:
            raise CharacteriseError(f"events of {pin} overlap or are out of order at {moment:.4g} s")
        values.update({f"{pin}_t{index}": moment, f"{pin}_r{index}": duration, f"{pin}_v{index}": level})
        last = moment + duration
    return values


def stimulus(stop, **pins):
    """Parameters of every driven input; each keyword is a pin's (start level, events)."""
    values = {}
    for pin, (start, events) in pins.items():
        values.update(waveform(pin, start, events, stop))
    return values


def body(cell, netlist, part=""):
    lines = [f'.include "{Path(netlist).resolve()}"', "Vpwr vpwr 0 {vdd}"]
    for pin in cell.inputs:
        lines.append(source(pin.lower(), pin.lower()))
    for pin, driven in cell.complement.items():
        lines.append(source(driven.lower(), pin.lower(), inverted=True))
    # the output is node out in every bench; further outputs carry the same load
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    nodes.update({pin: output_node(cell, pin) for pin in (cell.output,) + cell.outputs})
    lines.append(f"Xdut {' '.join(nodes.get(port, port.lower()) for port in cell.ports)} {cell.name}")
    lines.append("Cload out 0 {load}")
    lines += [f"Cload_{pin.lower()} {output_node(cell, pin)} 0 {{load}}" for pin in cell.outputs]
    defaults = {"load": 1e-15}

    # an open switch to a source that holds the storage node in leakage runs; off, it leaks a femtoampere
    if cell.storage:
        lines += [
            f"Shold xdut.{cell.storage} held hold 0 holder",
            "Vheld held 0 {held*vdd}",
            "Vhold hold 0 {hold}",
            ".model holder sw vt=0.5 vh=0.2 ron=1 roff=1e15",
        ]
        defaults.update(hold=0, held=0)

    # guide the operating point of a static flip-flop's leakage runs into the state that the parameters name
    if cell.nodeset and part == "leakage":
        levels = []
        for node, (parameter, inverted) in sorted(cell.nodeset.items()):
            level = f"(1 - {parameter})" if inverted else parameter
            levels.append(f"v(xdut.{node})={{{level}*vdd}}")
            defaults[parameter] = 0
        lines.append(".nodeset " + " ".join(levels))
    for pin in cell.inputs:
        defaults.update(waveform(pin.lower(), 0, [], 0))
    lines.append(".param " + " ".join(f"{name}={number(value)}" for name, value in sorted(defaults.items())))
    return "\n".join(lines)


# Runs

@dataclass
class Run:
    """One analysis, a transient unless it says otherwise: the parameters it sets and what it measures."""
    key: str
    kind: str  # edge, pin, leakage or search
    stop: float
    params: dict
    meta: dict
    lines: list = field(default_factory=list)
    analysis: str = ""  # default: a transient to `stop`

    def control(self):
        lines = [f"alterparam {name} = {number(value)}" for name, value in sorted(self.params.items())]
        return lines + ["reset", self.analysis or transient(self.stop)] + self.lines


def transient(stop, step=MAX_STEP):
    # run a little past the last measurement, which ngspice refuses at the very end
    return f"tran 1p {number(stop + 2 * step)} 0 {number(step)}"


def crossing(name, node, level, direction, after):
    return f"meas tran {name} when v({node})={number(level)} {direction}=1 td={number(after)}"


def output_node(cell, pin):
    return "out" if pin == cell.output else f"out_{pin.lower()}"


def edge_run(key, vdd, table, params, edge, direction, load, index, out="out"):
    """Times one input edge, (start, ramp), to one output edge (node out) and takes the supply energy."""
    start, duration = edge
    stop = start + duration + SETTLE
    lines = [
        crossing(f"{key}_half", out, DELAY_THRESHOLD * vdd, direction, start),
        crossing(f"{key}_low", out, SLEW_LOWER * vdd, direction, start),
        crossing(f"{key}_high", out, SLEW_UPPER * vdd, direction, start),
        f"meas tran {key}_charge integ i(vpwr) from={number(start)} to={number(stop)}",
        f"meas tran {key}_final find v({out}) at={number(stop)}",
    ]
    meta = {"table": table, "direction": direction, "index": index, "load": load, "start": start,
            "ramp": duration, "stop": stop, "vdd": vdd}
    return Run(key, "edge", stop, dict(params, load=load), meta, lines)


def pulse_run(key, vdd, params, edge, kind, load, index):
    """Times both ends of the pulse that one CLK edge, (start, ramp), makes on P (node out) and PB."""
    start, duration = edge
    stop = start + duration + SETTLE
    lines = []
    for output in ("P", "PB"):
        node = f"out_{output.lower()}" if output == "PB" else "out"
        for direction in ("rise", "fall"):
            for name, share in (("half", DELAY_THRESHOLD), ("low", SLEW_LOWER), ("high", SLEW_UPPER)):
                lines.append(crossing(f"{key}_{output.lower()}_{direction}_{name}", node, share * vdd, direction,
                                      start))
        lines.append(f"meas tran {key}_{output.lower()}_final find v({node}) at={number(stop)}")
    meta = {"kind": kind, "index": index, "load": load, "start": start, "ramp": duration, "stop": stop, "vdd": vdd}
    return Run(key, "pulse", stop, dict(params, load=load), meta, lines)


def pin_run(key, vdd, pin, complements, params, edge, direction, index, output_level):
    """The charge into a pin (and into its complement) over one edge, the supply energy, and a quiet output."""
    start, duration = edge
    stop = start + duration + SETTLE
    sources = [pin] + complements
    lines = [f"meas tran {key}_{name.lower()}_charge integ i(v{name.lower()}) from={number(start)} to={number(stop)}"
             for name in sources]
    lines += [
        f"meas tran {key}_charge integ i(vpwr) from={number(start)} to={number(stop)}",
        f"meas tran {key}_final find v(out) at={number(stop)}",
    ]
    meta = {"pin": pin, "complements": complements, "direction": direction, "index": index, "start": start,
            "ramp": duration, "stop": stop, "vdd": vdd, "output": output_level}
    return Run(key, "pin", stop, dict(params, load=PIN_LOAD * 1e-12), meta, lines)


def leakage_run(key, vdd, state, cell, levels, output, storage_level=None):
    """Supply current at the DC operating point of one state.

    A closed latch's storage node floats, and the DC solution would put it where its leakage balances, often
    near mid-supply with the output inverter conducting, which is not the stored state. So `storage_level`
    holds it at its level through a switch. gmin is lowered, since its conductance across every junction is no
    leakage of the cell."""
    params = {}
    for pin, level in levels.items():
        params.update(waveform(pin, level, [], 0))
    if storage_level is not None:
        params.update(hold=1, held=storage_level)
    lines = [
        f"let {key}_current = i(vpwr)",
        f"let {key}_final = v(out)",
        f"print {key}_current {key}_final",
        "option gmin=1e-12",
    ]
    meta = {"state": state, "vdd": vdd, "output": output}
    return Run(key, "leakage", 0, dict(params, load=PIN_LOAD * 1e-12), meta, lines, analysis="option gmin=1e-15\nop")


def search_run(key, vdd, meta, params, moving, base, sign, stop, test, span):
    """Bisection of a setup or hold time in one ngspice run.

    The event `moving` (a waveform time parameter) sits at base + sign*offset. Offsets pass from the top of
    `span` down to the least passing one. `test(step)` gives the control lines that set the vector ok to 1
    on a pass. Values kept from step to step are variables (set), because a new transient hides the vectors of
    the last one."""
    # offsets are in ps in the control section, since its variables keep six digits
    low, high = span
    lines = [f"set lo = {number(low * 1e12)}", f"set hi = {number(high * 1e12)}"]
    for step in range(SEARCH_STEPS + 2):
        if step == 0:
            lines.append("set mid = $hi")
        elif step == 1:
            lines.append("set mid = $lo")
        else:
            lines += ["let middle = ($lo + $hi)/2", 'set mid = "$&middle"']
        lines += [
            f"let moved = {number(base)} + ({sign})*($mid)*1e-12",
            'set moved = "$&moved"',
            f"alterparam {moving} = $moved",
            "reset",
            transient(stop, SEARCH_STEP),
        ]
        lines += test(step)
        lines += [
            f'echo "{key}_offset_{step} = $mid"',
            f'echo "{key}_pass_{step} = $&ok"',
        ]
        if step >= 1:
            lines += ["if ok > 0.5", "set hi = $mid", "else", "set lo = $mid", "end"]
        lines.append("destroy all")
    params = dict(params, load=CONSTRAINT_LOAD * 1e-12)
    return Run(key, "search", stop, params, dict(meta, vdd=vdd, span=span), lines)


def final_test(vdd, value, stop):
    """Control lines: ok when the output ends within SETTLED of the rail of `value`."""
    limit = (1 - SETTLED) * vdd if value else SETTLED * vdd
    return [
        f"meas tran qend find v(out) at={number(stop)}",
        "let ok = 0",
        f"if qend {'ge' if value else 'le'} {number(limit)}",
        "let ok = 1",
        "end",
    ]


def deadline_test(key, vdd, value, stop, reference, event):
    """Control lines: ok when the output ends at `value` and crossed half the supply in time.

    At step 0 the delay from `event` (a control expression of the instant that starts the output's change) is
    taken as the reference; a later step passes only if the output has crossed by event + (1 + DEGRADE)*delay."""
    direction = "rise" if value else "fall"

    def lines(step):
        out = []
        if step == 0:
            out += [
                crossing(f"{key}_reference", "out", DELAY_THRESHOLD * vdd, direction, reference),
                f"let delay = {key}_reference - ({event})",
                'set delay = "$&delay"',
            ]
        out += [f"let deadline = ({event}) + {1 + DEGRADE}*($delay)", "meas tran qlate find v(out) at=$&deadline"]
        out += final_test(vdd, value, stop)
        out += [f"if qlate {'lt' if value else 'gt'} {number(DELAY_THRESHOLD * vdd)}", "let ok = 0", "end"]
        return out

    return lines


def steady_test(vdd, value, start, stop):
    """Control lines: ok when the output stays within SETTLED of the rail of `value` from `start` to the end."""
    limit = (1 - SETTLED) * vdd if value else SETTLED * vdd

    def lines(step):
        extreme = "min" if value else "max"
        return final_test(vdd, value, stop) + [
            f"meas tran qworst {extreme} v(out) from={number(start)} to={number(stop)}",
            f"if qworst {'lt' if value else 'gt'} {number(limit)}",
            "let ok = 0",
            "end",
        ]

    return lines


# Measurement plans

def gate_plan(cell, vdd):
    """A one-input gate: A to the output over the slew and load grid, the input's charge, and leakage."""
    runs = []
    pin, output = cell.inputs[0], cell.output
    inverting = cell.sense == "negative_unate"
    table = f"{output}:{pin}:combinational"
    for slew_index, slew in enumerate(cell.slews[pin]):
        duration = ramp(slew * 1e-9)
        stop = QUIET + duration + SETTLE
        for load_index, load in enumerate(cell.loads):
            for direction, value in (("rise", 1), ("fall", 0)):
                start = value if inverting else 1 - value
                params = stimulus(stop, a=(start, [(QUIET, duration, 1 - start)]))
                key = f"{output.lower()}_{direction}_{slew_index}_{load_index}"
                runs.append(edge_run(key, vdd, table, params, (QUIET, duration), direction,
                                     load * 1e-12, [slew_index, load_index]))

        # the input's charge at every slew; its energy belongs to the output's table
        for direction, value in (("rise", 1), ("fall", 0)):
            params = stimulus(stop, a=(1 - value, [(QUIET, duration, value)]))
            runs.append(pin_run(f"pin_a_{direction}_{slew_index}", vdd, pin, [], params, (QUIET, duration),
                                direction, slew_index, None))

    for level in (0, 1):
        runs.append(leakage_run(f"leak_a{level}", vdd, f"{'' if level else '!'}A", cell, {"a": level},
                                1 - level if inverting else level))
    return runs


def literal(pin, level):
    return pin if level else f"!{pin}"


def when(states, pins):
    """Liberty's when of a set of side states, each a tuple of levels of pins: the literals they share."""
    shared = [literal(pin, states[0][index]) for index, pin in enumerate(pins)
              if all(state[index] == states[0][index] for state in states)]
    covered = 2 ** (len(pins) - len(shared))
    if covered != len(states):
        raise CharacteriseError(f"side states {states} of {', '.join(pins)} are no single condition")
    return "&".join(shared)


def logic_arcs(cell):
    """Every arc of a combinational cell from its logic: (output, related, sense, when, side states).

    An input drives an output in the side states where toggling it toggles the output. Those states are
    grouped by sense, and each group must be one condition of the side inputs, which becomes the arc's when."""
    arcs = []
    for output in (cell.output,) + cell.outputs:
        for related in cell.inputs:
            side = [pin for pin in cell.inputs if pin != related]
            groups = {}
            for levels in itertools.product((0, 1), repeat=len(side)):
                state = dict(zip(side, levels))
                low = cell.logic(dict(state, **{related: 0}))[output]
                high = cell.logic(dict(state, **{related: 1}))[output]
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    groups.setdefault(sense, []).append(levels)
            for sense, states in sorted(groups.items()):
                arcs.append((output, related, sense, when(states, side) if side else "", side, states))
    return arcs


def logic_plan(cell, vdd, related_pins=None, leakage=True):
    """A combinational cell of several inputs or outputs: each arc over the slew and load grid in every side
    state that its when allows (the tables keep the slowest), the pins, and leakage in every input state."""
    runs = []
    related_pins = related_pins or cell.inputs
    for output, related, sense, condition, side, states in logic_arcs(cell):
        if related not in related_pins:
            continue
        table = f"{output}:{related}:combinational:{sense}:{condition}"
        for slew_index, slew in enumerate(cell.slews[related]):
            duration = ramp(slew * 1e-9)
            stop = QUIET + duration + SETTLE
            for levels in states:
                state = dict(zip(side, levels))
                for direction, value in (("rise", 1), ("fall", 0)):
                    start = value if sense == "negative_unate" else 1 - value
                    before = cell.logic(dict(state, **{related: start}))
                    after = cell.logic(dict(state, **{related: 1 - start}))
                    switching = [pin for pin in after if after[pin] != before[pin]]
                    drive = {pin.lower(): (level, []) for pin, level in state.items()}
                    drive[related.lower()] = (start, [(QUIET, duration, 1 - start)])
                    params = stimulus(stop, **drive)
                    side_key = "".join(str(level) for level in levels)
                    for load_index, load in enumerate(cell.loads):
                        key = f"{output.lower()}_{related.lower()}_{direction}_{side_key}_{slew_index}_{load_index}"
                        run = edge_run(key, vdd, table, params, (QUIET, duration), direction, load * 1e-12,
                                       [slew_index, load_index], output_node(cell, output))
                        run.meta.update(switching=len(switching), rising=sum(after[pin] for pin in switching))
                        runs.append(run)

    # each input's charge, with the outputs quiet where a side state allows
    for pin in related_pins:
        side = [other for other in cell.inputs if other != pin]
        states = [dict(zip(side, levels)) for levels in itertools.product((0, 1), repeat=len(side))]
        quiet = [state for state in states
                 if cell.logic(dict(state, **{pin: 0})) == cell.logic(dict(state, **{pin: 1}))]
        state = (quiet or states)[0]
        for slew_index, slew in enumerate(cell.slews[pin]):
            duration = ramp(slew * 1e-9)
            stop = QUIET + duration + SETTLE
            for direction, value in (("rise", 1), ("fall", 0)):
                drive = {other.lower(): (level, []) for other, level in state.items()}
                drive[pin.lower()] = (1 - value, [(QUIET, duration, value)])
                final = cell.logic(dict(state, **{pin: value}))[cell.output]
                runs.append(pin_run(f"pin_{pin.lower()}_{direction}_{slew_index}", vdd, pin, [],
                                    stimulus(stop, **drive), (QUIET, duration), direction, slew_index, final))

    if leakage:
        for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
            state = dict(zip(cell.inputs, levels))
            condition = "&".join(literal(pin, level) for pin, level in sorted(state.items()))
            key = "leak_" + "".join(f"{pin.lower()}{level}" for pin, level in sorted(state.items()))
            runs.append(leakage_run(key, vdd, condition, cell, {pin.lower(): level for pin, level in state.items()},
                                    cell.logic(state)[cell.output]))
    return runs


def arbiter_plan(cell, vdd):
    """The arbiter as a latch opened by B low: T to R while B is low, T clearing R while B is high, B opening
    onto a T that is high, and both pins with R quiet."""
    runs = []
    second = QUIET + PREPARE_RAMP + OPEN
    start = second + PREPARE_RAMP + OPEN
    cases = {
        # table: (direction of R, first events of T, of B, the pin that moves at start, its level before)
        "R:T:combinational:positive_unate:!B": [("rise", (0, []), (0, []), "t", 0),
                                                  ("fall", (1, []), (0, []), "t", 1)],
        "R:T:clear:positive_unate:": [("fall", (0, [(QUIET, PREPARE_RAMP, 1)]), (0, [(second, PREPARE_RAMP, 1)]),
                                       "t", 1)],
        "R:B:falling_edge::T": [("rise", (0, [(second, PREPARE_RAMP, 1)]), (0, [(QUIET, PREPARE_RAMP, 1)]),
                                 "b", 1)],
    }
    for table, edges in cases.items():
        related = table.split(":")[1]
        for slew_index, slew in enumerate(cell.slews[related]):
            duration = ramp(slew * 1e-9)
            stop = start + duration + SETTLE
            for direction, t_drive, b_drive, moving, before in edges:
                drive = {"t": t_drive, "b": b_drive}
                level, events = drive[moving]
                drive[moving] = (level, events + [(start, duration, 1 - before)])
                params = stimulus(stop, **drive)
                for load_index, load in enumerate(cell.loads):
                    key = f"r_{table.split(':')[2]}_{related.lower()}_{direction}_{slew_index}_{load_index}"
                    runs.append(edge_run(key, vdd, table, params, (start, duration), direction, load * 1e-12,
                                         [slew_index, load_index]))

    # each pin moves after the other input has won, so that neither NAND output moves
    for pin, other, kept in (("T", "B", 0), ("B", "T", 1)):
        for slew_index, slew in enumerate(cell.slews[pin]):
            duration = ramp(slew * 1e-9)
            stop = start + duration + SETTLE
            for direction, value in (("rise", 1), ("fall", 0)):
                drive = {other.lower(): (0, [(QUIET, PREPARE_RAMP, 1)]),
                         pin.lower(): (0, [(second, PREPARE_RAMP, 1 - value), (start, duration, value)])}
                runs.append(pin_run(f"pin_{pin.lower()}_{direction}_{slew_index}", vdd, pin, [],
                                    stimulus(stop, **drive), (start, duration), direction, slew_index, kept))
    return runs


def arbiter_constraint_plan(cell, vdd):
    """Setup and hold of T's rise against B's rise, which closes the latch: the race itself.

    T's fall needs neither, since it clears R whenever it comes."""
    runs = []
    for b_index, b_slew in enumerate(constraint_slews(cell, "B")):
        b_ramp = ramp(b_slew * 1e-9)
        for t_index, t_slew in enumerate(constraint_slews(cell, "T")):
            t_ramp = ramp(t_slew * 1e-9)
            index = [b_index, t_index]

            # setup: T rises `offset` before B rises half way and must win, no more than a tenth late
            low, high = SEARCH_RANGES["arbiter setup"]
            key = f"setup_rise_{b_index}_{t_index}"
            start = QUIET + t_ramp + high + OPEN
            middle = start + b_ramp / 2
            stop = middle - low + t_ramp + SEARCH_SETTLE
            earliest = middle - high - t_ramp / 2
            params = stimulus(stop, b=(0, [(start, b_ramp, 1)]), t=(0, [(earliest, t_ramp, 1)]))
            test = deadline_test(key, vdd, 1, stop, earliest, f"$moved + {number(t_ramp / 2)}")
            meta = {"constraint": "setup_rising", "related": "B", "pin": "T", "direction": "rise", "index": index}
            runs.append(search_run(key, vdd, meta, params, "t_t1", middle - t_ramp / 2, -1, stop, test, (low, high)))

            # hold: T rises `offset` after B rises half way and must leave R low throughout
            low, high = SEARCH_RANGES["arbiter hold"]
            key = f"hold_rise_{b_index}_{t_index}"
            start = QUIET + t_ramp - low + OPEN
            middle = start + b_ramp / 2
            stop = middle + high + t_ramp + SEARCH_SETTLE
            params = stimulus(stop, b=(0, [(start, b_ramp, 1)]), t=(0, [(middle + high - t_ramp / 2, t_ramp, 1)]))
            test = steady_test(vdd, 0, middle, stop)
            meta = {"constraint": "hold_rising", "related": "B", "pin": "T", "direction": "rise", "index": index}
            runs.append(search_run(key, vdd, meta, params, "t_t1", middle - t_ramp / 2, 1, stop, test, (low, high)))
    return runs


# each state of the arbiter: levels of T and B, R, and its when
ARBITER_STATES = [(0, 0, 0, "!B&!T"), (0, 1, 0, "B&!T"), (1, 0, 1, "!B&T"), (1, 1, 1, "B&T&R"), (1, 1, 0, "B&T&!R")]


def arbiter_leakage_plan(cell, vdd):
    """Leakage in each state; with both inputs high the latch holds either decision, so a nodeset steers the
    operating point to the one the state names and the output check refuses the other."""
    runs = []
    for t_level, b_level, stored, state in ARBITER_STATES:
        run = leakage_run(f"leak_t{t_level}_b{b_level}_r{stored}", vdd, state, cell, {"t": t_level, "b": b_level},
                          stored)
        run.params.update(stored=stored)
        runs.append(run)
    return runs


def tie_plan(cell, vdd):
    """A tie cell has one state; its leakage is taken with the output at its constant."""
    return [leakage_run("leak", vdd, "", cell, {}, cell.constant)]


def latch_plan(cell, vdd):
    """Pulse latch: D to Q while P is high, P to Q, its pins, and leakage in each state."""
    runs = []

    # D to Q with the latch open
    for slew_index, slew in enumerate(cell.slews["D"]):
        duration = ramp(slew * 1e-9)
        stop = QUIET + duration + SETTLE
        for load_index, load in enumerate(LOADS):
            for direction, value in (("rise", 1), ("fall", 0)):
                params = stimulus(stop, d=(1 - value, [(QUIET, duration, value)]), p=(1, []))
                runs.append(edge_run(f"qd_{direction}_{slew_index}_{load_index}", vdd, "Q:D:combinational", params,
                                     (QUIET, duration), direction, load * 1e-12, [slew_index, load_index]))

        # D while the latch is closed and holds a zero
        change = QUIET + PREPARE_RAMP + OPEN
        start = change + duration + OPEN
        stop = start + duration + SETTLE
        moves = {"rise": [(start, duration, 1)], "fall": [(change, duration, 1), (start, duration, 0)]}
        for direction, events in moves.items():
            params = stimulus(stop, p=(1, [(QUIET, PREPARE_RAMP, 0)]), d=(0, events))
            runs.append(pin_run(f"pin_d_{direction}_{slew_index}", vdd, "D", [], params, (start, duration),
                                direction, slew_index, 0))

    # P to Q: D changes while the latch is closed, then P opens it
    for slew_index, slew in enumerate(cell.slews["P"]):
        duration = ramp(slew * 1e-9)
        close = QUIET
        change = close + PREPARE_RAMP + OPEN
        start = change + PREPARE_RAMP + OPEN
        stop = start + duration + SETTLE
        for load_index, load in enumerate(LOADS):
            for direction, value in (("rise", 1), ("fall", 0)):
                params = stimulus(stop, d=(1 - value, [(change, PREPARE_RAMP, value)]),
                                  p=(1, [(close, PREPARE_RAMP, 0), (start, duration, 1)]))
                runs.append(edge_run(f"qp_{direction}_{slew_index}_{load_index}", vdd, "Q:P:rising_edge", params,
                                     (start, duration), direction, load * 1e-12, [slew_index, load_index]))

        # P and PB with D equal to the stored value: closing, and opening
        begin = QUIET + PREPARE_RAMP + OPEN
        for direction, events in (("fall", [(begin, duration, 0)]),
                                  ("rise", [(QUIET, PREPARE_RAMP, 0), (begin, duration, 1)])):
            params = stimulus(begin + duration + SETTLE, d=(1, []), p=(1, events))
            runs.append(pin_run(f"pin_p_{direction}_{slew_index}", vdd, "P", ["PB"], params, (begin, duration),
                                direction, slew_index, 1))

    # leakage: closed in each state of D and Q, open in each state of D; S is the inverse of Q
    for stored in (0, 1):
        for data in (0, 1):
            state = f"{'' if data else '!'}D&!P&{'' if stored else '!'}Q"
            runs.append(leakage_run(f"leak_d{data}_p0_q{stored}", vdd, state, cell, {"d": data, "p": 0}, stored,
                                    1 - stored))
    for data in (0, 1):
        state = f"{'' if data else '!'}D&P&{'' if data else '!'}Q"
        runs.append(leakage_run(f"leak_d{data}_p1", vdd, state, cell, {"d": data, "p": 1}, data))
    return runs


def latch_constraint_plan(cell, vdd):
    """Setup and hold of D against the closing (falling) edge of P."""
    runs = []
    for p_index, p_slew in enumerate(constraint_slews(cell, "P")):
        p_ramp = ramp(p_slew * 1e-9)
        for d_index, d_slew in enumerate(constraint_slews(cell, "D")):
            d_ramp = ramp(d_slew * 1e-9)
            index = [p_index, d_index]
            for direction, value in (("rise", 1), ("fall", 0)):
                # setup: D arrives `offset` before P falls half way
                low, high = SEARCH_RANGES["latch setup"]
                key = f"setup_{direction}_{p_index}_{d_index}"
                start = QUIET + d_ramp + high + OPEN
                middle = start + p_ramp / 2
                stop = middle - low + d_ramp + SEARCH_SETTLE
                earliest = middle - high - d_ramp / 2
                params = stimulus(stop, p=(1, [(start, p_ramp, 0)]), d=(1 - value, [(earliest, d_ramp, value)]))
                test = deadline_test(key, vdd, value, stop, earliest, f"$moved + {number(d_ramp / 2)}")
                meta = {"constraint": "setup_falling", "related": "P", "direction": direction, "index": index}
                runs.append(search_run(key, vdd, meta, params, "d_t1", middle - d_ramp / 2, -1, stop, test,
                                       SEARCH_RANGES["latch setup"]))

                # hold: D leaves the stored value `offset` after P falls half way; the table is named by that move
                low, high = SEARCH_RANGES["latch hold"]
                leaving = "fall" if value else "rise"
                key = f"hold_{leaving}_{p_index}_{d_index}"
                start = QUIET + d_ramp - low + OPEN
                middle = start + p_ramp / 2
                stop = middle + high + d_ramp + SEARCH_SETTLE
                params = stimulus(stop, p=(1, [(start, p_ramp, 0)]),
                                  d=(value, [(middle + high - d_ramp / 2, d_ramp, 1 - value)]))
                test = steady_test(vdd, value, middle, stop)
                meta = {"constraint": "hold_falling", "related": "P", "direction": leaving, "index": index}
                runs.append(search_run(key, vdd, meta, params, "d_t1", middle - d_ramp / 2, 1, stop, test,
                                       SEARCH_RANGES["latch hold"]))
    return runs


def flop_plan(cell, vdd):
    """Dual-edge flip-flop: CLK to Q on both edges, its pins, and leakage in each state."""
    runs = []
    for slew_index, slew in enumerate(cell.slews["CLK"]):
        duration = ramp(slew * 1e-9)
        again = QUIET + PREPARE_RAMP + OPEN
        change = again + PREPARE_RAMP + OPEN
        start = change + PREPARE_RAMP + OPEN
        stop = start + duration + SETTLE
        for edge, clock in (("rise", 1), ("fall", 0)):
            # two edges store the other value: a pulse that rewrites the stored value kicks the storage node a
            # tenth of the supply past its rail, which is the slowest start for the write under test
            clocking = (1 - clock, [(QUIET, PREPARE_RAMP, clock), (again, PREPARE_RAMP, 1 - clock),
                                    (start, duration, clock)])
            for load_index, load in enumerate(LOADS):
                for direction, value in (("rise", 1), ("fall", 0)):
                    params = stimulus(stop, clk=clocking, d=(1 - value, [(change, PREPARE_RAMP, value)]))
                    runs.append(edge_run(f"q{edge}_{direction}_{slew_index}_{load_index}", vdd,
                                         f"Q:CLK:{edge}_edge", params, (start, duration), direction, load * 1e-12,
                                         [slew_index, load_index]))

            # the clock edge alone, with D equal to Q
            params = stimulus(stop, clk=(clock, [(QUIET, PREPARE_RAMP, 1 - clock), (start, duration, clock)]),
                              d=(1, []))
            runs.append(pin_run(f"pin_clk_{edge}_{slew_index}", vdd, "CLK", [], params, (start, duration), edge,
                                slew_index, 1))

    # D alone, between clock edges
    for slew_index, slew in enumerate(cell.slews["D"]):
        duration = ramp(slew * 1e-9)
        start = QUIET + PREPARE_RAMP + OPEN
        for direction, value in (("rise", 1), ("fall", 0)):
            stop = start + duration + SETTLE
            params = stimulus(stop, clk=(1, [(QUIET, PREPARE_RAMP, 0)]), d=(1 - value, [(start, duration, value)]))
            runs.append(pin_run(f"pin_d_{direction}_{slew_index}", vdd, "D", [], params, (start, duration), direction,
                                slew_index, 1 - value))

    # leakage in each state of CLK, D and Q
    for clock, data, stored, key, state in flop_states():
        runs.append(leakage_run(key, vdd, state, cell, {"clk": clock, "d": data}, stored, 1 - stored))
    return runs


def flop_states():
    """Each state of CLK, D and Q: the levels, the run key and the state as Liberty's when."""
    for clock in (0, 1):
        for stored in (0, 1):
            for data in (0, 1):
                state = f"{'' if clock else '!'}CLK&{'' if data else '!'}D&{'' if stored else '!'}Q"
                yield clock, data, stored, f"leak_c{clock}_d{data}_q{stored}", state


def static_flop_leakage_plan(cell, vdd):
    """Leakage of a static rising-edge flip-flop in each state of CLK, D and Q.

    No node is held, because the latch that stores keeps its level itself. Its operating point is bistable,
    though, so a nodeset puts the nodes of both latches at their levels in the state for the first iterations,
    and ngspice then releases them and solves the cell alone. The slave's nodes are at Q. The master's are at
    Q while CLK is high and it stores, and at D while CLK is low and it passes D. Steering the slave alone let
    the state CLK&!D&Q fall to !Q at ss_100C_1v60, and the output check of each run refuses such a solution."""
    runs = []
    for clock, data, stored, key, state in flop_states():
        run = leakage_run(key, vdd, state, cell, {"clk": clock, "d": data}, stored)
        run.params.update(stored=stored, master=stored if clock else data)
        runs.append(run)
    return runs


EDGE_NAMES = {"rise": "rising", "fall": "falling"}
OTHER = {"rise": "fall", "fall": "rise"}


def flop_constraint_plan(cell, vdd, kind, edge):
    """Setup or hold of D against one clock edge, rise or fall."""
    runs = []
    clock = 1 if edge == "rise" else 0
    again = QUIET + PREPARE_RAMP + OPEN
    early = again + PREPARE_RAMP + OPEN
    for c_index, c_slew in enumerate(constraint_slews(cell, "CLK")):
        c_ramp = ramp(c_slew * 1e-9)
        for d_index, d_slew in enumerate(constraint_slews(cell, "D")):
            d_ramp = ramp(d_slew * 1e-9)
            index = [c_index, d_index]
            for direction, value in (("rise", 1), ("fall", 0)):
                if kind == "hold":
                    runs.append(flop_hold_run(cell, vdd, edge, clock, again, early, c_ramp, d_ramp, index, value))
                    continue

                # setup: the two edges before store the other value, D arrives `offset` before this edge
                low, high = search_range(cell, "setup")
                key = f"setup_{direction}_{c_index}_{d_index}"
                start = early + high + d_ramp / 2
                middle = start + c_ramp / 2
                stop = middle - low + d_ramp + SEARCH_SETTLE
                clk = (1 - clock, [(QUIET, PREPARE_RAMP, clock), (again, PREPARE_RAMP, 1 - clock),
                                   (start, c_ramp, clock)])
                params = stimulus(stop, clk=clk, d=(1 - value, [(middle - high - d_ramp / 2, d_ramp, value)]))
                test = deadline_test(key, vdd, value, stop, start, number(middle))
                meta = {"constraint": f"setup_{EDGE_NAMES[edge]}", "related": "CLK", "direction": direction,
                        "index": index}
                runs.append(search_run(key, vdd, meta, params, "d_t1", middle - d_ramp / 2, -1, stop, test,
                                       (low, high)))
    return runs


def search_range(cell, kind):
    """The range of a flip-flop's setup or hold search, the project's unless the cell has its own."""
    return KIT_SEARCH_RANGES.get(f"{cell.name} {kind}", SEARCH_RANGES[f"flop {kind}"])


def flop_hold_run(cell, vdd, edge, clock, again, early, c_ramp, d_ramp, index, value):
    """D takes `value` early and leaves it `offset` after the clock edge; the table is named by that move."""
    low, high = search_range(cell, "hold")
    leaving = "fall" if value else "rise"
    key = f"hold_{leaving}_{index[0]}_{index[1]}"
    start = early + 1.5 * d_ramp - low
    middle = start + c_ramp / 2
    stop = middle + high + d_ramp + SEARCH_SETTLE
    clk = (1 - clock, [(QUIET, PREPARE_RAMP, clock), (again, PREPARE_RAMP, 1 - clock), (start, c_ramp, clock)])
    params = stimulus(stop, clk=clk, d=(1 - value, [(early, d_ramp, value),
                                                    (middle + high - d_ramp / 2, d_ramp, 1 - value)]))
    test = deadline_test(key, vdd, value, stop, start, number(middle))
    meta = {"constraint": f"hold_{EDGE_NAMES[edge]}", "related": "CLK", "direction": leaving, "index": index}
    return search_run(key, vdd, meta, params, "d_t2", middle - d_ramp / 2, 1, stop, test, (low, high))


def generator_plan(cell, vdd):
    """Pulse generator: the clock pin and leakage."""
    runs = []
    for slew_index, slew in enumerate(cell.slews["CLK"]):
        duration = ramp(slew * 1e-9)
        start = QUIET + PREPARE_RAMP + OPEN
        stop = start + duration + SETTLE
        for edge, clock in (("rise", 1), ("fall", 0)):
            params = stimulus(stop, clk=(clock, [(QUIET, PREPARE_RAMP, 1 - clock), (start, duration, clock)]))
            runs.append(pin_run(f"pin_clk_{edge}_{slew_index}", vdd, "CLK", [], params, (start, duration), edge,
                                slew_index, 0))
    for clock in (0, 1):
        runs.append(leakage_run(f"leak_c{clock}", vdd, f"{'' if clock else '!'}CLK", cell, {"clk": clock}, 0))
    return runs


def generator_arcs_plan(cell, vdd):
    """Pulse generator: the start and end of the pulse on P and PB after each CLK edge, over the slew and load
    grid. An edge of the other direction OPEN before prepares the clock, so that its own pulse has ended."""
    runs = []
    for slew_index, slew in enumerate(cell.slews["CLK"]):
        duration = ramp(slew * 1e-9)
        start = QUIET + PREPARE_RAMP + OPEN
        for edge, clock in (("rise", 1), ("fall", 0)):
            params = stimulus(start + duration + SETTLE,
                              clk=(clock, [(QUIET, PREPARE_RAMP, 1 - clock), (start, duration, clock)]))
            for load_index, load in enumerate(cell.loads):
                runs.append(pulse_run(f"pulse_{edge}_{slew_index}_{load_index}", vdd, params, (start, duration),
                                      f"{EDGE_NAMES[edge]}_edge", load * 1e-12, [slew_index, load_index]))
    return runs


def plan(cell, part, vdd):
    if cell.name == "wb_pulsegen_1":
        return {"arcs": generator_arcs_plan, "pins": generator_plan}[part](cell, vdd)
    if cell.sense and part == "arcs":
        return gate_plan(cell, vdd)
    if cell.constant is not None and part == "leakage":
        return tie_plan(cell, vdd)
    if cell.name == "wb_pulselatch_1":
        return {"arcs": latch_plan, "constraints": latch_constraint_plan}[part](cell, vdd)
    if cell.name == "wb_launch_1" and part == "arcs":
        return logic_plan(cell, vdd)
    if cell.name == "wb_racestage_1":
        if part == "arcs":
            return logic_plan(cell, vdd, ("T", "B"), leakage=False)
        if part == "select":
            return logic_plan(cell, vdd, ("C",))
    if cell is ARBITER:
        return {"arcs": arbiter_plan, "constraints": arbiter_constraint_plan,
                "leakage": arbiter_leakage_plan}[part](cell, vdd)
    if cell.name == "wb_detff_1":
        if part == "arcs":
            return flop_plan(cell, vdd)
        if part in cell.parts:
            return flop_constraint_plan(cell, vdd, *part.split("_"))
    if cell.name == "sky130_fd_sc_hd__dfxtp_1":
        if part == "leakage":
            return static_flop_leakage_plan(cell, vdd)
        if part in cell.parts:
            return flop_constraint_plan(cell, vdd, *part.split("_"))
    raise CharacteriseError(f"no plan for part {part!r} of {cell.name}")


def switched(cell, runs):
    """The runs, each opening the holding switch unless it closes it.

    A parameter keeps its last value through reset, so a run after a leakage run would still hold the node."""
    if cell.storage:
        for run in runs:
            run.params = dict({"hold": 0, "held": 0}, **run.params)
    return runs


def deck(cell, part, corner, netlist):
    runs = plan(cell, part, corner.vdd)
    keys = [run.key for run in runs]
    if len(set(keys)) != len(keys):
        raise CharacteriseError(f"run keys repeat in {cell.name} {part}")

    # check the steered nodes, whose names Magic takes from the kit's layout
    if cell.nodeset and part == "leakage":
        # ngspice folds case, and Magic writes a schematic's net names in lower case
        names = set(Path(netlist).read_text().lower().split())
        absent = sorted(node for node in cell.nodeset if node not in names)
        if absent:
            raise CharacteriseError(f"{netlist} has no node {', '.join(absent)} to steer {cell.name}'s state")
    control = ["set numdgt=12"]
    for run in switched(cell, runs):
        control += run.control()
        control.append("destroy all")
    title = f"{cell.name} {part} at {corner.name}"
    return spice.deck(title, corner, body(cell, netlist, part), "\n".join(control)), runs


# Reading the results

def require(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"missing measurement(s): {', '.join(missing[:4])}")
    return [values[name] for name in names]


def settled(level, vdd, value):
    return level >= (1 - SETTLED) * vdd if value else level <= SETTLED * vdd


def check_final(run, level, value):
    if not settled(level, run.meta["vdd"], value):
        raise CharacteriseError(f"{run.key}: the output ends at {level:.4g} V, not at {'VPWR' if value else 'VGND'}")


def supply_energy(charge, run):
    """Energy drawn from VPWR over the run's window (J).

    Leakage is not taken off: it is picowatts, under an attojoule in the window, while the current just before
    an edge can still carry the tail of the edge before and would take off femtojoules."""
    return -run.meta["vdd"] * charge


def read_edge(run, values):
    key, meta = run.key, run.meta
    half, low, high, charge, final = require(
        values, [f"{key}_{name}" for name in ("half", "low", "high", "charge", "final")])
    rising = meta["direction"] == "rise"
    check_final(run, final, rising)
    delay = half - (meta["start"] + DELAY_THRESHOLD * meta["ramp"])
    slew = high - low if rising else low - high
    if slew <= 0:
        raise CharacteriseError(
            f"{key}: the output crosses {SLEW_LOWER:g} and {SLEW_UPPER:g} of the supply out of order")
    # outputs that switch together share the energy; each rising one charges its load
    energy = supply_energy(charge, run)
    energy -= meta.get("rising", int(rising)) * meta["load"] * meta["vdd"] ** 2
    return delay, slew, energy / meta.get("switching", 1)


# each output's crossings of one pulse in time order, and the edge of each end: P rises first, PB falls first
PULSE_ORDER = {
    "P": (("rise", "low"), ("rise", "half"), ("rise", "high"), ("fall", "high"), ("fall", "half"), ("fall", "low")),
    "PB": (("fall", "high"), ("fall", "half"), ("fall", "low"), ("rise", "low"), ("rise", "half"), ("rise", "high")),
}


def read_pulse(run, values):
    """Delay and slew of each end of the pulse, by (output, direction).

    Each output must cross its thresholds in the order of one whole pulse and end at its resting rail, P low and
    PB high."""
    key, meta = run.key, run.meta
    ends = {}
    for output, order in PULSE_ORDER.items():
        name = output.lower()
        crossings = require(values, [f"{key}_{name}_{direction}_{level}" for direction, level in order])
        [final] = require(values, [f"{key}_{name}_final"])
        check_final(run, final, output == "PB")
        if crossings != sorted(crossings):
            shown = ", ".join(f"{direction} {level} {moment * 1e9:.4f} ns"
                              for (direction, level), moment in zip(order, crossings))
            raise CharacteriseError(f"{key}: {output} makes no single whole pulse ({shown})")
        moments = dict(zip(order, crossings))
        for direction in ("rise", "fall"):
            delay = moments[(direction, "half")] - (meta["start"] + DELAY_THRESHOLD * meta["ramp"])
            slew = abs(moments[(direction, "high")] - moments[(direction, "low")])
            ends[(output, direction)] = (delay, slew)
    return ends


def read_pin(run, values):
    key, meta = run.key, run.meta
    charge, final = require(values, [f"{key}_charge", f"{key}_final"])
    if meta["output"] is not None:
        check_final(run, final, meta["output"])
    charges = {}
    for pin in [meta["pin"]] + meta["complements"]:
        [pin_charge] = require(values, [f"{key}_{pin.lower()}_charge"])
        charges[pin] = abs(pin_charge) / meta["vdd"]
    return charges, supply_energy(charge, run)


def read_leakage(run, values):
    current, final = require(values, [f"{run.key}_current", f"{run.key}_final"])
    check_final(run, final, run.meta["output"])
    power = -run.meta["vdd"] * current
    if abs(power) < LEAKAGE_RESOLUTION:
        return LEAKAGE_RESOLUTION
    if power < 0:
        raise CharacteriseError(f"{run.key}: the cell returns {-power:.3g} W to VPWR in state {run.meta['state']}")
    return power


def least_passing(points, span, steps=SEARCH_STEPS, name="search"):
    """Least passing offset of one bisection, from its (offset, passed) points in run order.

    The first point must be the top of the range and pass, the second the bottom and fail, and the search must
    be monotonic and close to its resolution."""
    low, high = span
    if len(points) < 2 or abs(points[0][0] - high) > ROUNDING or abs(points[1][0] - low) > ROUNDING:
        raise CharacteriseError(f"{name}: the search does not start at the ends of its range")
    if not points[0][1]:
        raise CharacteriseError(f"{name}: fails even at {high * 1e12:.0f} ps")
    if points[1][1]:
        raise CharacteriseError(f"{name}: passes even at {low * 1e12:.0f} ps")
    passed = sorted(offset for offset, good in points if good)
    failed = sorted(offset for offset, good in points if not good)
    least = passed[0]
    if failed[-1] > least:
        raise CharacteriseError(
            f"{name}: passes at {least * 1e12:.2f} ps but fails at {failed[-1] * 1e12:.2f} ps")
    if least - failed[-1] > (high - low) / 2 ** steps + ROUNDING:
        raise CharacteriseError(f"{name}: the search did not close below {least * 1e12:.2f} ps")
    return least


def read_search(run, values):
    points = []
    for step in range(SEARCH_STEPS + 2):
        offset, passed = require(values, [f"{run.key}_offset_{step}", f"{run.key}_pass_{step}"])
        if passed not in (0.0, 1.0):
            raise CharacteriseError(f"{run.key}: step {step} reads {passed!r}, not a pass or a fail")
        points.append((offset * 1e-12, passed == 1.0))
    return least_passing(points, tuple(run.meta["span"]), name=run.key)


def grid(size):
    return [[None] * size[1] for _ in range(size[0])]


def results(cell, part, runs, values):
    """Tables in Liberty's units: ns, pF, pJ and nW."""
    tables, pins, leakage, constraints = {}, {}, {}, {}
    for run in runs:
        meta = run.meta
        if run.kind == "edge":
            delay, slew, energy = read_edge(run, values)
            table = tables.setdefault(meta["table"], {})
            output, related, kind, *condition = meta["table"].split(":")
            table.update(related=related, kind=kind, index_1=list(cell.slews[related]), index_2=list(cell.loads))
            if condition:
                table.update(sense=condition[0], when=condition[1])
            i, j = meta["index"]
            # side states of one arc fill the same points, which keep the slowest
            for name, value in ((f"cell_{meta['direction']}", delay * 1e9),
                                (f"{meta['direction']}_transition", slew * 1e9),
                                (f"{meta['direction']}_power", energy * 1e12)):
                points = table.setdefault(name, grid((len(cell.slews[related]), len(cell.loads))))
                points[i][j] = value if points[i][j] is None else max(points[i][j], value)
        elif run.kind == "pulse":
            i, j = meta["index"]
            for (output, direction), (delay, slew) in read_pulse(run, values).items():
                table = tables.setdefault(f"{output}:CLK:{meta['kind']}", {
                    "related": "CLK", "kind": meta["kind"], "index_1": list(cell.slews["CLK"]),
                    "index_2": list(cell.loads)})
                for name, value in ((f"cell_{direction}", delay * 1e9), (f"{direction}_transition", slew * 1e9)):
                    table.setdefault(name, grid((len(cell.slews["CLK"]), len(cell.loads))))[i][j] = value
        elif run.kind == "pin":
            charges, energy = read_pin(run, values)
            index = meta["index"]
            for pin, capacitance in charges.items():
                # a complement moves the other way
                direction = meta["direction"] if pin == meta["pin"] else OTHER[meta["direction"]]
                entry = pins.setdefault(pin, {"index": list(cell.slews[meta["pin"]])})
                entry.setdefault(f"{direction}_capacitance", [None] * len(entry["index"]))[index] = capacitance * 1e12
            entry = pins[meta["pin"]]
            entry.setdefault(f"{meta['direction']}_power", [None] * len(entry["index"]))[index] = energy * 1e12
        elif run.kind == "leakage":
            leakage[meta["state"]] = read_leakage(run, values) * 1e9
        elif run.kind == "search":
            value = read_search(run, values)
            entry = constraints.setdefault(meta["constraint"], {
                "related": meta["related"],
                "index_1": list(constraint_slews(cell, meta["related"])),
                "index_2": list(constraint_slews(cell, meta.get("pin", "D"))),
            })
            i, j = meta["index"]
            entry.setdefault(f"{meta['direction']}_constraint", grid((3, 3)))[i][j] = value * 1e9
        else:
            raise CharacteriseError(f"unknown run kind {run.kind!r}")

    # every table must be whole
    for name, entry in list(tables.items()) + list(constraints.items()):
        for key, table in entry.items():
            if isinstance(table, list) and table and isinstance(table[0], list):
                if any(value is None for row in table for value in row):
                    raise CharacteriseError(f"{cell.name} {part}: table {name} {key} has holes")
    return {"cell": cell.name, "part": part, "tables": tables, "pins": pins, "leakage": leakage,
            "constraints": constraints}


# Running

def characterise(cell_name, part, corner_name, netlists=EXTRACTED, out=RESULTS):
    cell = CELLS.get(cell_name) or KIT.get(cell_name)
    if cell is None:
        raise CharacteriseError(f"no characterisation plan for {cell_name}")
    if part not in cell.parts:
        raise CharacteriseError(f"{cell_name} has no part {part!r}; its parts are {', '.join(cell.parts)}")
    corner = spice.CORNERS.get(corner_name)
    if corner is None:
        raise CharacteriseError(f"unknown corner {corner_name!r}")
    netlist = Path(netlists) / f"{cell_name}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"no extracted netlist at {netlist}; run signoff extract first")

    folder = Path(out) / corner_name / f"{cell_name}.{part}"
    text, runs = deck(cell, part, corner, netlist)
    output = spice.run(text, folder)
    result = dict(results(cell, part, runs, spice.read(output)), corner=corner_name)
    path = Path(out) / corner_name / f"{cell_name}.{part}.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wanderbits.characterise")
    parser.add_argument("cell", choices=sorted(CELLS) + sorted(KIT))
    parser.add_argument("part")
    parser.add_argument("corner", choices=list(spice.CORNERS))
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--out", default=str(RESULTS))
    args = parser.parse_args(argv)

    began = time.monotonic()
    print(f"characterise {args.cell} {args.part} at {args.corner}", flush=True)
    try:
        path = characterise(args.cell, args.part, args.corner, args.netlists, args.out)
    except spice.SpiceError as error:
        print(f"{args.cell} {args.part} {args.corner}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} in {time.monotonic() - began:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
