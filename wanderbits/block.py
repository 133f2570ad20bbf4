"""Tap reach of a placed block"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import tech

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = 0.05  # um between the points of a diffusion that are measured
ORIENTS = ("N", "S", "FN", "FS")


class BlockError(ValueError):
    pass


@dataclass
class Placed:
    name: str
    master: str
    x: float
    y: float
    orient: str


# Reading

def components(text):
    """Placed instances of a DEF's COMPONENTS section, and its database units a micron."""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise BlockError("the DEF gives no UNITS DISTANCE MICRONS")
    scale = int(units[1])
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.M | re.S)
    if not section:
        raise BlockError("the DEF has no COMPONENTS section")
    placed = []
    for statement in section[2].split(";"):
        words = statement.split()
        if not words:
            continue
        found = re.fullmatch(r"- (\S+) (\S+)(?: .*?)? \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)(?: .*)?",
                             " ".join(words))
        if not found:
            raise BlockError(f"unplaced or unread component: {' '.join(words)[:80]}")
        name, master, x, y, orient = found.groups()
        if orient not in ORIENTS:
            raise BlockError(f"{name} is placed {orient}; a row cell is N, S, FN or FS")
        placed.append(Placed(name, master, int(x) / scale, int(y) / scale, orient))
    if len(placed) != int(section[1]):
        raise BlockError(f"the DEF announces {section[1]} components and lists {len(placed)}")
    return placed


def cell_shapes(path, name):
    """(width, height, [(kind, box)]) of one cell's layout; kind is ndiff, pdiff, ptap or ntap."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no layout of {name} at {path}")
    cells = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
    if not cells:
        raise BlockError(f"{path} holds no cell {name}")
    shapes, boundary = [], None
    for polygon in cells[0].get_polygons():
        layer = (polygon.layer, polygon.datatype)
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
        low = (y0 + y1) / 2 < tech.WELL_SPLIT
        if layer == tech.LAYERS["prBoundary"]:
            boundary = box
        elif layer == tech.LAYERS["diff"]:
            shapes.append(("ndiff" if low else "pdiff", box))
        elif layer == tech.LAYERS["tap"]:
            shapes.append(("ptap" if low else "ntap", box))
    if boundary is None:
        raise BlockError(f"{name} has no boundary in {path}")
    return boundary[2] - boundary[0], boundary[3] - boundary[1], shapes


# Geometry

def place_box(box, width, height, instance):
    x0, y0, x1, y1 = box
    if instance.orient in ("FN", "S"):
        x0, x1 = width - x1, width - x0
    if instance.orient in ("FS", "S"):
        y0, y1 = height - y1, height - y0
    return (instance.x + x0, instance.y + y0, instance.x + x1, instance.y + y1)


def supply_y(height, instance):
    """Where the instance's VPWR rail lies, which names the N-well strip that its P diffusions sit in."""
    return instance.y + (0 if instance.orient in ("FS", "S") else height)


def to_box(x, y, box):
    x0, y0, x1, y1 = box
    return math.hypot(max(x0 - x, 0, x - x1), max(y0 - y, 0, y - y1))


def samples(box):
    x0, y0, x1, y1 = box
    columns = max(1, math.ceil((x1 - x0) / SAMPLE))
    rows = max(1, math.ceil((y1 - y0) / SAMPLE))
    return [(x0 + (x1 - x0) * i / columns, y0 + (y1 - y0) * j / rows)
            for i in range(columns + 1) for j in range(rows + 1)]


def reach(box, taps):
    """The largest distance from a point of the diffusion box to its nearest tap box."""
    if not taps:
        return math.inf
    return max(min(to_box(x, y, tap) for tap in taps) for x, y in samples(box))


def tap_reach(placed, layouts):
    """[(distance, instance, kind)] of every diffusion of the block, farthest first.

    A P diffusion needs a well tie in its own N-well strip, the strip between two rows that share a VPWR rail. An N
    diffusion sits in the substrate, which every substrate tie reaches."""
    diffusions, ntaps, ptaps = [], {}, []
    for instance in placed:
        if instance.master not in layouts:
            raise BlockError(f"no layout of {instance.master}, which {instance.name} places")
        width, height, shapes = layouts[instance.master]
        strip = round(supply_y(height, instance), 3)
        for kind, box in shapes:
            box = place_box(box, width, height, instance)
            if kind == "ntap":
                ntaps.setdefault(strip, []).append(box)
            elif kind == "ptap":
                ptaps.append(box)
            else:
                diffusions.append((instance.name, kind, strip, box))
    found = []
    for name, kind, strip, box in diffusions:
        taps = ntaps.get(strip, []) if kind == "pdiff" else ptaps
        found.append((reach(box, taps), name, kind))
    return sorted(found, key=lambda item: (-item[0], item[1], item[2]))


def check(def_path, gds_dir, limit=tech.TAP_DISTANCE):
    def_path = Path(def_path)
    if not def_path.is_file():
        raise BlockError(f"no DEF at {def_path}")
    placed = components(def_path.read_text())
    layouts = {master: cell_shapes(Path(gds_dir) / f"{master}.gds", master) for master in {p.master for p in placed}}
    found = tap_reach(placed, layouts)
    if not found:
        raise BlockError(f"{def_path} places no diffusion")
    return found, [item for item in found if item[0] > limit]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wanderbits.block")
    parser.add_argument("def_path", help="the placed block")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of the cell layouts")
    args = parser.parse_args(argv)
    try:
        found, far = check(args.def_path, args.gds)
    except (BlockError, OSError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    distance, name, kind = found[0]
    print(f"taps: {len(found)} diffusions; the farthest from a tap of its well is {kind} of {name} at {distance:.3f} um"
          f" (limit {tech.TAP_DISTANCE:g} um)")
    for distance, name, kind in far:
        print(f"taps: {kind} of {name} lies {distance:.3f} um from a tap of its well", file=sys.stderr)
    return 1 if far else 0


if __name__ == "__main__":
    sys.exit(main())
