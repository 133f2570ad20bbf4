"""Reference paper bench"""

import argparse
import json
import math
import os
import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import crosscheck, spice

RUNS = spice.RUNS / "paper"
FLOP = "wb_detff_1"
KIT = "sky130_fd_sc_hd__dfxtp_1"
DRIVER = "wb_inv_1"
CELLS = (DRIVER, FLOP, KIT)

# the paper's set-up: 21 fF on Q, 3 fF after the clock driver, 125 MHz, a quarter of the stored bits change
PERIOD = 8e-9
LOAD = 21e-15
CLOCK_LOAD = 3e-15
ACTIVITY = 0.25
BITS = 64
SEED = 125

# Two stored bits before the counted ones write both levels, so that every cell starts from a known state.
WARMUP = (1, 0)

# Q is read READ_LEAD before the next data change. The energy window of whole slots opens EARLY before
# the data change of the first counted bit. Sources ramp in RAMP; the drivers shape the edges at the pins.
READ_LEAD = 50e-12
EARLY = 0.25e-9
RAMP = 50e-12
MAX_STEP = 5e-12

# a stored level counts only within this share of the supply of its rail
RAIL = 0.1

WAVES = "waves.txt"


@dataclass(frozen=True)
class Run:
    """One cell in the bench: its clock, and whether it stores on both edges."""
    name: str
    cell: str
    period: float
    dual: bool
    latches: int = 0  # for a shared generator: wb_pulsegen_1 driving this many wb_pulselatch_1

    @property
    def slot(self):
        return self.period / 2 if self.dual else self.period


def runs():
    """The flip-flop at 125 MHz, and the kit cell at the same data rate and at the same clock."""
    return (
        Run("detff", FLOP, PERIOD, True),
        Run("dfxtp_rate", KIT, PERIOD / 2, False),
        Run("dfxtp_clock", KIT, PERIOD, False),
    )


# the stored bits

def sequence(bits=BITS, seed=SEED, activity=ACTIVITY):
    """Counted stored bits, after the warm-up; exactly `activity` of them differ from the bit before."""
    changes = round(activity * bits)
    flips = set(random.Random(seed).sample(range(bits), changes))
    stored, previous = [], WARMUP[-1]
    for index in range(bits):
        previous ^= index in flips
        stored.append(previous)
    return stored


def stored_bits(bits=BITS, seed=SEED):
    return list(WARMUP) + sequence(bits, seed)


def changes(values):
    return sum(1 for before, after in zip(values, values[1:]) if before != after)


# timing of a run: stored bit j is sampled at edge(j), with D stable for half a slot on either side

def edge(run, index):
    return run.slot * (index + 1)


def data_change(run, index):
    return edge(run, index) - run.slot / 2


def reading(run, index):
    return edge(run, index) + run.slot / 2 - READ_LEAD


def window(run, count):
    """Energy window: BITS whole slots, from just before the first counted bit's data change."""
    start = data_change(run, len(WARMUP)) - EARLY
    return start, start + (count - len(WARMUP)) * run.slot


def stop(run, count):
    return edge(run, count - 1) + run.slot / 2 + 0.1e-9


def number(value):
    return f"{value:.6g}"


def exact(value):
    return f"{value:.12g}"


def ramp(points, moment, before, after):
    points.append((moment - RAMP / 2, before))
    points.append((moment + RAMP / 2, after))


def clock_source(run, count, vdd):
    """PWL of the clock driver's input: the driver inverts, so its input starts high and CLK rises first."""
    points = [(0.0, vdd)]
    level = vdd
    for index in range(count):
        moment = edge(run, index)
        if run.dual:
            ramp(points, moment, level, vdd - level)
            level = vdd - level
        else:
            ramp(points, moment, vdd, 0.0)
            ramp(points, moment + run.slot / 2, 0.0, vdd)
    return points


def data_source(run, bits, vdd):
    """PWL of the data driver's input, the inverse of each stored bit from half a slot before its edge."""
    level = vdd * (1 - bits[0])
    points = [(0.0, level)]
    for index in range(1, len(bits)):
        wanted = vdd * (1 - bits[index])
        if wanted != level:
            ramp(points, data_change(run, index), level, wanted)
            level = wanted
    return points


def pwl(points):
    return "PWL(" + " ".join(f"{exact(moment)} {number(level)}" for moment, level in points) + ")"


# deck

def body(run, bits, vdd):
    """Drivers with supplies of their own, the cell under test and its load."""
    lines = [
        "* supplies: each driver and the cell draw from their own source",
        "Vclock_supply clock_supply 0 {vdd}",
        "Vdata_supply data_supply 0 {vdd}",
        "Vcell_supply cell_supply 0 {vdd}",
        "",
        "* clock and data through inverter drivers; 3 fF after the clock driver",
        f"Vclock_in clock_in 0 {pwl(clock_source(run, len(bits), vdd))}",
        f"Vdata_in data_in 0 {pwl(data_source(run, bits, vdd))}",
        f"Xclock_driver clock_in 0 0 clock_supply clock_supply clk {DRIVER}",
        f"Cclock clk 0 {number(CLOCK_LOAD)}",
        f"Xdata_driver data_in 0 0 data_supply data_supply d {DRIVER}",
        "",
        "* cell under test; the load's current is read through Vload",
        f"Xdut clk d 0 0 cell_supply cell_supply q {run.cell}",
        "Vload q load 0",
        f"Cload load 0 {number(LOAD)}",
    ]
    return "\n".join(lines)


SUPPLIES = ("clock", "data", "cell")


def control(run, bits, vdd, probes=()):
    first, last = window(run, len(bits))
    lines = [
        "set numdgt=12",
        f"tran 1p {exact(stop(run, len(bits)))} 0 {number(MAX_STEP)}",
    ]

    # charge from each supply, and into the load while it charges, over the window
    for supply in SUPPLIES:
        lines.append(f"meas tran charge_{supply} integ i(v{supply}_supply) from={exact(first)} to={exact(last)}")
    lines += [
        "let load_in = (i(vload) + abs(i(vload))) / 2",
        f"meas tran charge_load integ load_in from={exact(first)} to={exact(last)}",
    ]

    # Q of every stored bit just before the next data change
    for index in range(len(bits)):
        lines.append(f"meas tran level_{index} find v(q) at={exact(reading(run, index))}")

    # the pins and any inner nodes, for delays, activity and plots
    vectors = " ".join(["v(clk)", "v(d)", "v(q)", *probes])
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {vectors}"]
    return "\n".join(lines)


def title(run, corner):
    rate = 1e-6 / run.period
    edges = "both clock edges" if run.dual else "the rising clock edge"
    return f"paper bench: {run.cell} at {rate:g} MHz on {edges}, {corner}"


# figures of one run

@dataclass
class Result:
    name: str
    cell: str
    slot: float  # time a stored bit, s
    bits: int  # counted stored bits, for energy
    errors: int
    energy: dict  # by part, J a counted stored bit
    activity: float  # Q transitions a counted stored bit
    data_activity: float
    delays: dict  # clock-to-Q by "CLK edge, Q edge", worst over the run, s
    slews: dict  # 20-80% CLK slew at the pin by edge, mean over the run, s
    misses: list = field(default_factory=list)  # (bit, level) of each wrong bit

    @property
    def total(self):
        return sum(self.energy[part] for part in SUPPLIES)


def stored_wrong(level, bit, vdd, rail=RAIL):
    """A stored bit is wrong on the wrong side of half the supply, or not within `rail` of its own rail."""
    if bit not in (0, 1):
        raise ValueError(f"a stored bit is 0 or 1, not {bit!r}")
    if not math.isfinite(level):
        raise ValueError(f"stored level {level!r} is not a number")
    wrong_side = level <= vdd / 2 if bit else level >= vdd / 2

    # round both sides, so that a level exactly at the limit is judged alike at every supply
    off_rail = round(abs(level - bit * vdd), 9) > round(rail * vdd, 9)
    return wrong_side or off_rail


def slower(delays):
    """The slower of the clock-to-Q edges, as (key, delay)."""
    if not delays:
        raise spice.SpiceError("no clock-to-Q delay to compare")
    key = max(delays, key=delays.get)
    return key, delays[key]


def crossings(times, values, level):
    """Times at which a waveform crosses `level`, by linear interpolation, with the way it goes."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            moment = times[index - 1] + share * (times[index] - times[index - 1])
            found.append((moment, "rise" if after >= 0 else "fall"))
    return found


def first_crossing(found, way, start, end):
    for moment, direction in found:
        if start <= moment <= end and direction == way:
            return moment
    return None


def measure_waves(run, bits, waves, vdd):
    """Clock-to-Q of every changed bit, CLK slews, and the activity of Q and D in the energy window."""
    times = waves["time"]
    clock_half = crossings(times, waves["v(clk)"], vdd / 2)
    clock_low = crossings(times, waves["v(clk)"], 0.2 * vdd)
    clock_high = crossings(times, waves["v(clk)"], 0.8 * vdd)
    output = crossings(times, waves["v(q)"], vdd / 2)

    # each changed bit: the CLK edge at its pin, then Q's first crossing the right way before the read
    delays, slews = {}, {"rise": [], "fall": []}
    for index in range(len(bits)):
        clock_way = "rise" if not run.dual or index % 2 == 0 else "fall"
        moment = edge(run, index)
        clock = first_crossing(clock_half, clock_way, moment - run.slot / 4, moment + run.slot / 4)
        if clock is None:
            raise spice.SpiceError(f"{run.name}: CLK makes no {clock_way} edge near {moment * 1e9:.3f} ns")
        low = first_crossing(clock_low, clock_way, moment - run.slot / 4, moment + run.slot / 4)
        high = first_crossing(clock_high, clock_way, moment - run.slot / 4, moment + run.slot / 4)
        if low is None or high is None:
            raise spice.SpiceError(f"{run.name}: CLK does not swing from 20% to 80% near {moment * 1e9:.3f} ns")
        slews[clock_way].append(abs(high - low))
        if index == 0 or bits[index] == bits[index - 1]:
            continue
        way = "rise" if bits[index] else "fall"
        found = first_crossing(output, way, clock, reading(run, index))
        if found is None:
            continue
        key = f"{clock_way}_{way}"
        delays[key] = max(delays.get(key, 0.0), found - clock)

    # every pair of edges must show up, or the sequence does not exercise the cell
    wanted = [f"{clock}_{way}" for clock in (("rise", "fall") if run.dual else ("rise",)) for way in ("rise", "fall")]
    absent = [key for key in wanted if key not in delays]
    if absent:
        raise spice.SpiceError(f"{run.name}: no clock-to-Q delay measured for CLK/Q {', '.join(absent)}")

    first, last = window(run, len(bits))
    counted = len(bits) - len(WARMUP)
    inside = lambda found: sum(1 for moment, _ in found if first <= moment <= last)
    data = crossings(times, waves["v(d)"], vdd / 2)
    slew = {way: sum(values) / len(values) for way, values in slews.items() if values}
    return delays, slew, inside(output) / counted, inside(data) / counted


def result(run, bits, values, waves, vdd):
    """Figures of one run from its measurements and waveforms."""
    misses = []
    for index, bit in enumerate(bits):
        level = values.get(f"level_{index}")
        if level is None:
            raise spice.SpiceError(f"{run.name}: no level read for stored bit {index}")
        if stored_wrong(level, bit, vdd):
            misses.append((index, level))

    counted = len(bits) - len(WARMUP)
    energy = {}
    for part in (*SUPPLIES, "load"):
        name = f"charge_{part}"
        if name not in values:
            raise spice.SpiceError(f"{run.name}: no {name} measured")
        # supplies deliver negative current in ngspice's sense; the load's is counted while it charges
        charge = values[name] if part == "load" else -values[name]
        if charge <= 0:
            raise spice.SpiceError(f"{run.name}: {part} takes {charge:g} C over the window, not a positive charge")
        energy[part] = charge * vdd / counted
    delays, slews, activity, data_activity = measure_waves(run, bits, waves, vdd)
    return Result(run.name, run.cell, run.slot, counted, len(misses), energy, activity, data_activity, delays, slews, misses)


def required(bits):
    return [f"charge_{part}" for part in (*SUPPLIES, "load")] + [f"level_{index}" for index in range(len(bits))]


def simulate(run, corner, folder, deck_of, probes=()):
    """One run of the bench; deck_of(title, body, control) gives the whole deck."""
    bits = stored_bits()
    text = deck_of(title(run, corner.name), body(run, bits, corner.vdd), control(run, bits, corner.vdd, probes))
    output = spice.run(text, folder)
    values = spice.read(output, required(bits))
    waves = spice.read_waves(Path(folder) / WAVES, ["v(clk)", "v(d)", "v(q)", *probes], stop(run, len(bits)))
    return result(run, bits, values, waves, corner.vdd)


# comparisons

@dataclass
class Figures:
    corner: str
    flop: Result
    rate: Result  # the kit cell at the same data rate
    clock: Result  # the kit cell at the same clock

    @property
    def energy_ratio(self):
        return self.flop.total / self.rate.total

    @property
    def power_ratio(self):
        """Power of the flip-flop over the kit cell's at the same clock, as the paper compares."""
        return (self.flop.total / self.flop.slot) / (self.clock.total / self.clock.slot)

    @property
    def delay_ratio(self):
        return slower(self.flop.delays)[1] / slower(self.clock.delays)[1]


def figure_lines(figures, suffix=""):
    """The bench's figures as 'name = number'; the suffix marks the kit's SPICE netlist."""
    lines = []
    if not suffix:
        lines.append(f"detff_errors = {figures.flop.errors}")
        lines.append(f"dfxtp_errors = {figures.rate.errors + figures.clock.errors}")
        lines.append(f"energy_ratio = {figures.energy_ratio:.4f}")
        lines.append(f"delay_ratio = {figures.delay_ratio:.4f}")
    else:
        lines.append(f"dfxtp_errors{suffix} = {figures.rate.errors + figures.clock.errors}")
        lines.append(f"energy_ratio{suffix} = {figures.energy_ratio:.4f}")
        lines.append(f"delay_ratio{suffix} = {figures.delay_ratio:.4f}")
    lines.append(f"power_ratio_clock{suffix} = {figures.power_ratio:.4f}")
    for run in (figures.flop, figures.rate, figures.clock) if not suffix else (figures.rate, figures.clock):
        lines.append(f"{run.name}{suffix}_energy_fj = {run.total * 1e15:.3f}")
        lines.append(f"{run.name}{suffix}_power_uw = {run.total / run.slot * 1e6:.3f}")
        lines.append(f"{run.name}{suffix}_activity = {run.activity:.4f}")
        for key in sorted(run.delays):
            lines.append(f"{run.name}{suffix}_clk_{key.replace('_', '_q_')}_ps = {run.delays[key] * 1e12:.2f}")
    return lines


def kit_netlist():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise spice.SpiceError(f"no kit SPICE netlist at {path}")
    return path


def subcircuit(text, name):
    """One .subckt of a netlist's text, through its .ends."""
    found = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*$", text, re.I | re.M | re.S)
    if found is None:
        raise spice.SpiceError(f"the netlist holds no .subckt {name}")
    return found.group(0) + "\n"


def drivers_only(netlist, folder):
    """The drivers from signoff's netlist alone, so that the kit's SPICE netlist can bring its own cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "drivers.spice"
    path.write_text(subcircuit(Path(netlist).read_text(), DRIVER))
    return path


# clock-to-Q against the Liberty file, at the slews the driver gives and the bench's load

LIBERTY = spice.ROOT / "lib"
LIBERTY_TOLERANCE = 0.05
ARCS = {"rise": "rising_edge", "fall": "falling_edge"}
TABLES = {"rise": "cell_rise", "fall": "cell_fall"}


def liberty_delays(library, slews, load=LOAD, cell=FLOP):
    """Clock-to-Q of each CLK and Q edge from the cell's tables, by "CLK edge_Q edge"."""
    pin = library.cell(cell).find("pin", "Q")
    delays = {}
    for clock, timing_type in ARCS.items():
        if clock not in slews:
            raise spice.SpiceError(f"no CLK {clock} slew to look up the {timing_type} arc with")
        timing = pin.find("timing", related_pin="CLK", timing_type=timing_type)
        for way, name in TABLES.items():
            table = library.table(timing, name, ("input_net_transition", "total_output_net_capacitance"))
            value = table.interpolate(slews[clock] / library.time, load / library.capacitance)
            delays[f"{clock}_{way}"] = value * library.time
    return delays


def liberty_misses(measured, predicted, tolerance=LIBERTY_TOLERANCE):
    """Edges whose measured clock-to-Q is off the Liberty delay by more than `tolerance` of it."""
    absent = sorted(set(predicted) - set(measured))
    if absent:
        raise spice.SpiceError(f"no measured clock-to-Q for {', '.join(absent)}")
    return [key for key in sorted(predicted) if abs(measured[key] / predicted[key] - 1) > tolerance]


def liberty_lines(measured, predicted):
    lines = []
    for key in sorted(predicted):
        name = key.replace("_", "_q_")
        lines.append(f"detff_liberty_clk_{name}_ps = {predicted[key] * 1e12:.2f}")
        lines.append(f"detff_liberty_clk_{name}_ratio = {measured[key] / predicted[key]:.4f}")
    return lines


def against_liberty(figures, folder=LIBERTY):
    """Lines comparing the flip-flop's clock-to-Q with its Liberty file; a miss past the tolerance fails."""
    path = Path(folder) / f"wb_{figures.corner}.lib"
    try:
        library = crosscheck.Library.read(path)
        predicted = liberty_delays(library, figures.flop.slews)
    except crosscheck.LibertyError as error:
        raise spice.SpiceError(f"{path}: {error}") from None
    misses = liberty_misses(figures.flop.delays, predicted)
    if misses:
        shown = ", ".join(f"CLK {key.replace('_', ' to Q ')} {figures.flop.delays[key] * 1e12:.1f} ps against "
                          f"{predicted[key] * 1e12:.1f} ps" for key in misses)
        raise spice.SpiceError(f"clock-to-Q off the Liberty delay by more than {LIBERTY_TOLERANCE:.0%}: {shown}")
    return liberty_lines(figures.flop.delays, predicted)


# the bench at one corner

def bench(corner, folder, extracted, kit, jobs=None, note=print):
    """The three runs on the extracted cells, and the kit cell's two again on the kit's SPICE netlist.

    extracted and kit are deck_of(title, body, control) functions for the two sets of netlists."""
    folder = Path(folder)
    plan = [(run, extracted, folder / run.name) for run in runs()]
    plan += [(run, kit, folder / f"{run.name}_spice") for run in runs() if run.cell == KIT]
    jobs = jobs or min(len(plan), os.cpu_count() or 1)

    def one(item):
        run, deck_of, where = item
        note(f"{corner.name}: {run.name} in {where}")
        return simulate(run, corner, where, deck_of)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        flop, rate, clock, rate_spice, clock_spice = pool.map(one, plan)
    return Figures(corner.name, flop, rate, clock), Figures(corner.name, flop, rate_spice, clock_spice)


def signoff_main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        setup = spice.signoff_setup(environment, CELLS, "paper")
        drivers = drivers_only(setup.netlist, setup.folder)
        kit = kit_netlist()
        extracted = lambda title, body, control: spice.signoff_deck(title, setup, body, control)
        spice_netlist = lambda title, body, control: spice.signoff_deck(title, setup, body, control, [drivers, kit])
        figures, listed = bench(setup.corner, setup.folder, extracted, spice_netlist,
                                note=lambda text: say(text, sys.stderr))
        lines = figure_lines(figures) + figure_lines(listed, "_spice") + against_liberty(figures)
    except (spice.SpiceError, ValueError) as error:
        say(f"paper bench failed: {error}", sys.stderr)
        return 1

    # figures on stdout, each wrong bit on stderr
    for line in lines:
        print(line, flush=True)
    runs_shown = [("", figures.flop), ("", figures.rate), ("", figures.clock), ("_spice", listed.rate),
                  ("_spice", listed.clock)]
    for suffix, result in runs_shown:
        for index, level in result.misses:
            say(f"{setup.corner.name}: {result.name}{suffix} stored bit {index} reads {level:.3f} V", sys.stderr)
    return 0


def say(text, stream=None):
    # one write a line, so that the lines of parallel runs do not interleave
    stream = sys.stdout if stream is None else stream
    stream.write(text + "\n")
    stream.flush()


# the project's own run, on the netlists of signoff extract

EXTRACTED = spice.ROOT / "build" / "extracted"
RESULTS = spice.ROOT / "build" / "paper"


def own_decks(corner, folder, extracted=EXTRACTED):
    """Deck makers on the extracted cells and on the kit's SPICE netlist, with the kit's section models."""
    extracted = Path(extracted)
    cells = [extracted / f"{name}.spice" for name in CELLS]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise spice.SpiceError(f"no extracted netlist at {', '.join(missing)}; run make paper")
    kit = [cells[0], kit_netlist()]
    return (lambda title, body, control: spice.deck(title, corner, body, control, cells),
            lambda title, body, control: spice.deck(title, corner, body, control, kit))


def save(figures, listed, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{figures.corner}.json"
    data = {"extracted": asdict(figures), "spice": asdict(listed)}
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wanderbits.paper")
    parser.add_argument("--corners", nargs="+", default=list(spice.CORNERS), choices=list(spice.CORNERS))
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--runs", default=str(RUNS), help="folder that holds the run folders")
    parser.add_argument("--out", default=str(RESULTS), help="folder for the figures of each corner")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    failed = 0
    for name in args.corners:
        corner = spice.CORNERS[name]
        try:
            extracted, listed = own_decks(corner, args.runs, args.extracted)
            figures, kit = bench(corner, Path(args.runs) / name, extracted, listed, jobs=args.jobs, note=say)
        except spice.SpiceError as error:
            say(f"{name}: paper bench failed: {error}")
            failed += 1
            continue
        try:
            lines = figure_lines(figures) + figure_lines(kit, "_spice") + against_liberty(figures)
        except spice.SpiceError as error:
            say(f"{name}: paper bench failed: {error}")
            failed += 1
            continue
        for line in lines:
            say(f"{name}: {line}")
        say(f"{name}: wrote {save(figures, kit, args.out)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
