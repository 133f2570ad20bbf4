"""Datasheet of the flip-flop beside the kit's"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

from . import characterise, compare, crosscheck, liberty, paper, pulse, spice

OUT = spice.ROOT / "build" / "doc"
RUNS = spice.RUNS / "datasheet"
ENERGY = spice.ROOT / "build" / "energy"
KIT_RESULTS = compare.OUT
KIT_CONSTRAINTS = ("setup_rising", "hold_rising")

# setup and hold are quoted at this CLK and D transition (s), between the grid points of both libraries
REFERENCE_SLEW = 0.1e-9

# the first stored bits of the bench, drawn in the waveform plot
DRAWN_BITS = 12
PROBES = ("v(xdut.p)", "v(xdut.pb)", "v(xdut.xl_s)")


def kit_liberty(corner):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / os.environ.get("PDK", "sky130A") / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"


def constraints(library, cell, slew=REFERENCE_SLEW):
    """Setup and hold of each clock edge, the larger of D rising and falling, by "setup_rising" and so on."""
    pin = library.cell(cell).find("pin", "D")
    found = {}
    for timing in pin.groups:
        if timing.kind != "timing":
            continue
        kind = timing.attribute("timing_type")
        values = []
        for name in ("rise_constraint", "fall_constraint"):
            table = library.table(timing, name, ("related_pin_transition", "constrained_pin_transition"))
            values.append(table.interpolate(slew / library.time, slew / library.time) * library.time)
        found[kind] = max(values)
    return found


def liberty_figures(path, cell):
    library = crosscheck.Library.read(path)
    group = library.cell(cell)
    return {
        "area": group.number("area"),
        "leakage": group.number("cell_leakage_power") * library.power,
        "constraints": constraints(library, cell),
    }


def finite(values):
    """A list of finite numbers, or ValueError."""
    if not isinstance(values, list) or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            for value in values):
        raise ValueError(f"{values!r} is not a list of numbers")
    return values


def characterised_figures(corner, results=KIT_RESULTS, slew=REFERENCE_SLEW):
    """Setup, hold and leakage of the extracted kit flip-flop, characterised as wb_detff_1 is (s, W).

    Setup and hold are read at `slew` as from a Liberty file, the larger of D rising and falling, and the
    leakage is the mean of the states, as cell_leakage_power is."""
    try:
        data = liberty.load_results(results, corner, paper.KIT)
    except liberty.LibertyError as error:
        raise spice.SpiceError(f"{error}; run python -m wanderbits.compare --flop") from None
    where = f"the characterisation of {paper.KIT} at {corner} under {results}"

    # setup and hold of the rising edge
    found = {"constraints": {}}
    try:
        for key in KIT_CONSTRAINTS:
            entry = data["constraints"][key]
            values = []
            for name in ("rise_constraint", "fall_constraint"):
                table = crosscheck.Table(finite(entry["index_1"]), finite(entry["index_2"]),
                                         [finite(row) for row in entry[name]])
                for index in (table.index_1, table.index_2):
                    if len(index) < 2 or any(low >= high for low, high in zip(index, index[1:])):
                        raise ValueError(f"{key} has the index {index}, not two or more rising values")
                if len(table.values) != len(table.index_1) or any(len(row) != len(table.index_2)
                                                                   for row in table.values):
                    raise ValueError(f"{key} {name} is not {len(table.index_1)} x {len(table.index_2)}")
                values.append(table.interpolate(slew * 1e9, slew * 1e9) * 1e-9)
            found["constraints"][key] = max(values)

        # leakage in every state that the plan takes
        cell = characterise.KIT[paper.KIT]
        states = {run.meta["state"] for run in characterise.plan(cell, "leakage", spice.CORNERS[corner].vdd)}
        leakage = data["leakage"]
        if set(leakage) != states:
            raise ValueError(f"leakage states {', '.join(sorted(set(leakage) ^ states))} differ from the plan's")
        ordered = sorted(states)
        powers = {state: value * 1e-9 for state, value in zip(ordered, finite([leakage[state] for state in ordered]))}
        if min(powers.values()) <= 0:
            raise ValueError("a leakage is not positive")
    except KeyError as error:
        raise spice.SpiceError(f"{where} has no {error}") from None
    except (TypeError, ValueError, crosscheck.LibertyError) as error:
        raise spice.SpiceError(f"{where} is unreadable: {error}") from None
    found["states"] = powers
    found["leakage"] = sum(powers.values()) / len(powers)
    return found


def bench_figures(corner, folder=paper.RESULTS):
    path = Path(folder) / f"{corner}.json"
    if not path.is_file():
        raise spice.SpiceError(f"no bench figures at {path}; run make paper")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise spice.SpiceError(f"{path}: {error}") from None


def pulse_widths(corner, extracted=paper.EXTRACTED, runs=RUNS):
    """The generator's pulse widths at the latch, from the pulse bench on the extracted cells."""
    result = pulse.measure(spice.CORNERS[corner], Path(runs) / "pulse" / corner, cells=extracted, note=lambda _: None)
    return result.width


def ps(value):
    return f"{value * 1e12:.0f}"


def rows(corner, bench, ours, kit, published, widths):
    """Rows of the datasheet table of one corner: figure, wb_detff_1, the extracted kit cell, its SPICE netlist.

    `kit` holds the figures that the characterisation took on the extracted kit cell, and `published` those of
    the kit's own Liberty file, which the table gives too."""
    flop, rate, listed = bench["extracted"]["flop"], bench["extracted"]["rate"], bench["spice"]["rate"]
    dash = "--"
    table = []
    for clock in ("rise", "fall"):
        for way in ("rise", "fall"):
            key = f"{clock}_{way}"
            kit_cells = [ps(run["delays"][key]) if key in run["delays"] else dash for run in (rate, listed)]
            table.append([f"CLK {clock} to Q {way} (ps)", ps(flop["delays"][key]), *kit_cells, "bench"])
    for kind in ("setup", "hold"):
        for edge in ("rising", "falling"):
            key = f"{kind}_{edge}"
            theirs = ps(kit["constraints"][key]) if key in kit["constraints"] else dash
            table.append([f"{kind}, {edge} edge (ps)", ps(ours["constraints"][key]), theirs, dash, "characterisation"])
            if key in published["constraints"]:
                quoted = ps(published["constraints"][key])
                table.append([f"{kind}, {edge} edge, kit Liberty (ps)", dash, quoted, quoted, "kit Liberty"])
    energy = [sum(run["energy"][part] for part in paper.SUPPLIES) for run in (flop, rate, listed)]
    table.append(["energy a stored bit (fJ)", *[f"{value * 1e15:.1f}" for value in energy], "bench"])
    power = [energy[0] / flop["slot"]] + [value / bench["extracted"]["clock"]["slot"] for value in energy[1:]]
    table.append(["power at 125 MHz (uW)", *[f"{value * 1e6:.2f}" for value in power], "bench"])
    table.append(["leakage (pW)", f"{ours['leakage'] * 1e12:.1f}", f"{kit['leakage'] * 1e12:.1f}", dash,
                  "characterisation"])
    quoted = f"{published['leakage'] * 1e12:.1f}"
    table.append(["leakage, kit Liberty (pW)", dash, quoted, quoted, "kit Liberty"])
    table.append(["pulse width, rise / fall (ps)", f"{ps(widths['rise'])} / {ps(widths['fall'])}", dash, dash,
                  "pulse bench"])
    table.append(["area (um2)", f"{ours['area']:.2f}", f"{published['area']:.2f}", f"{published['area']:.2f}",
                  "Liberty"])
    return table


def list_table(caption, header, table):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header, *table]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def tables(corners, extracted=paper.EXTRACTED, kit_results=KIT_RESULTS):
    header = ["Figure", "wb_detff_1", "dfxtp_1, extracted", "dfxtp_1, SPICE netlist", "Source"]
    parts = []
    for corner in corners:
        kit = characterised_figures(corner, kit_results)
        ours = liberty_figures(paper.LIBERTY / f"wb_{corner}.lib", paper.FLOP)
        published = liberty_figures(kit_liberty(corner), paper.KIT)
        widths = pulse_widths(corner, extracted)
        parts.append(list_table(corner, header, rows(corner, bench_figures(corner), ours, kit, published, widths)))
    return "\n\n".join(parts)


# plots

def waves(corner, extracted=paper.EXTRACTED, runs=RUNS):
    """The flip-flop's bench with P, PB and S probed, for the waveform plot."""
    extracted_decks, _ = paper.own_decks(corner, runs, extracted)
    run = paper.runs()[0]
    folder = Path(runs) / corner.name / "waves"
    paper.simulate(run, corner, folder, extracted_decks, PROBES)
    names = ["v(clk)", "v(d)", "v(q)", *PROBES]
    return run, spice.read_waves(folder / paper.WAVES, names)


def plot_waves(corner, out, extracted=paper.EXTRACTED, runs=RUNS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, found = waves(corner, extracted, runs)
    end = paper.edge(run, DRAWN_BITS) - run.slot / 2
    shown = [index for index, moment in enumerate(found["time"]) if moment <= end]
    times = [found["time"][index] * 1e9 for index in shown]
    traces = (("CLK", "v(clk)"), ("D", "v(d)"), ("P", "v(xdut.p)"), ("S", "v(xdut.xl_s)"), ("Q", "v(q)"))
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(9, 7))
    for axis, (label, name) in zip(axes, traces):
        axis.plot(times, [found[name][index] for index in shown], linewidth=0.9)
        axis.set_ylabel(f"{label} (V)")
        axis.set_ylim(-0.3, corner.vdd + 0.3)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"wb_detff_1 in the paper bench, 125 MHz, {corner.name}")
    return save(plt, figure, Path(out) / f"detff_waves_{corner.name}.png")


def plot_energy(corner, out, results=ENERGY):
    """Energy a stored bit by part, against the number of latches that one generator drives."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(results) / f"{corner.name}.json"
    if not path.is_file():
        raise spice.SpiceError(f"no energy study at {path}; run python3 -m wanderbits.energy")
    try:
        shared = json.loads(path.read_text())["shared"]
        parts = list(shared[0]["energy"])
        labels = [str(entry["latches"]) for entry in shared]
        stacks = {part: [entry["energy"][part] * 1e15 for entry in shared] for part in parts}
    except (json.JSONDecodeError, KeyError, IndexError, TypeError) as error:
        raise spice.SpiceError(f"{path}: unreadable energy study ({error})") from None

    figure, axis = plt.subplots(figsize=(6, 4.5))
    bottom = [0.0] * len(labels)
    for part in parts:
        axis.bar(labels, stacks[part], bottom=bottom, label=part)
        bottom = [low + value for low, value in zip(bottom, stacks[part])]
    axis.set_xlabel("wb_pulselatch_1 on one wb_pulsegen_1")
    axis.set_ylabel("energy a stored bit (fJ)")
    axis.set_title(f"Where the energy goes, {corner.name}")
    axis.legend()
    axis.grid(axis="y", alpha=0.3)
    return save(plt, figure, Path(out) / f"detff_energy_{corner.name}.png")


def save(plt, figure, path):
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wanderbits.datasheet")
    parser.add_argument("what", choices=("tables", "plots"))
    parser.add_argument("--corners", nargs="+", default=list(spice.CORNERS), choices=list(spice.CORNERS))
    parser.add_argument("--extracted", default=str(paper.EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--out", default=str(OUT), help="folder of the plots")
    parser.add_argument("--kit-results", default=str(KIT_RESULTS),
                        help=f"folder of the characterisation of {paper.KIT} (python -m wanderbits.compare --flop)")
    args = parser.parse_args(argv)
    try:
        if args.what == "tables":
            print(tables(args.corners, args.extracted, args.kit_results))
        else:
            for name in args.corners:
                print(f"wrote {plot_waves(spice.CORNERS[name], args.out, args.extracted)}")
                print(f"wrote {plot_energy(spice.CORNERS[name], args.out)}")
    except (spice.SpiceError, crosscheck.LibertyError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
