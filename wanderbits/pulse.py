"""Pulse width against the latch's write time"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice

CELLS = spice.ROOT / "cells"
RUNS = spice.RUNS / "pulse"
SCHEMATICS = ("wb_inv_1", "wb_pulsegen_1", "wb_pulselatch_1")

EDGES = ("rise", "fall")
TARGETS = ("high", "low")
CASES = tuple(f"{edge}_{target}" for edge in EDGES for target in TARGETS)

# write search: bisection between 0 and WIDEST
WIDEST = 600e-12
STEPS = 10
RESOLUTION = WIDEST / 2**STEPS
WRITTEN = 0.9

# bench timing (s) and loads (F)
CLOCK_RISE = 1e-9
CLOCK_FALL = 5e-9
CLOCK_RAMP = 100e-12
DATA_CHANGE = 3e-9
DATA_RAMP = 50e-12
PREPARE_START = 0.2e-9
PREPARE_WIDTH = 1e-9
TEST_DATA = 1.6e-9
TEST_START = 2e-9
SETTLED = 3.5e-9
STOP = 7e-9
WINDOWS = {"rise": (CLOCK_RISE - 0.5e-9, CLOCK_FALL - 0.5e-9), "fall": (CLOCK_FALL - 0.5e-9, STOP)}
LOAD = 21e-15
CLOCK_LOAD = 3e-15

BENCH = """
* supply
Vpwr vpwr 0 {{vdd}}

* clock through a driver inverter, 3 fF after the driver
Vclock clock_in 0 PWL(0 {{vdd}} {rise_at} {{vdd}} {rise_done} 0 {fall_at} 0 {fall_done} {{vdd}})
Xdriver clock_in 0 0 vpwr vpwr clk wb_inv_1
Cclock clk 0 {clock_load}

* generator loaded by one latch, which stores 1 at the rising edge and 0 at the falling edge
Xgen clk 0 0 vpwr vpwr p pb wb_pulsegen_1
Vdata d 0 PWL(0 {{vdd}} {data_change} {{vdd}} {data_done} 0)
Xlatch d p pb 0 0 vpwr vpwr q wb_pulselatch_1
Cq q 0 {load}

* latch driven by ideal complementary pulses: a wide one stores the opposite value, then the test pulse
.subckt ideal_write VPWR Q params: width=100p rise_ramp=50p fall_ramp=50p data_before=1
.param peak={{min(1, 0.5 + width/(rise_ramp + fall_ramp))}}
.param closing={{{test_start} + rise_ramp/2 + width}}
Vp P 0 PWL(0 0 {prepare_start} 0 {{{prepare_start} + rise_ramp}} {{vdd}}
+ {{{prepare_close} - fall_ramp/2}} {{vdd}} {{{prepare_close} + fall_ramp/2}} 0
+ {test_start} 0 {{{test_start} + peak*rise_ramp}} {{peak*vdd}}
+ {{closing + (0.5 - peak)*fall_ramp + 1e-15}} {{peak*vdd}} {{closing + fall_ramp/2 + 2e-15}} 0)
Epb PB 0 VPWR P 1
Vd D 0 PWL(0 {{data_before*vdd}} {test_data} {{data_before*vdd}} {test_data_done} {{(1 - data_before)*vdd}})
Xlatch D P PB 0 0 VPWR VPWR Q wb_pulselatch_1
Cq Q 0 {load}
.ends

.param {widths}
.param {ramps}
{instances}
"""

HAND = """
* supply
Vpwr vpwr 0 {vdd}

* three generators held as after a rising clock edge (CLK high, CKB low, C high)
Xgen_fall vpwr 0 0 vpwr vpwr p_fall pb_fall wb_pulsegen_1
Xgen_rise vpwr 0 0 vpwr vpwr p_rise pb_rise wb_pulsegen_1
Xgen_switch vpwr 0 0 vpwr vpwr p_switch pb_switch wb_pulsegen_1
Xlatch_fall vpwr p_fall pb_fall 0 0 vpwr vpwr q_fall wb_pulselatch_1
Xlatch_rise vpwr p_rise pb_rise 0 0 vpwr vpwr q_rise wb_pulselatch_1
Xlatch_switch vpwr p_switch pb_switch 0 0 vpwr vpwr q_switch wb_pulselatch_1
Vckb_fall xgen_fall.ckb 0 0
Vckb_rise xgen_rise.ckb 0 0
Vckb_switch xgen_switch.ckb 0 0
Vc_fall xgen_fall.c 0 {vdd}
Vc_rise xgen_rise.c 0 {vdd}
Vc_switch xgen_switch.c 0 {vdd}

* A half way down, PB a quarter of the way up, A swept for the AOI's switching point
Va_fall xgen_fall.a 0 DC {vdd/2} AC 1
Va_rise xgen_rise.a 0 0
Vpb_rise pb_rise 0 DC {vdd/4} AC 1
Va_switch xgen_switch.a 0 0
"""


@dataclass
class Figures:
    corner: str
    width: dict  # pulse width at half supply, by clock edge
    ramps: dict  # 0-to-100% ramps of P's rise and fall, by clock edge
    write: dict  # shortest write pulse, by case
    ratio: float

    @property
    def shortest_write(self):
        return max(self.write.values())

    @property
    def worst_case(self):
        return max(self.write, key=self.write.get)


def number(value):
    return f"{value:.6g}"


def write_limit(vdd, target):
    # round so that the deck and this module compare with the same number
    if target not in TARGETS:
        raise ValueError(f"unknown target {target!r}")
    return round(WRITTEN * vdd if target == "high" else (1 - WRITTEN) * vdd, 9)


def writes(level, vdd, target):
    limit = write_limit(vdd, target)
    return level >= limit if target == "high" else level <= limit


def shortest_write(points, vdd, target, resolution=RESOLUTION):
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


def bench_parts(corner):
    """Title, circuit and control lines of the pulse bench, without models or cells."""
    vdd = corner.vdd
    instances = []
    for case in CASES:
        edge, target = case.split("_")
        instances.append(
            f"X{case} vpwr q_{case} ideal_write width={{width_{case}}} rise_ramp={{ramp_up_{edge}}} "
            f"fall_ramp={{ramp_down_{edge}}} data_before={1 if target == 'high' else 0}"
        )
    times = {
        "rise_at": CLOCK_RISE, "rise_done": CLOCK_RISE + CLOCK_RAMP,
        "fall_at": CLOCK_FALL, "fall_done": CLOCK_FALL + CLOCK_RAMP,
        "data_change": DATA_CHANGE, "data_done": DATA_CHANGE + DATA_RAMP,
        "prepare_start": PREPARE_START, "prepare_close": PREPARE_START + PREPARE_WIDTH,
        "test_start": TEST_START, "test_data": TEST_DATA, "test_data_done": TEST_DATA + DATA_RAMP,
        "clock_load": CLOCK_LOAD, "load": LOAD,
    }
    body = BENCH.format(
        **{key: number(value) for key, value in times.items()},
        widths=" ".join(f"width_{case}={number(WIDEST)}" for case in CASES),
        ramps=" ".join(f"ramp_{way}_{edge}=50e-12" for edge in EDGES for way in ("up", "down")),
        instances="\n".join(instances),
    )
    transient = f"tran 1p {number(STOP)} 0 5p"
    control = ["set numdgt=12", transient]

    # measure the generator's pulses at the latch and copy their edges to the ideal pulses
    for edge, (start, _) in WINDOWS.items():
        for level, value in (("half", vdd / 2), ("low", 0.1 * vdd), ("high", 0.9 * vdd)):
            for way, crossing in (("up", "rise"), ("down", "fall")):
                control.append(
                    f"meas tran cross_{edge}_{level}_{way} when v(p)={number(value)} {crossing}=1 td={number(start)}"
                )
        control += [
            f"let ramp = (cross_{edge}_high_up - cross_{edge}_low_up)/0.8",
            f"alterparam ramp_up_{edge} = $&ramp",
            f"let ramp = (cross_{edge}_low_down - cross_{edge}_high_down)/0.8",
            f"alterparam ramp_down_{edge} = $&ramp",
        ]
    control.append("destroy all")

    # bisect the four cases side by side, the first step at the widest pulse
    for case in CASES:
        control += [f"set lo_{case} = 0", f"set hi_{case} = {number(WIDEST)}", f"set mid_{case} = {number(WIDEST)}"]
    control += ["set step = 0", f"repeat {STEPS + 1}"]
    control += [f"alterparam width_{case} = $mid_{case}" for case in CASES]
    control += ["reset", transient]
    for case in CASES:
        target = case.split("_")[1]
        control += [
            f"meas tran level_{case} find v(x{case}.xlatch.s) at={number(SETTLED)}",
            f"echo \"{case}_width_$step = $mid_{case}\"",
            f"let {case}_level_$step = level_{case}",
            f"print {case}_level_$step",
            f"if level_{case} {'ge' if target == 'high' else 'le'} {write_limit(vdd, target):.9g}",
            f"set hi_{case} = $mid_{case}",
            "else",
            f"set lo_{case} = $mid_{case}",
            "end",
            f"let mid = ($lo_{case} + $hi_{case})/2",
            f"set mid_{case} = \"$&mid\"",
        ]
    control += ["let next = $step + 1", "set step = \"$&next\"", "destroy all", "end"]

    title = f"wb_pulsegen_1 pulse against the write time of wb_pulselatch_1, {corner.name}"
    return title, body, "\n".join(control)


def bench(corner, cells=CELLS):
    title, body, control = bench_parts(corner)
    return spice.deck(title, corner, body, control, includes(cells))


def edge_figures(values, edge):
    """Width at half supply and the 0-to-100% rise and fall ramps of the P pulse of one clock edge."""
    order = ("low_up", "half_up", "high_up", "high_down", "half_down", "low_down")
    names = [f"cross_{edge}_{crossing}" for crossing in order]
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError(f"missing measurement(s): {', '.join(missing)}")
    times = [values[name] for name in names]

    # accept only one whole pulse inside the edge's own window
    first, last = WINDOWS[edge]
    if not all(first <= moment <= last for moment in times) or times != sorted(times):
        shown = ", ".join(f"{crossing} {moment * 1e9:.4f} ns" for crossing, moment in zip(order, times))
        raise spice.SpiceError(f"P makes no whole pulse between {first * 1e9:g} and {last * 1e9:g} ns ({shown})")
    low_up, half_up, high_up, high_down, half_down, low_down = times
    return half_down - half_up, ((high_up - low_up) / 0.8, (low_down - high_down) / 0.8)


def figures(values, corner):
    width, ramps = {}, {}
    for edge in EDGES:
        width[edge], ramps[edge] = edge_figures(values, edge)

        # refuse edges so slow that the ideal pulses overrun the data change or the reading of S
        rise_ramp, fall_ramp = ramps[edge]
        if PREPARE_START + PREPARE_WIDTH + fall_ramp / 2 >= TEST_DATA or \
                TEST_START + rise_ramp / 2 + WIDEST + fall_ramp / 2 >= SETTLED:
            raise spice.SpiceError(
                f"P edges of the CLK {edge} pulse are too slow for the write bench "
                f"({rise_ramp * 1e12:.0f} and {fall_ramp * 1e12:.0f} ps)"
            )

    write = {}
    for case in CASES:
        names = [(f"{case}_width_{step}", f"{case}_level_{step}") for step in range(STEPS + 1)]
        missing = [name for pair in names for name in pair if name not in values]
        if missing:
            raise spice.SpiceError(f"missing measurement(s): {', '.join(missing[:4])}")
        points = [(values[width_name], values[level_name]) for width_name, level_name in names]
        write[case] = shortest_write(points, corner.vdd, case.split("_")[1])

    ratio = min(width.values()) / max(write.values())
    return Figures(corner.name, width, ramps, write, ratio)


def study(corner, cells=CELLS, runs=RUNS):
    output = spice.run(bench(corner, cells), Path(runs) / corner.name)
    return figures(spice.read(output), corner)


SIGNOFF_SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                    "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUPPLY = re.compile(r"^\s*\.param\b.*?\bvdd\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Setup:
    corner: spice.Corner
    header: Path
    netlist: Path
    folder: Path


def signoff_setup(environment):
    """Corner, header, extracted cells and run folder that signoff hands to a command bench."""
    missing = [name for name in SIGNOFF_SETTINGS if not environment.get(name, "").strip()]
    if missing:
        raise spice.SpiceError(f"${', $'.join(missing)} not set; the pulse bench runs under signoff")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        vdd = temp = math.nan
    if not (vdd > 0 and math.isfinite(vdd) and math.isfinite(temp)):
        raise spice.SpiceError(
            f"unreadable $SIGNOFF_VDD ({environment['SIGNOFF_VDD']!r}) or $SIGNOFF_TEMP ({environment['SIGNOFF_TEMP']!r})"
        )
    corner = spice.Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], vdd, temp)
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise spice.SpiceError(f"no file at ${name} ({path})")

    # check that every cell of the bench comes extracted
    defined = {name.lower() for name in SUBCKT.findall(netlist.read_text())}
    absent = [name for name in SCHEMATICS if name not in defined]
    if absent:
        raise spice.SpiceError(f"{netlist} holds no {', '.join(absent)}; the bench's cell list must name it")

    # The deck's write limits are worked out from $SIGNOFF_VDD, so the header must feed the same supply.
    supplies = SUPPLY.findall(header.read_text())
    try:
        supply = float(supplies[-1])
    except (IndexError, ValueError):
        raise spice.SpiceError(f"{header} sets no readable vdd") from None
    if not math.isclose(supply, vdd, rel_tol=1e-9):
        raise spice.SpiceError(f"{header} sets vdd={supply:g}, but $SIGNOFF_VDD is {vdd:g}")
    return Setup(corner, header, netlist, Path(environment["SIGNOFF_DIR"]))


def signoff_deck(setup):
    title, body, control = bench_parts(setup.corner)
    options = " ".join(f"{key}={value}" for key, value in spice.ITERATION_LIMITS.items())
    lines = [
        f"* {title}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        f".options {options}",
        "",
        body.strip(),
        "",
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def signoff_lines(result):
    lines = [f"width_{edge}_ps = {result.width[edge] * 1e12:.2f}" for edge in EDGES]
    lines += [f"write_{case}_ps = {result.write[case] * 1e12:.2f}" for case in CASES]
    lines += [f"shortest_write_ps = {result.shortest_write * 1e12:.2f}", f"write_margin = {result.ratio:.4f}"]
    return lines


def signoff_main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        setup = signoff_setup(environment)
        print(f"{setup.corner.name}: pulse bench running in {setup.folder}", file=sys.stderr, flush=True)
        output = spice.run(signoff_deck(setup), setup.folder)
        result = figures(spice.read(output), setup.corner)
    except spice.SpiceError as error:
        print(f"pulse bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    # print the figures on stdout and notes on stderr
    for line in signoff_lines(result):
        print(line, flush=True)
    edge, target = result.worst_case.split("_")
    print(f"{setup.corner.name}: the longest write is S {target} with the edges of the CLK {edge} pulse",
          file=sys.stderr, flush=True)
    return 0


def hand_deck(corner, cells=CELLS):
    control = [
        "set numdgt=12",
        "op",
        "let hand_current_a = -i(va_fall)",
        "let hand_current_pb = i(vpb_rise)",
        "print hand_current_a hand_current_pb",
        "ac lin 1 100meg 100meg",
        "let hand_capacitance_a = -imag(i(va_fall))/(2*pi*100e6)",
        "let hand_capacitance_pb = -imag(i(vpb_rise))/(2*pi*100e6)",
        "print hand_capacitance_a hand_capacitance_pb",
        f"dc va_switch 0 {number(corner.vdd)} 0.002",
        f"meas dc hand_switch_a when v(pb_switch)={number(corner.vdd / 2)} fall=1",
    ]
    title = f"wb_pulsegen_1 currents and node capacitances for the hand check, {corner.name}"
    return spice.deck(title, corner, HAND, "\n".join(control), includes(cells))


HAND_NAMES = {
    "hand_current_a": ("long NMOS current out of A at A = VDD/2", 1e6, "uA"),
    "hand_capacitance_a": ("capacitance of A", 1e15, "fF"),
    "hand_switch_a": ("A at which the AOI brings PB to VDD/2", 1, "V"),
    "hand_current_pb": ("pull-up current into PB at PB = VDD/4", 1e6, "uA"),
    "hand_capacitance_pb": ("capacitance of PB", 1e15, "fF"),
}


def hand_check(corner, cells=CELLS, runs=RUNS):
    output = spice.run(hand_deck(corner, cells), Path(runs) / f"hand_{corner.name}")
    values = spice.read(output, required=HAND_NAMES)
    return {name: values[name] for name in HAND_NAMES}


def table(results):
    header = ("corner", "P width, CLK rise (ps)", "P width, CLK fall (ps)", "shortest write (ps)", "ratio")
    rows = [header]
    for name, result in results.items():
        if isinstance(result, Figures):
            rows.append((
                name,
                f"{result.width['rise'] * 1e12:.1f}",
                f"{result.width['fall'] * 1e12:.1f}",
                f"{result.shortest_write * 1e12:.1f}",
                f"{result.ratio:.3f}",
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
            values = hand_check(spice.CORNERS[name], args.cells, args.runs)
            for key, (text, scale, unit) in HAND_NAMES.items():
                print(f"{name}  {text}: {values[key] * scale:.3f} {unit}")
        return 0

    def one(name):
        print(f"{name}: running in {Path(args.runs) / name}", flush=True)
        began = time.monotonic()
        try:
            result = study(spice.CORNERS[name], args.cells, args.runs)
        except spice.SpiceError as error:
            print(f"{name}: {error}", flush=True)
            return error
        print(f"{name}: done in {time.monotonic() - began:.1f} s", flush=True)
        return result

    # run the corners side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = dict(zip(args.corners, pool.map(one, args.corners)))

    print()
    print(table(results))
    for name, result in results.items():
        if isinstance(result, Figures):
            edge, target = result.worst_case.split("_")
            print(f"{name}: the longest write is S {target} with the edges of the CLK {edge} pulse")
    if not all(isinstance(result, Figures) for result in results.values()):
        print("figures are missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
