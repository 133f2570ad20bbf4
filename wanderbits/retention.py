"""Retention of the flip-flop's storage node"""

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import pulse, spice

# ff devices at the highest supply and temperature, where the storage node leaks most
CORNER = spice.Corner("ff_100C_1v95", "ff", 1.95, 100)
NETLIST = spice.ROOT / "build" / "extracted" / "wb_detff_1.spice"
RUNS = spice.RUNS / "retention"

# nets of the extracted cell
STORAGE = "xl_s"
PULSE = "p"

STOPS = ("high", "low")
BITS = ("one", "zero")
CASES = tuple(f"{stop}_{bit}" for stop in STOPS for bit in BITS)

# bench timing (s)
FIRST_EDGE = 1e-9
DATA_WRITE = 3e-9
LAST_EDGE = 5e-9
DATA_MOVE = 7e-9
CLOCK_RAMP = 100e-12
DATA_RAMP = 50e-12
WRITTEN_AT = 6.9e-9
STORED_AT = 8e-9
STOP = 2e-3
MAX_STEP = 1e-6

# hand check: levels of S from the stored level to half the supply, capacitance at this frequency
LEVELS = 9
FREQUENCY = 100e6

BENCH = """
* supply
Vpwr vpwr 0 {{vdd}}
{free}
{held}
"""

FREE = """
* written at the last edge, then D moves to the opposite value
Vclk_{case} clk_{case} 0 PWL(0 {clock_stop} {first_edge} {clock_stop} {first_done} {clock_other}
+ {last_edge} {clock_other} {last_done} {clock_stop})
Vd_{case} d_{case} 0 PWL(0 {data_other} {data_write} {data_other} {data_write_done} {data_stored}
+ {data_move} {data_stored} {data_move_done} {data_other})
X{case} clk_{case} d_{case} 0 0 vpwr vpwr q_{case} wb_detff_1
"""

HELD = """
* held as after the write, S set by a source
.param level_{case}={level}
Xhold_{case} {clock} {data} 0 0 vpwr vpwr qhold_{case} wb_detff_1
Vhold_{case} xhold_{case}.{storage} 0 DC {{level_{case}}} AC 1
"""


@dataclass
class Case:
    pulse_start: float
    pulse_end: float
    written: float  # S before D moves
    stored: float  # S after D has moved, where the decay starts
    crossing: float  # S passes half the supply
    final: float  # S at the end of the run
    turnover: float  # Q passes half the supply
    switching: float  # S when Q passes half the supply

    @property
    def retention(self):
        return self.crossing - self.pulse_end

    @property
    def output_held(self):
        return self.turnover - self.pulse_end


@dataclass
class Hand:
    levels: list  # S from the stored level to half the supply, evenly spaced (V)
    currents: list  # leakage that moves S towards half the supply, at each level (A)
    capacitances: list  # of S at each level (F)

    @property
    def swing(self):
        return abs(self.levels[-1] - self.levels[0])

    def integral(self, values):
        """Trapezoid integral over the swing of values given at the levels."""
        step = self.swing / (len(self.levels) - 1)
        return step * (sum(values) - (values[0] + values[-1]) / 2)

    @property
    def simple(self):
        return self.capacitances[0] * self.swing / self.currents[0]

    @property
    def mean_current(self):
        """Swing over the integral of dV/I, the current averaged over the time that S spends at each level."""
        return self.swing / self.integral([1 / current for current in self.currents])

    @property
    def swept(self):
        return self.capacitances[0] * self.swing / self.mean_current

    @property
    def charged(self):
        """Integral of C dV / I, with the capacitance at each level."""
        return self.integral([capacitance / current for capacitance, current in zip(self.capacitances, self.currents)])


@dataclass
class Figures:
    cases: dict
    hands: dict

    @property
    def worst_case(self):
        return min(self.cases, key=lambda case: self.cases[case].retention)

    @property
    def retention(self):
        return self.cases[self.worst_case].retention

    @property
    def minimum_frequency(self):
        # every edge rewrites S, and with a 50% duty the longest wait for an edge is half a period
        return 1 / (2 * self.retention)

    @property
    def first_turnover(self):
        return min(self.cases, key=lambda case: self.cases[case].output_held)

    @property
    def output_held(self):
        return self.cases[self.first_turnover].output_held

    @property
    def output_minimum_frequency(self):
        return 1 / (2 * self.output_held)


def number(value):
    return f"{value:.6g}"


def rises(case):
    """S is low after storing a one, so leakage lifts it."""
    return case.endswith("_one")


def target(case):
    return "low" if rises(case) else "high"


def passed_half(level, vdd, rising):
    half = round(vdd / 2, 9)
    return level >= half if rising else level <= half


def bench(corner=CORNER, netlist=NETLIST, max_step=MAX_STEP):
    vdd = corner.vdd
    half = number(vdd / 2)
    free, held = [], []
    for case in CASES:
        stop, bit = case.split("_")
        stored_data = vdd if bit == "one" else 0
        clock_stop = vdd if stop == "high" else 0
        free.append(FREE.format(
            case=case,
            clock_stop=number(clock_stop), clock_other=number(vdd - clock_stop),
            first_edge=number(FIRST_EDGE), first_done=number(FIRST_EDGE + CLOCK_RAMP),
            last_edge=number(LAST_EDGE), last_done=number(LAST_EDGE + CLOCK_RAMP),
            data_other=number(vdd - stored_data), data_stored=number(stored_data),
            data_write=number(DATA_WRITE), data_write_done=number(DATA_WRITE + DATA_RAMP),
            data_move=number(DATA_MOVE), data_move_done=number(DATA_MOVE + DATA_RAMP),
        ).rstrip())
        held.append(HELD.format(
            case=case, storage=STORAGE, level=number(vdd - stored_data),
            clock="vpwr" if stop == "high" else "0", data="0" if bit == "one" else "vpwr",
        ).rstrip())
    body = BENCH.format(free="".join(free), held="".join(held))

    # run long enough with a bounded step, then read the pulse, the write and the crossing of each case
    control = ["set numdgt=12", f"tran 10p {number(STOP)} 0 {number(max_step)}"]
    for case in CASES:
        node = f"v(x{case}.{STORAGE})"
        gate = f"v(x{case}.{PULSE})"
        control += [
            f"meas tran pulse_start_{case} when {gate}={half} rise=1 td={number(LAST_EDGE)}",
            f"meas tran pulse_end_{case} when {gate}={half} fall=1 td={number(LAST_EDGE)}",
            f"meas tran written_{case} find {node} at={number(WRITTEN_AT)}",
            f"meas tran stored_{case} find {node} at={number(STORED_AT)}",
            f"meas tran crossing_{case} when {node}={half} {'rise' if rises(case) else 'fall'}=1 td={number(STORED_AT)}",
            f"meas tran turnover_{case} when v(q_{case})={half} {'fall' if rises(case) else 'rise'}=1 td={number(STORED_AT)}",
            f"meas tran switching_{case} find {node} when v(q_{case})={half} {'fall' if rises(case) else 'rise'}=1 td={number(STORED_AT)}",
            f"meas tran final_{case} find {node} at={number(STOP)}",
            f"meas tran gate_after_{case} max {gate} from={number(WRITTEN_AT)} to={number(STOP)}",
        ]

    # keep the hand-check levels, from the stored level to half the supply, as strings across plots
    for case in CASES:
        for step in range(LEVELS):
            control += [
                f"let level = stored_{case} + ({half} - stored_{case})*{number(step / (LEVELS - 1))}",
                f"set level_{case}_{step} = \"$&level\"",
            ]

    # hold S at each level and read the source's current and capacitance
    for step in range(LEVELS):
        control += [f"alterparam level_{case} = $level_{case}_{step}" for case in CASES]
        control += ["reset", "op"]
        for case in CASES:
            control += [
                f"echo \"hand_level_{case}_{step} = $level_{case}_{step}\"",
                f"let hand_current_{case}_{step} = i(vhold_{case})",
                f"print hand_current_{case}_{step}",
            ]
        control.append(f"ac lin 1 {number(FREQUENCY)} {number(FREQUENCY)}")
        for case in CASES:
            control += [
                f"let hand_capacitance_{case}_{step} = -imag(i(vhold_{case}))/(2*pi*{number(FREQUENCY)})",
                f"print hand_capacitance_{case}_{step}",
            ]

    title = f"wb_detff_1 retention of S, {corner.name}"
    return spice.deck(title, corner, body, "\n".join(control), [netlist])


def required(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError(f"missing measurement(s): {', '.join(missing[:4])}")
    return [values[name] for name in names]


def case_figures(values, case, vdd):
    fields = ("pulse_start", "pulse_end", "written", "stored", "crossing", "final", "gate_after", "turnover", "switching")
    pulse_start, pulse_end, written, stored, crossing, final, gate_after, turnover, switching = required(
        values, [f"{field}_{case}" for field in fields]
    )
    rising = rises(case)

    # accept only one whole pulse between the last edge and the move of D, which leaves the gate off
    if not LAST_EDGE < pulse_start < pulse_end < WRITTEN_AT:
        raise spice.SpiceError(
            f"{case}: P makes no whole pulse between {LAST_EDGE * 1e9:g} and {WRITTEN_AT * 1e9:g} ns "
            f"(up {pulse_start * 1e9:.4f} ns, down {pulse_end * 1e9:.4f} ns)"
        )
    if gate_after > (1 - pulse.WRITTEN) * vdd:
        raise spice.SpiceError(f"{case}: P rises to {gate_after:.3f} V after the pulse, so the gate is not off")

    # S must be written, must still be on its own side when D has moved, and must end past half the supply
    if not pulse.writes(written, vdd, target(case)):
        raise spice.SpiceError(f"{case}: the last pulse leaves S at {written:.3f} V, not written {target(case)}")
    if passed_half(stored, vdd, rising):
        raise spice.SpiceError(f"{case}: S is at {stored:.3f} V once D has moved, already past half the supply")
    if not passed_half(final, vdd, rising):
        raise spice.SpiceError(
            f"{case}: S ends at {final:.3f} V, short of half the supply, after {STOP * 1e3:g} ms"
        )
    for name, moment in (("S", crossing), ("Q", turnover)):
        if not STORED_AT < moment <= STOP:
            raise spice.SpiceError(f"{case}: {name} crosses half the supply at {moment:g} s, outside the run")
    return Case(pulse_start, pulse_end, written, stored, crossing, final, turnover, switching)


def hand_figures(values, case, vdd):
    steps = range(LEVELS)
    levels = required(values, [f"hand_level_{case}_{step}" for step in steps])
    currents = required(values, [f"hand_current_{case}_{step}" for step in steps])
    capacitances = required(values, [f"hand_capacitance_{case}_{step}" for step in steps])

    # the source's current is positive where the cell drives S up
    towards = [current if rises(case) else -current for current in currents]
    for level, current, capacitance in zip(levels, towards, capacitances):
        if current <= 0:
            raise spice.SpiceError(f"{case}: the leakage at S = {level:.3f} V does not move S towards half the supply")
        if capacitance <= 0:
            raise spice.SpiceError(f"{case}: S has a capacitance of {capacitance:g} F at {level:.3f} V")

    # ngspice hands the levels over as strings of six digits
    if abs(levels[-1] - vdd / 2) > 1e-4 or abs(levels[0] - values[f"stored_{case}"]) > 1e-4:
        raise spice.SpiceError(f"{case}: the hand-check levels do not run from the stored level to half the supply")
    return Hand(levels, towards, capacitances)


def figures(values, corner=CORNER):
    cases = {case: case_figures(values, case, corner.vdd) for case in CASES}
    hands = {case: hand_figures(values, case, corner.vdd) for case in CASES}
    return Figures(cases, hands)


def measure(corner=CORNER, netlist=NETLIST, runs=RUNS, max_step=MAX_STEP):
    if not Path(netlist).is_file():
        raise spice.SpiceError(f"no extracted netlist at {netlist}; run signoff extract signoff/wb_cells.toml wb_detff_1")
    output = spice.run(bench(corner, netlist, max_step), Path(runs) / corner.name)
    return figures(spice.read(output), corner)


def table(rows):
    sizes = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(size) for cell, size in zip(row, sizes)).rstrip() for row in rows)


def report(result):
    rows = [("clock stopped", "stored bit", "S written (V)", "S after D moved (V)", "retention (us)",
             "Q turns (us)", "S as Q turns (V)")]
    for case, measured in result.cases.items():
        stop, bit = case.split("_")
        rows.append((stop, bit, f"{measured.written:.3f}", f"{measured.stored:.3f}", f"{measured.retention * 1e6:.2f}",
                     f"{measured.output_held * 1e6:.2f}", f"{measured.switching:.3f}"))
    lines = [table(rows), ""]
    stop, bit = result.worst_case.split("_")
    lines.append(f"shortest retention {result.retention * 1e6:.2f} us (clock stopped {stop}, stored {bit}), "
                 f"so the clock must run at {result.minimum_frequency * 1e-3:.2f} kHz or faster")
    stop, bit = result.first_turnover.split("_")
    lines.append(f"Q turns first after {result.output_held * 1e6:.2f} us (clock stopped {stop}, stored {bit}), "
                 f"which needs {result.output_minimum_frequency * 1e-3:.2f} kHz or faster")
    lines.append("")

    rows = [("case", "S stored (V)", "I stored (pA)", "I at half (pA)", "mean I (pA)", "C stored (fF)",
             "largest C (fF)", "at S (V)")]
    for case, hand in result.hands.items():
        largest = max(range(LEVELS), key=lambda step: hand.capacitances[step])
        rows.append((case, f"{hand.levels[0]:.3f}", f"{hand.currents[0] * 1e12:.2f}", f"{hand.currents[-1] * 1e12:.2f}",
                     f"{hand.mean_current * 1e12:.2f}", f"{hand.capacitances[0] * 1e15:.3f}",
                     f"{hand.capacitances[largest] * 1e15:.3f}", f"{hand.levels[largest]:.3f}"))
    lines += [table(rows), ""]

    rows = [("case", "C x swing / I (us)", "C x swing / mean I (us)", "integral C dV / I (us)", "simulated (us)")]
    for case, hand in result.hands.items():
        rows.append((case, f"{hand.simple * 1e6:.2f}", f"{hand.swept * 1e6:.2f}", f"{hand.charged * 1e6:.2f}",
                     f"{result.cases[case].retention * 1e6:.2f}"))
    lines.append(table(rows))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wanderbits.retention")
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted wb_detff_1")
    parser.add_argument("--runs", default=str(RUNS), help="folder that holds the run folder")
    parser.add_argument("--max-step", type=float, default=MAX_STEP,
                        help="largest time step in s (default %(default)g; lower only to check convergence)")
    args = parser.parse_args(argv)
    if not 0 < args.max_step <= MAX_STEP:
        parser.error(f"--max-step lies above 0 and at most {MAX_STEP:g}")

    folder = Path(args.runs) / CORNER.name
    print(f"{CORNER.name}: running in {folder}", flush=True)
    began = time.monotonic()
    try:
        result = measure(CORNER, args.netlist, args.runs, args.max_step)
    except spice.SpiceError as error:
        print(f"{CORNER.name}: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"{CORNER.name}: done in {time.monotonic() - began:.1f} s", flush=True)
    print()
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
