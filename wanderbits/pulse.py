"""Pulse width against the latch's write time"""

import argparse
import bisect
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise, crosscheck, spice

CELLS = spice.ROOT / "cells"
RUNS = spice.RUNS / "pulse"
SCHEMATICS = ("wb_inv_1", "wb_pulsegen_1", "wb_pulselatch_1")

EDGES = ("rise", "fall")
TARGETS = ("high", "low")
CASES = tuple(f"{edge}_{target}" for edge in EDGES for target in TARGETS)
WRITTEN = 0.9

# recording (s): every case writes its latch at each edge before its edge under test, the last of
# them a rewrite of the same value. The search starts LEAD before the edge under test, the pulse
# must lie within WINDOW after it, and S is read SETTLE after P falls through half the supply.
CLOCK_EDGES = (1e-9, 4e-9, 7e-9, 10e-9)
TEST_EDGE = {"rise": 7e-9, "fall": 10e-9}
DATA_CHANGE = {"rise": 5.5e-9, "fall": 8.5e-9}
CLOCK_RAMP = 100e-12
DATA_RAMP = 50e-12
LEAD = 0.3e-9
WINDOW = 1.5e-9
SETTLE = 1e-9
STOP = 13e-9
MAX_STEP = 2e-12
LOAD = 21e-15
CLOCK_LOAD = 3e-15
RECORDING = "recording.txt"

# search: the cut runs from -STRETCH to +1 times the real width in 2**STEPS equal steps. Step
# REPLAY, a cut of zero, plays the real pulse back, and it must leave S within REPLAY_TOLERANCE
# of the supply of the level that the generator left.
STRETCH = 3
STEPS = 12
REPLAY = STRETCH * 2**STEPS // (STRETCH + 1)
REPLAY_TOLERANCE = 0.001
SEAM = 1e-12
WIDTH_TOLERANCE = 0.01e-12

RECORD_SUPPLY = """
* supply and clock, whose edges each generator sees through its own driver
.options noinit
Vpwr vpwr 0 {{vdd}}
Vclock clock_in 0 PWL({clock})
"""

RECORD_CASE = """
* {case}: S is written {before_value} at every edge before the CLK {edge} edge under test
Xdriver_{case} clock_in 0 0 vpwr vpwr clk_{case} wb_inv_1
Cclock_{case} clk_{case} 0 {clock_load}
Xgen_{case} clk_{case} 0 0 vpwr vpwr p_{case} pb_{case} wb_pulsegen_1
Vdata_{case} d_{case} 0 PWL(0 {data_before} {change} {data_before} {change_done} {data_after})
Xlatch_{case} d_{case} p_{case} pb_{case} 0 0 vpwr vpwr q_{case} wb_pulselatch_1
Cq_{case} q_{case} 0 {load}
"""

SEARCH_SUPPLY = """
* supply
.options noinit
Vpwr vpwr 0 {vdd}
"""

# Up to the cut's start the sources replay the recording, and after it they show the recording
# `cut` later. A positive cut closes over a seam of SEAM, in which the removed part is replayed,
# and a negative cut holds the midpoint's values for -cut. The dummy source puts time points on
# both ends of the seam, because a B source gives the simulator no breakpoints of its own.
SEARCH_CASE = """
* {case}: the recorded P and PB with time cut out of the pulse
.param step_{case}={replay}
.param cut_{case}={{{lowest} + step_{case}*{resolution}}}
.param start_{case}={{min({midpoint}, {fall} - cut_{case} - {seam})}}
.param seam_end_{case}={{start_{case} + {seam}*(cut_{case} > 0)}}
.param squeeze_{case}={{1 + max(cut_{case}, 0)/{seam}}}
Bp_{case} p_{case} 0 V = time <= start_{case} ? pwl(time, {p_table})
+ : (time + cut_{case} <= start_{case} ? {p_mid}
+ : (time < seam_end_{case} ? pwl(start_{case} + (time - start_{case})*squeeze_{case}, {p_table})
+ : pwl(time + cut_{case}, {p_table})))
Bpb_{case} pb_{case} 0 V = time <= start_{case} ? pwl(time, {pb_table})
+ : (time + cut_{case} <= start_{case} ? {pb_mid}
+ : (time < seam_end_{case} ? pwl(start_{case} + (time - start_{case})*squeeze_{case}, {pb_table})
+ : pwl(time + cut_{case}, {pb_table})))
Vseam_{case} seam_{case} 0 PWL(0 0 {{start_{case}}} 0 {{start_{case} + {seam}}} 1)
Vdata_{case} d_{case} 0 {data_after}
Xlatch_{case} d_{case} p_{case} pb_{case} 0 0 vpwr vpwr q_{case} wb_pulselatch_1
Cq_{case} q_{case} 0 {load}
.ic v(xlatch_{case}.s)={initial}
"""

# hand check: capacitance from the AC current at this frequency, switching points in DC steps of HAND_STEP (V)
HAND_FREQUENCY = 100e6
HAND_STEP = 0.002

HAND = """
* supply
Vpwr vpwr 0 {vdd}

* three generators held as after a rising clock edge (CLK high, CKB low, C high)
Xgen_a vpwr 0 0 vpwr vpwr p_a pb_a wb_pulsegen_1
Xgen_x vpwr 0 0 vpwr vpwr p_x pb_x wb_pulsegen_1
Xgen_switch vpwr 0 0 vpwr vpwr p_switch pb_switch wb_pulsegen_1
Xlatch_a vpwr p_a pb_a 0 0 vpwr vpwr q_a wb_pulselatch_1
Xlatch_x vpwr p_x pb_x 0 0 vpwr vpwr q_x wb_pulselatch_1
Xlatch_switch vpwr p_switch pb_switch 0 0 vpwr vpwr q_switch wb_pulselatch_1
Vckb_a xgen_a.ckb 0 0
Vckb_x xgen_x.ckb 0 0
Vckb_switch xgen_switch.ckb 0 0
Vc_a xgen_a.c 0 {vdd}
Vc_x xgen_x.c 0 {vdd}
Vc_switch xgen_switch.c 0 {vdd}

* A half way down, X a quarter of the way up with A low, A swept with X free
Va_a xgen_a.a 0 DC {vdd/2} AC 1
Va_x xgen_x.a 0 0
Vx_x xgen_x.x 0 DC {vdd/4} AC 1
Va_switch xgen_switch.a 0 0
"""


@dataclass
class Pulse:
    """The real pulse of one case at the latch, from the recording run."""
    origin: float  # the search starts here, LEAD before the clock edge
    rise: float  # P rises through half the supply
    fall: float  # P falls through half the supply
    initial: float  # S at the origin
    written: float  # S a fixed time after the pulse

    @property
    def width(self):
        return self.fall - self.rise

    @property
    def midpoint(self):
        return (self.rise + self.fall) / 2

    @property
    def reading(self):
        return self.fall + SETTLE


@dataclass
class Search:
    """Cuts of one case's search, in the deck's own rounding."""
    lowest: float
    resolution: float

    def cut(self, step):
        return self.lowest + step * self.resolution


@dataclass
class Figures:
    corner: str
    width: dict  # narrower real pulse width at half supply, by clock edge
    write: dict  # shortest write pulse, by case
    written: dict  # worst level of S after the real pulses, by target
    ratio: float

    @property
    def shortest_write(self):
        return max(self.write.values())

    @property
    def worst_case(self):
        return max(self.write, key=self.write.get)


def number(value):
    return f"{value:.6g}"


def exact(value):
    return f"{value:.12g}"


def edge_of(case):
    return case.split("_")[0]


def target_of(case):
    return case.split("_")[1]


def write_limit(vdd, target):
    # round so that the deck and this module compare with the same number
    if target not in TARGETS:
        raise ValueError(f"unknown target {target!r}")
    return round(WRITTEN * vdd if target == "high" else (1 - WRITTEN) * vdd, 9)


def writes(level, vdd, target):
    limit = write_limit(vdd, target)
    return level >= limit if target == "high" else level <= limit


def shortest_write(points, vdd, target, resolution):
    """Least width that writes, from the (width, final level of S) points of one bisection."""
    written = sorted(width for width, level in points if writes(level, vdd, target))
    unwritten = sorted(width for width, level in points if not writes(level, vdd, target))
    if not written:
        widest = max((width for width, _ in points), default=0)
        raise spice.SpiceError(f"no pulse up to {widest * 1e12:.1f} ps writes S {target}")
    least = written[0]

    # check that the search is monotonic and closes on a failing width just below
    if unwritten and unwritten[-1] > least:
        raise spice.SpiceError(
            f"S {target} is written at {least * 1e12:.2f} ps but not at {unwritten[-1] * 1e12:.2f} ps"
        )
    below = [width for width in unwritten if width < least]
    if not below or least - below[-1] > resolution * 1.001:
        raise spice.SpiceError(f"write search for S {target} did not close below {least * 1e12:.2f} ps")
    return least


def includes(cells):
    return [Path(cells) / f"{name}.spice" for name in SCHEMATICS]


# recording run

def clock_points():
    # the driver inverts, so its input starts high and CLK rises at the first edge
    points = ["0 {vdd}"]
    for index, edge in enumerate(CLOCK_EDGES):
        before, after = ("{vdd}", "0") if index % 2 == 0 else ("0", "{vdd}")
        points += [f"{number(edge)} {before}", f"{number(edge + CLOCK_RAMP)} {after}"]
    return " ".join(points)


def record_parts(corner):
    """Title, circuit and control lines of the recording run, without models or cells."""
    vdd = corner.vdd
    body = [RECORD_SUPPLY.format(clock=clock_points())]
    for case in CASES:
        edge, target = edge_of(case), target_of(case)
        change = DATA_CHANGE[edge]
        body.append(RECORD_CASE.format(
            case=case, edge=edge, before_value="low" if target == "high" else "high",
            data_before="{vdd}" if target == "high" else "0", data_after="0" if target == "high" else "{vdd}",
            change=number(change), change_done=number(change + DATA_RAMP),
            clock_load=number(CLOCK_LOAD), load=number(LOAD),
        ))
    control = ["set numdgt=12", f"tran 1p {number(STOP)} 0 {number(MAX_STEP)}"]

    # crossings of P after the edge under test, S before it and a fixed time after the pulse
    for case in CASES:
        origin = TEST_EDGE[edge_of(case)] - LEAD
        for level, value in (("half", vdd / 2), ("low", 0.1 * vdd), ("high", 0.9 * vdd)):
            for way, crossing in (("up", "rise"), ("down", "fall")):
                control.append(
                    f"meas tran cross_{case}_{level}_{way} when v(p_{case})={number(value)} "
                    f"{crossing}=1 td={number(origin)}"
                )
        control += [
            f"meas tran initial_{case} find v(xlatch_{case}.s) at={number(origin)}",
            f"let reading = cross_{case}_half_down + {number(SETTLE)}",
            f"meas tran written_{case} find v(xlatch_{case}.s) at=$&reading",
        ]

    # write the waveforms for the search
    vectors = " ".join(f"v(p_{case}) v(pb_{case})" for case in CASES)
    control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {RECORDING} {vectors}"]

    title = f"wb_pulsegen_1 P and PB at wb_pulselatch_1 after a same-value rewrite, {corner.name}"
    return title, "\n".join(part.strip() + "\n" for part in body), "\n".join(control)


def recorded_pulse(values, case):
    """The real pulse of one case; it must lie whole in its window after the clock edge."""
    order = ("low_up", "half_up", "high_up", "high_down", "half_down", "low_down")
    names = [f"cross_{case}_{crossing}" for crossing in order] + [f"initial_{case}", f"written_{case}"]
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError(f"missing measurement(s): {', '.join(missing)}")
    times = [values[name] for name in names[:6]]

    # accept only one whole pulse inside the edge's own window
    edge = TEST_EDGE[edge_of(case)]
    first, last = edge - LEAD, edge + WINDOW
    if not all(first <= moment <= last for moment in times) or times != sorted(times):
        shown = ", ".join(f"{crossing} {moment * 1e9:.4f} ns" for crossing, moment in zip(order, times))
        raise spice.SpiceError(
            f"{case}: P makes no whole pulse between {first * 1e9:g} and {last * 1e9:g} ns ({shown})"
        )
    return Pulse(first, times[1], times[4], values[f"initial_{case}"], values[f"written_{case}"])


def recorded_pulses(values, corner):
    pulses = {case: recorded_pulse(values, case) for case in CASES}

    # S must start written to the opposite value, as the edges before the one under test left it
    for case, pulse in pulses.items():
        opposite = "low" if target_of(case) == "high" else "high"
        if not writes(pulse.initial, corner.vdd, opposite):
            raise spice.SpiceError(
                f"{case}: S is at {pulse.initial:.3f} V before the edge under test, not written {opposite}"
            )
    return pulses


def read_recording(path):
    """Time and the recorded vectors of a wrdata file, by vector name."""
    return spice.read_waves(path, [f"v({net}_{case})" for case in CASES for net in ("p", "pb")])


def interpolate(times, values, moment):
    index = bisect.bisect_right(times, moment)
    if index == 0 or index == len(times) and moment > times[-1]:
        raise spice.SpiceError(f"{moment:g} s lies outside the recording ({times[0]:g} to {times[-1]:g} s)")
    if index == len(times):
        return values[-1]
    before, after = times[index - 1], times[index]
    share = (moment - before) / (after - before)
    return values[index - 1] + share * (values[index] - values[index - 1])


def window(recording, case, pulse):
    """Times from the search's start and P and PB of one case, from the start until S is read."""
    times = recording["time"]
    if not times[0] <= pulse.origin or not pulse.reading <= times[-1]:
        raise spice.SpiceError(
            f"{case}: the recording from {times[0]:g} to {times[-1]:g} s does not hold "
            f"{pulse.origin:g} to {pulse.reading:g} s"
        )
    first = max(bisect.bisect_right(times, pulse.origin) - 1, 0)
    last = min(bisect.bisect_left(times, pulse.reading) + 1, len(times))
    shifted = [moment - pulse.origin for moment in times[first:last]]
    return (shifted, recording[f"v(p_{case})"][first:last], recording[f"v(pb_{case})"][first:last])


def cut_pulse(times, p, pb, midpoint, fall, cut):
    """P and PB with `cut` taken out of the pulse, or for a negative cut the midpoint held for -cut.

    The cut starts at the midpoint, or early enough to end SEAM before P falls through half the
    supply, so that the pulse is always `cut` shorter at half the supply.
    """
    start = min(midpoint, fall - cut - SEAM)

    # points at the cut's start and where the recording resumes, with the times they come from
    inserted = [(start, start)]
    if cut < 0:
        inserted.append((start - cut, start))
    elif cut > 0:
        inserted.append((start + SEAM, start + SEAM + cut))
    resumes = inserted[-1][0]
    after = [index for index, moment in enumerate(times) if moment - cut > resumes]
    before = [index for index, moment in enumerate(times) if moment < start]

    # move the samples after the cut, and the inserted points, with both signals together
    shifted = [times[index] for index in before] + [moment for moment, _ in inserted]
    shifted += [times[index] - cut for index in after]
    waves = []
    for values in (p, pb):
        wave = [values[index] for index in before] + [interpolate(times, values, source) for _, source in inserted]
        waves.append(wave + [values[index] for index in after])
    return shifted, waves[0], waves[1]


def half_width(times, values, level):
    """Time that a single pulse spends above `level`, from linear crossings of the samples."""
    crossings = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            crossings.append(times[index - 1] + share * (times[index] - times[index - 1]))
    if len(crossings) != 2 or values[0] >= level:
        raise spice.SpiceError(f"P crosses {level:g} V {len(crossings)} times, not once up and once down")
    return crossings[1] - crossings[0]


def check_widths(result, pulses, recording, vdd):
    """Each shortest write must be the width of the test pulse that the deck made for it."""
    for case, pulse in pulses.items():
        times, p, pb = window(recording, case, pulse)
        cut = pulse.width - result.write[case]
        shifted, p_cut, _ = cut_pulse(times, p, pb, pulse.midpoint - pulse.origin, pulse.fall - pulse.origin, cut)
        width = half_width(shifted, p_cut, vdd / 2)
        if abs(width - result.write[case]) > WIDTH_TOLERANCE:
            raise spice.SpiceError(
                f"{case}: the shortest test pulse is {width * 1e12:.2f} ps wide, "
                f"not the {result.write[case] * 1e12:.2f} ps of the search"
            )


def table(times, values):
    # hold the first and last values, because pwl() carries on the end slopes
    points = [(times[0] - 1, values[0])] + list(zip(times, values)) + [(times[-1] + 1, values[-1])]
    pairs = [f"{exact(moment)}, {exact(value)}" for moment, value in points]
    lines = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return ",\n+ ".join(lines)


def plan(pulse):
    """Lowest cut and step of one case's search, rounded as the deck writes them."""
    lowest = float(exact(-STRETCH * pulse.width))
    resolution = float(exact((STRETCH + 1) * pulse.width / 2**STEPS))
    return Search(lowest, resolution)


def search_case(case, pulse, recording):
    times, p, pb = window(recording, case, pulse)
    midpoint = pulse.midpoint - pulse.origin
    search = plan(pulse)
    return SEARCH_CASE.format(
        case=case, replay=REPLAY, lowest=exact(search.lowest), resolution=exact(search.resolution),
        midpoint=exact(midpoint), fall=exact(pulse.fall - pulse.origin), seam=number(SEAM),
        p_table=table(times, p), pb_table=table(times, pb),
        p_mid=exact(interpolate(times, p, midpoint)), pb_mid=exact(interpolate(times, pb, midpoint)),
        data_after="0" if target_of(case) == "high" else "{vdd}", load=number(LOAD),
        initial=exact(pulse.initial),
    )


def search_parts(corner, pulses, recording):
    """Title, circuit and control lines of the search run, without models or cells."""
    vdd = corner.vdd
    body = [SEARCH_SUPPLY.format(vdd="{vdd}")] + [search_case(case, pulses[case], recording) for case in CASES]

    # run long enough to read S after the longest pulse
    stop = max(pulse.reading - pulse.origin - plan(pulse).lowest for pulse in pulses.values())
    transient = f"tran 1p {number(stop + 10e-12)} 0 {number(MAX_STEP)}"

    # S is read a fixed time after the pulse, which ends earlier by the cut
    def reading(case):
        pulse, search = pulses[case], plan(pulses[case])
        return f"let reading = {exact(pulse.reading - pulse.origin - search.lowest)} - $try_{case}*{exact(search.resolution)}"

    # replay the real pulses, then bisect the four cases side by side from the longest pulse
    control = ["set numdgt=12", transient]
    for case in CASES:
        control += [f"set try_{case} = {REPLAY}", reading(case),
                    f"meas tran replay_{case} find v(xlatch_{case}.s) at=$&reading"]
    control.append("destroy all")
    for case in CASES:
        control += [f"set written_{case} = 0", f"set open_{case} = {2**STEPS}", f"set try_{case} = 0"]
    control += ["set step = 0", f"repeat {STEPS + 1}"]
    control += [f"alterparam step_{case} = $try_{case}" for case in CASES]
    control += ["reset", transient]
    for case in CASES:
        target = target_of(case)
        control += [
            reading(case),
            f"meas tran level_{case} find v(xlatch_{case}.s) at=$&reading",
            f"echo \"{case}_step_$step = $try_{case}\"",
            f"let {case}_level_$step = level_{case}",
            f"print {case}_level_$step",
            f"if level_{case} {'ge' if target == 'high' else 'le'} {write_limit(vdd, target):.9g}",
            f"set written_{case} = $try_{case}",
            "else",
            f"set open_{case} = $try_{case}",
            "end",
            f"let middle = ($written_{case} + $open_{case})/2",
            f"set try_{case} = \"$&middle\"",
        ]
    control += ["let next = $step + 1", "set step = \"$&next\"", "destroy all", "end"]

    title = f"wb_pulselatch_1 written by shortened and stretched copies of the real P and PB, {corner.name}"
    return title, "\n".join(part.strip() + "\n" for part in body), "\n".join(control)


def case_write(case, pulse, values, vdd):
    """Shortest write of one case from its replay and bisection."""
    names = [f"replay_{case}"] + [f"{case}_{kind}_{step}" for step in range(STEPS + 1) for kind in ("step", "level")]
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError(f"missing measurement(s): {', '.join(missing[:4])}")

    # the sources must give back what the generator itself wrote
    replay = values[f"replay_{case}"]
    if abs(replay - pulse.written) > REPLAY_TOLERANCE * vdd:
        raise spice.SpiceError(
            f"{case}: the replayed pulse leaves S at {replay:.4f} V, the generator at {pulse.written:.4f} V"
        )

    # the steps are whole numbers, so the deck's cuts are known exactly
    search = plan(pulse)
    points = [(pulse.width, replay)]
    for step in range(STEPS + 1):
        index = values[f"{case}_step_{step}"]
        if index != int(index) or not 0 <= index <= 2**STEPS:
            raise spice.SpiceError(f"{case}_step_{step} is {index:g}, not a step from 0 to {2**STEPS}")
        points.append((pulse.width - search.cut(index), values[f"{case}_level_{step}"]))
    return shortest_write(points, vdd, target_of(case), search.resolution)


def figures(pulses, values, corner):
    write = {case: case_write(case, pulses[case], values, corner.vdd) for case in CASES}
    width = {edge: min(pulses[f"{edge}_{target}"].width for target in TARGETS) for edge in EDGES}
    written = {
        "high": min(pulses[f"{edge}_high"].written for edge in EDGES),
        "low": max(pulses[f"{edge}_low"].written for edge in EDGES),
    }
    ratio = min(width.values()) / max(write.values())
    return Figures(corner.name, width, write, written, ratio)


def assemble(parts, corner=None, cells=None, setup=None):
    """A whole deck: the study's models and schematics, or the header and netlist from signoff."""
    title, body, control = parts
    if setup is None:
        return spice.deck(title, corner, body, control, includes(cells))
    return spice.signoff_deck(title, setup, body, control)


def measure(corner, folder, cells=CELLS, setup=None, note=print):
    """Record the real pulses, then search the shortest writes, in one ngspice run each."""
    folder = Path(folder)
    note(f"{corner.name}: recording P and PB in {folder / 'record'}")
    output = spice.run(assemble(record_parts(corner), corner, cells, setup), folder / "record")
    pulses = recorded_pulses(spice.read(output), corner)
    recording = read_recording(folder / "record" / RECORDING)

    note(f"{corner.name}: searching the shortest writes in {folder / 'search'}")
    output = spice.run(assemble(search_parts(corner, pulses, recording), corner, cells, setup), folder / "search")
    result = figures(pulses, spice.read(output), corner)
    check_widths(result, pulses, recording, corner.vdd)
    return result


def study(corner, cells=CELLS, runs=RUNS):
    return measure(corner, Path(runs) / corner.name, cells, note=say)


def say(text, stream=None):
    # one write a line, so that the lines of parallel corners do not interleave
    stream = sys.stdout if stream is None else stream
    stream.write(text + "\n")
    stream.flush()


def signoff_setup(environment):
    """Corner, header, extracted cells and run folder that signoff hands to the pulse bench."""
    return spice.signoff_setup(environment, SCHEMATICS, "pulse")


def signoff_lines(result):
    lines = [f"width_{edge}_ps = {result.width[edge] * 1e12:.2f}" for edge in EDGES]
    lines += [f"write_{case}_ps = {result.write[case] * 1e12:.2f}" for case in CASES]
    lines += [f"shortest_write_ps = {result.shortest_write * 1e12:.2f}"]
    lines += [f"written_{target} = {result.written[target]:.4f}" for target in TARGETS]
    lines += [f"write_margin = {result.ratio:.4f}"]
    return lines


def signoff_main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        setup = signoff_setup(environment)
        result = measure(setup.corner, setup.folder, setup=setup, note=lambda text: say(text, sys.stderr))
    except spice.SpiceError as error:
        say(f"pulse bench failed: {error}", sys.stderr)
        return 1

    # print the figures on stdout and notes on stderr
    for line in signoff_lines(result):
        print(line, flush=True)
    edge, target = result.worst_case.split("_")
    print(f"{setup.corner.name}: the longest write is S {target} with the P and PB of the CLK {edge} edge",
          file=sys.stderr, flush=True)
    return 0


def hand_deck(corner, cells=CELLS):
    vdd, half = number(corner.vdd), number(corner.vdd / 2)
    control = [
        "set numdgt=12",
        "op",
        "let hand_current_a = -i(va_a)",
        "let hand_current_x = i(vx_x)",
        "print hand_current_a hand_current_x",
        f"ac lin 1 {number(HAND_FREQUENCY)} {number(HAND_FREQUENCY)}",
        f"let hand_capacitance_a = -imag(i(va_a))/(2*pi*{number(HAND_FREQUENCY)})",
        f"let hand_capacitance_x = -imag(i(vx_x))/(2*pi*{number(HAND_FREQUENCY)})",
        "print hand_capacitance_a hand_capacitance_x",
        f"dc va_switch 0 {vdd} {number(HAND_STEP)}",
        f"meas dc hand_switch_a when v(p_switch)={half} rise=1",
        f"dc vx_x 0 {vdd} {number(HAND_STEP)}",
        f"meas dc hand_switch_x when v(p_x)={half} fall=1",
    ]
    title = f"wb_pulsegen_1 currents and node capacitances for the hand check, {corner.name}"
    return spice.deck(title, corner, HAND, "\n".join(control), includes(cells))


HAND_NAMES = {
    "hand_current_a": ("long NMOS current out of A at A = VDD/2", 1e6, "uA"),
    "hand_capacitance_a": ("capacitance of A", 1e15, "fF"),
    "hand_switch_a": ("A at which the AOI brings X to the switching point of P", 1, "V"),
    "hand_current_x": ("pull-up current into X at X = VDD/4, A low", 1e6, "uA"),
    "hand_capacitance_x": ("capacitance of X", 1e15, "fF"),
    "hand_switch_x": ("X at which P is at VDD/2", 1, "V"),
}


@dataclass
class Hand:
    """Inputs of the hand check of the rising-edge pulse width."""
    vdd: float
    current_a: float
    capacitance_a: float
    switch_a: float
    current_x: float
    capacitance_x: float
    switch_x: float

    @property
    def delay_a(self):
        """A falls from the supply to the point where the AOI lets X go."""
        return self.capacitance_a * (self.vdd - self.switch_a) / self.current_a

    @property
    def rise_x(self):
        """X rises from ground to the point where P is at half the supply."""
        return self.capacitance_x * self.switch_x / self.current_x

    @property
    def width(self):
        return self.delay_a + self.rise_x


def hand_inputs(values, vdd):
    """The hand check's inputs from the log, each of them positive and each level inside the supply."""
    missing = [name for name in HAND_NAMES if name not in values]
    if missing:
        raise spice.SpiceError(f"missing measurement(s): {', '.join(missing)}")
    for name, (text, scale, unit) in HAND_NAMES.items():
        value = values[name]
        if value <= 0 or name.startswith("hand_switch") and value >= vdd:
            raise spice.SpiceError(f"{text} is {value * scale:.4g} {unit}")
    return Hand(vdd, **{name.removeprefix("hand_"): values[name] for name in HAND_NAMES})


def hand_check(corner, cells=CELLS, runs=RUNS):
    output = spice.run(hand_deck(corner, cells), Path(runs) / f"hand_{corner.name}")
    return hand_inputs(spice.read(output, required=HAND_NAMES), corner.vdd)


def hand_lines(name, hand):
    lines = []
    for key, (text, scale, unit) in HAND_NAMES.items():
        lines.append(f"{name}  {text}: {getattr(hand, key.removeprefix('hand_')) * scale:.3f} {unit}")
    lines += [
        f"{name}  A falls to its switching point in {hand.delay_a * 1e12:.1f} ps",
        f"{name}  X rises to the switching point of P in {hand.rise_x * 1e12:.1f} ps",
        f"{name}  estimate of the CLK rise pulse width: {hand.width * 1e12:.1f} ps",
    ]
    return lines


def report(results):
    header = ("corner", "P width, CLK rise (ps)", "P width, CLK fall (ps)", "shortest write (ps)", "ratio",
              "S written high (V)", "S written low (V)")
    rows = [header]
    for name, result in results.items():
        if isinstance(result, Figures):
            rows.append((
                name,
                f"{result.width['rise'] * 1e12:.1f}",
                f"{result.width['fall'] * 1e12:.1f}",
                f"{result.shortest_write * 1e12:.1f}",
                f"{result.ratio:.3f}",
                f"{result.written['high']:.3f}",
                f"{result.written['low']:.3f}",
            ))
        else:
            rows.append((name,) + ("missing",) * (len(header) - 1))
    sizes = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(size) for cell, size in zip(row, sizes)).rstrip() for row in rows)


def main(argv=None):
    global WRITTEN
    parser = argparse.ArgumentParser(prog="python3 -m wanderbits.pulse")
    parser.add_argument("--corners", nargs="+", default=list(spice.CORNERS), choices=list(spice.CORNERS))
    parser.add_argument("--cells", default=str(CELLS), help="folder of the schematics")
    parser.add_argument("--runs", default=str(RUNS), help="folder that holds the run folders")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--hand", action="store_true", help="print the inputs of the hand check instead")
    parser.add_argument("--written", type=float, default=WRITTEN,
                        help="share of the swing that S must reach to count as written (default %(default)s; lower only to compare)")
    args = parser.parse_args(argv)
    if not 0.5 <= args.written < 1:
        parser.error("--written lies from 0.5 to below 1")

    # a lower share shows how much margin a loose definition of writing would claim
    WRITTEN = args.written

    # print the hand check inputs
    if args.hand:
        for name in args.corners:
            print(f"{name}: running in {Path(args.runs) / f'hand_{name}'}", flush=True)
            try:
                hand = hand_check(spice.CORNERS[name], args.cells, args.runs)
            except spice.SpiceError as error:
                print(f"{name}: {error}", file=sys.stderr, flush=True)
                return 1
            print("\n".join(hand_lines(name, hand)), flush=True)
        return 0

    def one(name):
        began = time.monotonic()
        try:
            result = study(spice.CORNERS[name], args.cells, args.runs)
        except spice.SpiceError as error:
            say(f"{name}: {error}")
            return error
        say(f"{name}: done in {time.monotonic() - began:.1f} s")
        return result

    # run the corners side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = dict(zip(args.corners, pool.map(one, args.corners)))

    print()
    print(report(results))
    for name, result in results.items():
        if isinstance(result, Figures):
            edge, target = result.worst_case.split("_")
            print(f"{name}: the longest write is S {target} with the P and PB of the CLK {edge} edge")
    if not all(isinstance(result, Figures) for result in results.values()):
        print("figures are missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())


# Liberty and timed model of the generator against its extracted netlist

# CLK edges (50% points) of the timing bench; each pulse must end before the next edge
MODEL_EDGES = {"rise": 2e-9, "fall": 6e-9}
MODEL_STOP = 10e-9
MODEL_STEP = 2e-12
MODEL = spice.ROOT / "verilog" / "wb_pulsegen_1.v"
LIBERTY = spice.ROOT / "lib"
# the corner whose middle table points the timed models carry
MODEL_CORNER = "tt_025C_1v80"
# the Liberty's own tolerance: a delay or slew is right within 5% or 2 ps
MODEL_SHARE = 0.05
MODEL_FLOOR = 2e-12
# ends of the pulse on each output: (the start's direction, the end's direction)
PULSE_OUTPUTS = {"p": ("rise", "fall"), "pb": ("fall", "rise")}
THRESHOLDS = {"half": characterise.DELAY_THRESHOLD, "low": characterise.SLEW_LOWER, "high": characterise.SLEW_UPPER}
ENDS = ("start", "end")

TIMING_POINT = """
* {point}: CLK with straight ramps of {slew} s (20% to 80%), whose 50% points are the edges, and {load} F on P and PB
Vclk_{point} clk_{point} 0 PWL({clock})
Xgen_{point} clk_{point} 0 0 vpwr vpwr p_{point} pb_{point} wb_pulsegen_1
Cp_{point} p_{point} 0 {load}
Cpb_{point} pb_{point} 0 {load}
"""

MODEL_BENCH = """`timescale 1ns / 1ps
module pulse_model_bench;
    reg CLK = 1'b0;
    wire P, PB;

    wb_pulsegen_1 dut (.CLK(CLK), .P(P), .PB(PB));

    initial begin
        #{rise} CLK = 1'b1;
        #{fall} CLK = 1'b0;
        #{rest} $finish;
    end

    always @(P) $display("p %b %0.4f", P, $realtime);
    always @(PB) $display("pb %b %0.4f", PB, $realtime);
endmodule
"""
MODEL_LINE = re.compile(r"^(p|pb) ([01xz]) (-?\d+\.\d+)$")


@dataclass
class Ends:
    """One pulse on one output after one CLK edge: its start and end from the edge's 50% point, and the
    transition (20% to 80%) of each, where known (s)."""
    start: float
    end: float
    start_slew: float = None
    end_slew: float = None

    @property
    def width(self):
        return self.end - self.start


def table_points():
    """CLK slew (20% to 80%, s) and load (F) of the middle table point, which the timed model carries, and of
    a point midway between it and the next slew and load up the grid."""
    cell = characterise.CELLS["wb_pulsegen_1"]
    slews, loads = cell.slews["CLK"], cell.loads
    middle = len(slews) // 2, len(loads) // 2
    return {
        "mid": (slews[middle[0]] * 1e-9, loads[middle[1]] * 1e-12),
        "between": ((slews[middle[0]] + slews[middle[0] + 1]) / 2 * 1e-9,
                    (loads[middle[1]] + loads[middle[1] + 1]) / 2 * 1e-12),
    }


def timing_clock(vdd, slew):
    duration = characterise.ramp(slew)
    points = ["0 0"]
    for edge, moment in MODEL_EDGES.items():
        before, after = (0, vdd) if edge == "rise" else (vdd, 0)
        points += [f"{exact(moment - duration / 2)} {exact(before)}", f"{exact(moment + duration / 2)} {exact(after)}"]
    return " ".join(points)


def timing_parts(corner):
    """Title, circuit and control lines of the run of the extracted generator at each table point."""
    body = ["Vpwr vpwr 0 {vdd}"]
    control = ["set numdgt=12", f"tran 1p {number(MODEL_STOP)} 0 {number(MODEL_STEP)}"]
    for point, (slew, load) in table_points().items():
        body.append(TIMING_POINT.format(point=point, slew=number(slew), load=number(load),
                                        clock=timing_clock(corner.vdd, slew)).strip())
        for edge, moment in MODEL_EDGES.items():
            after = moment - characterise.ramp(slew) / 2
            control.append(f"meas tran {point}_clk_{edge} when v(clk_{point})={number(corner.vdd / 2)} {edge}=1")
            for output, directions in PULSE_OUTPUTS.items():
                node = f"{output}_{point}"
                for end, direction in zip(ENDS, directions):
                    for level, share in THRESHOLDS.items():
                        control.append(f"meas tran {point}_{output}_{edge}_{end}_{level} when "
                                       f"v({node})={number(share * corner.vdd)} {direction}=1 td={exact(after)}")
                control.append(f"meas tran {point}_{output}_{edge}_before find v({node}) at={exact(after)}")
        control.append(f"meas tran {point}_p_last find v(p_{point}) at={number(MODEL_STOP)}")
    title = f"wb_pulsegen_1 at two points of its tables, {corner.name}"
    return title, "\n\n".join(body) + "\n", "\n".join(control)


def real_pulses(values, vdd):
    """Pulses of the extracted generator, by (point, output, edge).

    Each output rests before each edge, crosses its thresholds in the order of one whole pulse, and ends that
    pulse before the next edge."""
    names = []
    for point in table_points():
        names += [f"{point}_p_last"] + [f"{point}_clk_{edge}" for edge in MODEL_EDGES]
        names += [f"{point}_{output}_{edge}_{end}_{level}" for output in PULSE_OUTPUTS for edge in MODEL_EDGES
                  for end in ENDS for level in THRESHOLDS]
        names += [f"{point}_{output}_{edge}_before" for output in PULSE_OUTPUTS for edge in MODEL_EDGES]
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError(f"missing measurement(s): {', '.join(missing[:4])}")

    pulses = {}
    edges = list(MODEL_EDGES)
    for point in table_points():
        if not characterise.settled(values[f"{point}_p_last"], vdd, 0):
            raise spice.SpiceError(f"{point}: P ends the run at {values[f'{point}_p_last']:.3f} V, not low")
        for index, edge in enumerate(edges):
            clock = values[f"{point}_clk_{edge}"]
            following = values[f"{point}_clk_{edges[index + 1]}"] if index + 1 < len(edges) else MODEL_STOP
            for output, directions in PULSE_OUTPUTS.items():
                prefix = f"{point}_{output}_{edge}"
                before = values[f"{prefix}_before"]
                # between pulses P rests low and PB high
                if not characterise.settled(before, vdd, output == "pb"):
                    raise spice.SpiceError(f"{point}: {output.upper()} is at {before:.3f} V before the CLK {edge} edge")

                # a rising end crosses low, half, high; a falling one high, half, low
                order = []
                for end, direction in zip(ENDS, directions):
                    levels = ("low", "half", "high") if direction == "rise" else ("high", "half", "low")
                    order += [(end, level) for level in levels]
                moments = [values[f"{prefix}_{end}_{level}"] for end, level in order]
                if not (clock < moments[0] and moments == sorted(moments) and moments[-1] < following):
                    shown = ", ".join(f"{end} {level} {moment * 1e9:.4f} ns" for (end, level), moment in
                                      zip(order, moments))
                    raise spice.SpiceError(f"{point}: {output.upper()} makes no whole pulse between the CLK {edge} "
                                           f"edge at {clock * 1e9:.4f} ns and {following * 1e9:.4f} ns ({shown})")
                found = dict(zip(order, moments))
                pulses[(point, output, edge)] = Ends(
                    found[("start", "half")] - clock, found[("end", "half")] - clock,
                    abs(found[("start", "high")] - found[("start", "low")]),
                    abs(found[("end", "high")] - found[("end", "low")]))
    return pulses


def liberty_pulses(path):
    """Pulses of the Liberty file at `path`, by (point, output, edge), interpolated as a timer does."""
    library = crosscheck.Library.read(path)
    cell = library.cell("wb_pulsegen_1")
    variables = ("input_net_transition", "total_output_net_capacitance")
    kinds = {"rise": "rising_edge", "fall": "falling_edge"}
    pulses = {}
    for output, directions in PULSE_OUTPUTS.items():
        pin = cell.find("pin", output.upper())
        for edge, kind in kinds.items():
            timing = pin.find("timing", related_pin="CLK", timing_type=kind)
            tables = {}
            for direction in set(directions):
                tables[direction] = (library.table(timing, f"cell_{direction}", variables),
                                     library.table(timing, f"{direction}_transition", variables))
            for point, (slew, load) in table_points().items():
                at = slew / library.time, load / library.capacitance
                (start_delay, start_slew), (end_delay, end_slew) = (
                    [table.interpolate(*at) * library.time for table in tables[direction]] for direction in directions)
                pulses[(point, output, edge)] = Ends(start_delay, end_delay, start_slew, end_slew)
    return pulses


def model_bench():
    rise = MODEL_EDGES["rise"] * 1e9
    fall = (MODEL_EDGES["fall"] - MODEL_EDGES["rise"]) * 1e9
    rest = (MODEL_STOP - MODEL_EDGES["fall"]) * 1e9
    return MODEL_BENCH.format(rise=number(rise), fall=number(fall), rest=number(rest))


def model_pulses(text):
    """Pulses of the timed model, by (output, edge), from the bench's lines of each output change.

    Each output must rest at its level before every edge, and change exactly twice between that edge and the
    next one."""
    changes = {output: [] for output in PULSE_OUTPUTS}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or "$finish" in line:
            continue
        match = MODEL_LINE.match(line)
        if match is None:
            raise spice.SpiceError(f"unreadable line {line_number} of the model's run: {line!r}")
        output, level, moment = match.groups()
        changes[output].append((float(moment) * 1e-9, level))

    pulses = {}
    edges = list(MODEL_EDGES.items())
    for output in PULSE_OUTPUTS:
        resting = "0" if output == "p" else "1"
        for index, (edge, moment) in enumerate(edges):
            following = edges[index + 1][1] if index + 1 < len(edges) else MODEL_STOP
            earlier = [level for when, level in changes[output] if when < moment]
            if not earlier or earlier[-1] != resting:
                raise spice.SpiceError(f"the model's {output.upper()} is not at {resting} before the CLK {edge} edge")
            inside = [(when, level) for when, level in changes[output] if moment <= when < following]
            if [level for _, level in inside] != [str(1 - int(resting)), resting]:
                shown = ", ".join(f"{level} at {when * 1e9:.4f} ns" for when, level in inside) or "no change"
                raise spice.SpiceError(f"the model's {output.upper()} makes no single pulse after the CLK {edge} "
                                       f"edge ({shown})")
            pulses[(output, edge)] = Ends(inside[0][0] - moment, inside[1][0] - moment)
    return pulses


def run_model(folder, model=MODEL):
    """The timed model in Icarus Verilog with its specify paths, as the bench's lines."""
    model = Path(model)
    if not model.is_file():
        raise spice.SpiceError(f"no timed model at {model}")
    programs = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    absent = [name for name, program in programs.items() if program is None]
    if absent:
        raise spice.SpiceError(f"{' and '.join(absent)} not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(model_bench())
    steps = [[programs["iverilog"], "-gspecify", "-o", "bench.vvp", "bench.v", str(model.resolve())],
             [programs["vvp"], "-n", "bench.vvp"]]
    for step in steps:
        done = subprocess.run(step, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if done.returncode != 0 or done.stderr.strip():
            detail = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[0]
            raise spice.SpiceError(f"{Path(step[0]).name} exited with {done.returncode}: {detail}")
    (folder / "model.log").write_text(done.stdout)
    return done.stdout


def allowance(real):
    return max(MODEL_FLOOR, MODEL_SHARE * abs(real))


def timing_errors(real, other, names):
    """Each named figure of the other view's pulses against the transistors', as a share of the Liberty's
    tolerance, by the pulse's key and the figure's name joined with '_'."""
    errors = {}
    for key in sorted(other):
        for name in names:
            measured, given = getattr(real[key], name), getattr(other[key], name)
            errors["_".join(key + (name,))] = abs(given - measured) / allowance(measured)
    return errors


def liberty_errors(real, liberty):
    return timing_errors(real, liberty, ("start", "end", "start_slew", "end_slew"))


def model_errors(real, model):
    """The timed model against the pulses at the middle table point, which it carries."""
    middle = {(output, edge): ends for (point, output, edge), ends in real.items() if point == "mid"}
    return timing_errors(middle, model, ("start", "end", "width"))


def worst(errors):
    name = max(errors, key=errors.get)
    return name, errors[name]


def timing_lines(real, liberty_found, model=None):
    lines = [f"width_{edge}_ps = {real[('mid', 'p', edge)].width * 1e12:.2f}" for edge in MODEL_EDGES]
    lines.append(f"liberty_error = {worst(liberty_errors(real, liberty_found))[1]:.4f}")
    if model is not None:
        lines += [f"model_width_{edge}_ps = {model[('p', edge)].width * 1e12:.2f}" for edge in MODEL_EDGES]
        lines.append(f"model_error = {worst(model_errors(real, model))[1]:.4f}")
    return lines


def model_main(environment=None, model=MODEL, liberty=LIBERTY):
    environment = os.environ if environment is None else environment
    try:
        setup = spice.signoff_setup(environment, ("wb_pulsegen_1",), "pulse model")
        name = setup.corner.name
        say(f"{name}: the extracted wb_pulsegen_1 in {setup.folder / 'cell'}", sys.stderr)
        output = spice.run(assemble(timing_parts(setup.corner), setup=setup), setup.folder / "cell")
        real = real_pulses(spice.read(output), setup.corner.vdd)
        found = liberty_pulses(Path(liberty) / f"wb_{name}.lib")
        simulated = None
        if name == MODEL_CORNER:
            say(f"{name}: the timed model {model} in {setup.folder / 'model'}", sys.stderr)
            simulated = model_pulses(run_model(setup.folder / "model", model))
    except spice.SpiceError as error:
        say(f"pulse model bench failed: {error}", sys.stderr)
        return 1

    # print the figures on stdout and the worst item of each view on stderr
    for line in timing_lines(real, found, simulated):
        print(line, flush=True)
    views = [("Liberty", liberty_errors(real, found))]
    if simulated is not None:
        views.append(("timed model", model_errors(real, simulated)))
    for view, errors in views:
        item, share = worst(errors)
        say(f"{name}: the {view}'s worst figure is {item}, {share:.3f} of the tolerance", sys.stderr)
    return 0
