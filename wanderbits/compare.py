"""Inverters, buffers and the flip-flop beside the kit's"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import characterise, liberty, spice

ROOT = spice.ROOT
CORNER = "tt_025C_1v80"
PAIRS = {
    "wb_inv_1": "sky130_fd_sc_hd__inv_1",
    "wb_inv_2": "sky130_fd_sc_hd__inv_2",
    "wb_inv_4": "sky130_fd_sc_hd__inv_4",
    "wb_buf_1": "sky130_fd_sc_hd__buf_1",
    "wb_buf_4": "sky130_fd_sc_hd__buf_4",
}
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
POINT = (2, 2)  # slew 0.15 ns, load 6 fF times the drive
OUT = ROOT / "build" / "compare"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
FLOP_JOBS = 3


class CompareError(ValueError):
    pass


def cell_of(name):
    cell = characterise.CELLS.get(name) or characterise.KIT.get(name)
    if cell is None or not cell.sense:
        raise CompareError(f"{name} is no one-input gate of the characteriser")
    return cell


def figures(data, name):
    """Delays, energy, input capacitance and leakage at the comparison point (ns, pJ, pF, nW)."""
    cell = cell_of(name)
    i, j = POINT
    try:
        table = data["tables"][f"{cell.output}:A:combinational"]
        pin = data["pins"]["A"]
        leakage = data["leakage"]
        found = {
            "slew": table["index_1"][i],
            "load": table["index_2"][j],
            "rise": table["cell_rise"][i][j],
            "fall": table["cell_fall"][i][j],
            "energy": (table["rise_power"][i][j] + table["fall_power"][i][j]) / 2,
            "capacitance": (pin["rise_capacitance"][characterise.CAPACITANCE_SLEW]
                            + pin["fall_capacitance"][characterise.CAPACITANCE_SLEW]) / 2,
            "leakage": sum(leakage.values()) / len(leakage),
        }
    except (KeyError, IndexError, TypeError, ZeroDivisionError) as error:
        raise CompareError(f"the result of {name} lacks {error}") from None
    return found


def pair(ours, kit):
    """One row: our figures, the kit's, and each ratio, at the same slew and load."""
    if (ours["slew"], ours["load"]) != (kit["slew"], kit["load"]):
        raise CompareError(f"the two cells were taken at {ours['slew']}/{ours['load']} and {kit['slew']}/{kit['load']}")
    return {name: (ours[name], kit[name], ours[name] / kit[name])
            for name in ("area", "rise", "fall", "energy", "capacitance")}


def table(rows):
    lines = ["| Cell | Kit cell | Area (um2) | Rise (ps) | Fall (ps) | Energy (fJ) | A (fF) |", "|---" * 7 + "|"]
    for ours, kit, row in rows:
        cells = [f"{row['area'][0]:.2f} / {row['area'][1]:.2f}"]
        for name, scale in (("rise", 1e3), ("fall", 1e3), ("energy", 1e3), ("capacitance", 1e3)):
            cells.append(f"{row[name][0] * scale:.1f} / {row[name][1] * scale:.1f} ({row[name][2]:.2f})")
        lines.append(f"| {ours} | {kit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def area(lef_path, name):
    width, height = liberty.size(lef_path, name)
    return width * height


def extract(names):
    subprocess.run(["signoff", "extract", "signoff/wb_cells.toml", *names], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)


def characterise_parts(tasks, jobs):
    """Characterise each (cell, part, corner) of `tasks` into OUT, `jobs` ngspice runs at a time."""
    def one(task):
        name, part, corner = task
        command = [sys.executable, "-m", "wanderbits.characterise", name, part, corner,
                   "--netlists", str(ROOT / "build" / "extracted"), "--out", str(OUT)]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    with ThreadPoolExecutor(jobs) as pool:
        for (name, part, corner), result in zip(tasks, pool.map(one, tasks)):
            print(result.stdout.strip(), flush=True)
            if result.returncode != 0:
                raise CompareError(f"characterisation of {name} {part} at {corner} failed: {result.stderr.strip()}")


def run_kit(names, jobs):
    """Extract the kit cells with signoff and characterise them as the project's cells are."""
    extract(names)
    characterise_parts([(name, "arcs", CORNER) for name in names], jobs)


def flop_tasks():
    """Every part of the kit's flip-flop at every corner, the searches first, since they take longest."""
    parts = sorted(characterise.KIT[FLOP].parts, key=lambda part: part == "leakage")
    return [(FLOP, part, corner) for part in parts for corner in spice.CORNERS]


def run_flop(jobs):
    """The extracted kit flip-flop's setup, hold and leakage at every corner, for the datasheet."""
    extract([FLOP])
    characterise_parts(flop_tasks(), jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wanderbits.compare")
    parser.add_argument("--flop", action="store_true",
                        help=f"characterise {FLOP} at every corner instead, for the datasheet")
    parser.add_argument("--jobs", type=int, help=f"parallel runs (default: one a core, {FLOP_JOBS} with --flop)")
    parser.add_argument("--results", default=str(characterise.RESULTS), help="the project's characterisation")
    parser.add_argument("--lef", default=str(ROOT / "build" / "views" / "lef"))
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if args.flop:
        try:
            run_flop(args.jobs or FLOP_JOBS)
        except (CompareError, subprocess.CalledProcessError, OSError) as error:
            print(f"compare: {error}", file=sys.stderr)
            return 1
        print(f"wrote the results of {FLOP} under {OUT}")
        return 0
    try:
        run_kit(list(PAIRS.values()), args.jobs or os.cpu_count())
        rows = []
        for ours, kit in PAIRS.items():
            mine = figures(liberty.load_results(args.results, CORNER, ours), ours)
            theirs = figures(liberty.load_results(OUT, CORNER, kit), kit)
            mine["area"] = area(Path(args.lef) / f"{ours}.lef", ours)
            theirs["area"] = area(KIT_LEF, kit)
            rows.append((ours, kit, pair(mine, theirs)))
    except (CompareError, liberty.LibertyError, subprocess.CalledProcessError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    text = table(rows)
    (OUT / "kit_tt.md").write_text(text)
    print(f"at {CORNER}, input slew 0.15 ns, 6 fF a unit of drive; ours / kit's (ratio)")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
