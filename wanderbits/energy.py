"""Where the energy goes"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import paper, spice
from .paper import (CLOCK_LOAD, DRIVER, FLOP, LOAD, MAX_STEP, PERIOD, SEED, WARMUP, Run, clock_source, crossings,
                    data_source, edge, exact, first_crossing, number, pwl, reading, say, stop, stored_bits,
                    stored_wrong, window)

GENERATOR = "wb_pulsegen_1"
LATCH = "wb_pulselatch_1"
CELLS = (DRIVER, GENERATOR, LATCH, FLOP)
FANOUTS = (1, 2, 4)

SUPPLIES = ("clock", "data", "generator", "latch")
PARTS = ("clock", "data", "generator", "latch", "load")
PART_NAMES = {
    "clock": "clock driver",
    "data": "data driver",
    "generator": "pulse generator",
    "latch": "latch",
    "load": "21 fF load",
}

EXTRACTED = paper.EXTRACTED
RUNS = spice.RUNS / "energy"
RESULTS = spice.ROOT / "build" / "energy"
WAVES = paper.WAVES


def shared_run(latches):
    return Run(f"shared_{latches}", GENERATOR, PERIOD, True, latches)


def detff_run():
    return Run("detff", FLOP, PERIOD, True)


def sequences(latches):
    """Stored bits of every latch, latch k on the seed SEED + k."""
    return [stored_bits(seed=SEED + index) for index in range(latches)]


def counted(bits):
    return len(bits) - len(WARMUP)


# deck

def body(run, bits, vdd):
    """One generator and its latches, each part of the stored bit on a supply of its own."""
    lines = [
        "* supplies: one source for each part",
        *(f"V{supply}_supply {supply}_supply 0 {{vdd}}" for supply in SUPPLIES),
        "",
        "* clock through an inverter driver; 3 fF after the driver",
        f"Vclock_in clock_in 0 {pwl(clock_source(run, len(bits[0]), vdd))}",
        f"Xclock_driver clock_in 0 0 clock_supply clock_supply clk {DRIVER}",
        f"Cclock clk 0 {number(CLOCK_LOAD)}",
        "",
        "* one pulse generator; P and PB reach the latches with no wire between",
        f"Xgenerator clk 0 0 generator_supply generator_supply p pb {GENERATOR}",
    ]
    for index, stored in enumerate(bits):
        lines += [
            "",
            f"* latch {index}: data driver, latch and load; the load's current is read through Vload_{index}",
            f"Vdata_in_{index} data_in_{index} 0 {pwl(data_source(run, stored, vdd))}",
            f"Xdata_driver_{index} data_in_{index} 0 0 data_supply data_supply d_{index} {DRIVER}",
            f"Xlatch_{index} d_{index} p pb 0 0 latch_supply latch_supply q_{index} {LATCH}",
            f"Vload_{index} q_{index} load_{index} 0",
            f"Cload_{index} load_{index} 0 {number(LOAD)}",
        ]
    return "\n".join(lines)


def wave_names(latches):
    names = ["v(clk)", "v(p)", "v(pb)"]
    for index in range(latches):
        names += [f"v(d_{index})", f"v(q_{index})"]
    return names


def control(run, bits, vdd):
    first, last = window(run, len(bits[0]))
    lines = [
        "set numdgt=12",
        f"tran 1p {exact(stop(run, len(bits[0])))} 0 {number(MAX_STEP)}",
    ]

    # charge from each supply, and into each load while it charges, over the window
    for supply in SUPPLIES:
        lines.append(f"meas tran charge_{supply} integ i(v{supply}_supply) from={exact(first)} to={exact(last)}")
    for index in range(len(bits)):
        lines += [
            f"let load_in_{index} = (i(vload_{index}) + abs(i(vload_{index}))) / 2",
            f"meas tran charge_load_{index} integ load_in_{index} from={exact(first)} to={exact(last)}",
        ]

    # Q of every latch at every stored bit, just before the next data change
    for index, stored in enumerate(bits):
        for bit in range(len(stored)):
            lines.append(f"meas tran level_{index}_{bit} find v(q_{index}) at={exact(reading(run, bit))}")

    # pins for pulse widths and clock-to-Q
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {' '.join(wave_names(len(bits)))}"]
    return "\n".join(lines)


def title(run, corner):
    rate = 1e-6 / run.period
    return f"energy bench: {GENERATOR} driving {run.latches} {LATCH} at {rate:g} MHz on both clock edges, {corner}"


def required(bits):
    names = [f"charge_{supply}" for supply in SUPPLIES]
    names += [f"charge_load_{index}" for index in range(len(bits))]
    names += [f"level_{index}_{bit}" for index, stored in enumerate(bits) for bit in range(len(stored))]
    return names


# figures of one run

@dataclass
class Shared:
    name: str
    latches: int
    bits: int  # counted stored bits of each latch
    energy: dict  # by part, J a stored bit
    errors: list  # wrong stored bits of each latch
    width: float  # shortest P pulse at half the supply, s
    delay: float  # worst clock-to-Q over every latch, s
    late: int  # changed bits whose Q does not cross half the supply before the read
    misses: list = field(default_factory=list)  # (latch, bit, level) of each wrong bit

    @property
    def total(self):
        return sum(self.energy[part] for part in PARTS)


def split(values, vdd, latches, bits):
    """Energy a stored bit by part, over latches x bits stored bits; each latch's supply less its load."""
    missing = [name for name in [f"charge_{supply}" for supply in SUPPLIES] +
               [f"charge_load_{index}" for index in range(latches)] if name not in values]
    if missing:
        raise spice.SpiceError(f"no {', '.join(missing)} measured")

    # supplies deliver negative current in ngspice's sense; the loads' is counted while they charge
    charge = {supply: -values[f"charge_{supply}"] for supply in SUPPLIES}
    charge["load"] = sum(values[f"charge_load_{index}"] for index in range(latches))
    charge["latch"] -= charge["load"]
    stored = latches * bits
    return {part: charge[part] * vdd / stored for part in PARTS}


def misses(values, bits, vdd):
    """Wrong stored bits as (latch, bit, level), judged as the paper bench judges them."""
    found = []
    for index, stored in enumerate(bits):
        for bit, level in enumerate(stored):
            name = f"level_{index}_{bit}"
            if name not in values:
                raise spice.SpiceError(f"no level read for stored bit {bit} of latch {index}")
            if stored_wrong(values[name], level, vdd):
                found.append((index, bit, values[name]))
    return found


def errors_by_latch(found, latches):
    counts = [0] * latches
    for index, _, _ in found:
        counts[index] += 1
    return counts


def pulse_widths(run, times, pulse, count, vdd):
    """Width of P at half the supply after every clock edge."""
    found = crossings(times, pulse, vdd / 2)
    widths = []
    for index in range(count):
        moment = edge(run, index)
        rise = first_crossing(found, "rise", moment - run.slot / 4, moment + run.slot / 2)
        fall = None if rise is None else first_crossing(found, "fall", rise, moment + run.slot / 2)
        if fall is None:
            raise spice.SpiceError(f"{run.name}: P makes no pulse after the clock edge at {moment * 1e9:.3f} ns")
        widths.append(fall - rise)
    return widths


def write_delays(run, times, clock, output, stored, vdd):
    """Clock-to-Q of every changed bit of one latch, and how many changed bits Q misses before the read."""
    clock_found = crossings(times, clock, vdd / 2)
    output_found = crossings(times, output, vdd / 2)
    delays, late = [], 0
    for index in range(1, len(stored)):
        moment = edge(run, index)
        way = "rise" if index % 2 == 0 else "fall"
        start = first_crossing(clock_found, way, moment - run.slot / 4, moment + run.slot / 4)
        if start is None:
            raise spice.SpiceError(f"{run.name}: CLK makes no {way} edge near {moment * 1e9:.3f} ns")
        if stored[index] == stored[index - 1]:
            continue
        found = first_crossing(output_found, "rise" if stored[index] else "fall", start, reading(run, index))
        if found is None:
            late += 1
        else:
            delays.append(found - start)
    return delays, late


def shared_result(run, bits, values, waves, vdd):
    found = misses(values, bits, vdd)
    energy = split(values, vdd, len(bits), counted(bits[0]))
    times = waves["time"]
    width = min(pulse_widths(run, times, waves["v(p)"], len(bits[0]), vdd))
    delays, late = [], 0
    for index, stored in enumerate(bits):
        more, missed = write_delays(run, times, waves["v(clk)"], waves[f"v(q_{index})"], stored, vdd)
        delays += more
        late += missed
    if not delays:
        raise spice.SpiceError(f"{run.name}: no latch writes a changed bit")
    return Shared(run.name, len(bits), counted(bits[0]), energy, errors_by_latch(found, len(bits)),
                  width, max(delays), late, found)


def simulate(run, corner, folder, deck_of):
    """One generator driving run.latches latches; deck_of(title, body, control) gives the whole deck."""
    bits = sequences(run.latches)
    text = deck_of(title(run, corner.name), body(run, bits, corner.vdd), control(run, bits, corner.vdd))
    output = spice.run(text, folder)
    values = spice.read(output, required(bits))
    waves = spice.read_waves(Path(folder) / WAVES, wave_names(len(bits)), stop(run, len(bits[0])))
    return shared_result(run, bits, values, waves, corner.vdd)


# the study at one corner

@dataclass
class Figures:
    corner: str
    detff: paper.Result
    shared: list  # Shared, by number of latches

    @property
    def split(self):
        """The run of one generator and one latch, which is wb_detff_1 in two cells."""
        for result in self.shared:
            if result.latches == 1:
                return result
        raise spice.SpiceError("no run of one generator with one latch")

    @property
    def difference(self):
        return self.split.total - self.detff.total


def deck_makers(corner, extracted=EXTRACTED):
    extracted = Path(extracted)
    paths = {name: extracted / f"{name}.spice" for name in CELLS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise spice.SpiceError(f"no extracted netlist at {', '.join(missing)}; run signoff extract on those cells")
    two = [paths[DRIVER], paths[GENERATOR], paths[LATCH]]
    one = [paths[DRIVER], paths[FLOP]]
    return (lambda title, body, control: spice.deck(title, corner, body, control, two),
            lambda title, body, control: spice.deck(title, corner, body, control, one))


def study(corner, runs=RUNS, extracted=EXTRACTED, jobs=3, fanouts=FANOUTS, note=say):
    """wb_detff_1 on the paper bench, and one generator driving each number of latches in fanouts."""
    shared_deck, detff_deck = deck_makers(corner, extracted)
    runs = Path(runs)

    # start the largest first, since it runs longest
    plan = [(shared_run(latches), shared_deck) for latches in sorted(fanouts, reverse=True)]
    plan.append((detff_run(), detff_deck))

    def one(item):
        run, deck_of = item
        folder = runs / corner.name / run.name
        note(f"{corner.name}: {run.name} in {folder}")
        began = time.monotonic()
        if run.cell == FLOP:
            result = paper.simulate(run, corner, folder, deck_of)
        else:
            result = simulate(run, corner, folder, deck_of)
        note(f"{corner.name}: {run.name} done in {time.monotonic() - began:.0f} s")
        return result

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, plan))
    shared = sorted(results[:-1], key=lambda result: result.latches)
    return Figures(corner.name, results[-1], shared)


# report

def fj(value):
    return f"{value * 1e15:.2f}"


def errors_text(result):
    if result.latches == 1:
        return str(sum(result.errors))
    return f"{sum(result.errors)} ({' '.join(str(count) for count in result.errors)})"


def table(figures):
    header = ("N", "fJ/bit", *PARTS, "P width ps", "clk-Q ps", "late", "errors")
    rows = [header]
    for result in figures.shared:
        rows.append((
            str(result.latches),
            fj(result.total),
            *(fj(result.energy[part]) for part in PARTS),
            f"{result.width * 1e12:.1f}",
            f"{result.delay * 1e12:.1f}",
            str(result.late),
            errors_text(result),
        ))
    sizes = [max(len(row[column]) for row in rows) for column in range(len(header))]
    lines = [f"{figures.corner}: one {GENERATOR} driving N {LATCH}, each latch with its own data driver, "
             f"sequence and 21 fF load; no wire between generator and latches; fJ a stored bit, all supplies "
             f"over N x {figures.shared[0].bits}"]
    lines += ["  " + "  ".join(cell.rjust(size) for cell, size in zip(row, sizes)) for row in rows]
    return lines


def split_lines(figures):
    result, detff = figures.split, figures.detff
    lines = [f"{figures.corner}: a stored bit of {GENERATOR} + {LATCH} joined as in {FLOP} "
             f"({result.name}, {result.bits} stored bits), fJ"]
    for part in PARTS:
        lines.append(f"  {PART_NAMES[part]:<16} {fj(result.energy[part]):>7}")
    lines.append(f"  {'sum':<16} {fj(result.total):>7}")
    detff_cell = detff.energy["cell"] - detff.energy["load"]
    lines.append(f"  {FLOP + ' total':<16} {fj(detff.total):>7}  on the same bench: clock driver "
                 f"{fj(detff.energy['clock'])}, data driver {fj(detff.energy['data'])}, cell less load "
                 f"{fj(detff_cell)}, load {fj(detff.energy['load'])}, errors {detff.errors}")
    share = figures.difference / detff.total * 100
    lines.append(f"  {'difference':<16} {fj(figures.difference):>7}  ({share:+.1f}%, two cells less one cell; "
                 f"the two cells have none of the one-cell layout's shared wiring)")
    two_cell = result.energy["generator"] + result.energy["latch"]
    lines.append(f"  {'cells':<16} {fj(two_cell):>7}  generator and latch, against {fj(detff_cell)} "
                 f"for {FLOP} less its load")
    return lines


def miss_lines(figures):
    lines = []
    for result in figures.shared:
        for index, bit, level in result.misses:
            lines.append(f"{figures.corner}: {result.name} latch {index} stored bit {bit} reads {level:.3f} V")
    for bit, level in figures.detff.misses:
        lines.append(f"{figures.corner}: detff stored bit {bit} reads {level:.3f} V")
    return lines


def save(figures, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{figures.corner}.json"
    split = figures.split
    data = {
        "corner": figures.corner,
        "split": {
            "run": split.name,
            "energy": split.energy,
            "total": split.total,
            "detff": {"energy": figures.detff.energy, "total": figures.detff.total, "errors": figures.detff.errors},
            "difference": figures.difference,
        },
        "shared": [dict(asdict(result), total=result.total) for result in figures.shared],
    }
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wanderbits.energy")
    parser.add_argument("--corner", default="tt_025C_1v80", choices=list(spice.CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--runs", default=str(RUNS), help="folder that holds the run folders")
    parser.add_argument("--out", default=str(RESULTS), help="folder for the figures of the corner")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs is at least 1")

    corner = spice.CORNERS[args.corner]
    began = time.monotonic()
    try:
        figures = study(corner, args.runs, args.extracted, args.jobs, note=lambda text: say(text, sys.stderr))
        lines = table(figures) + [""] + split_lines(figures)
    except (spice.SpiceError, ValueError) as error:
        say(f"{corner.name}: energy study failed: {error}", sys.stderr)
        return 1

    # print the table on stdout, each wrong bit on stderr
    for line in lines:
        say(line)
    for line in miss_lines(figures):
        say(line, sys.stderr)
    say(f"{corner.name}: wrote {save(figures, args.out)} in {time.monotonic() - began:.0f} s", sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
