"""Drawing helpers for row cells"""

import contextlib
import datetime
import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import tech
from .tech import RULES

R = RULES
STAMP = datetime.datetime(2000, 1, 1)


class DrawError(ValueError):
    pass


def on_grid(value):
    steps = value / tech.GRID
    return abs(steps - round(steps)) < 1e-6


def snap(value):
    """Round to the manufacturing grid, for values computed from rules."""
    return round(round(value / tech.GRID) * tech.GRID, 3)


@dataclass
class Stage:
    """Where Cell.inverter put its fingers: gate and drain x, drain and source li1 boxes, diffusion edges."""
    gates: list
    drains: list
    strips: list
    n_sources: list
    p_sources: list
    left: float
    right: float


class Cell:
    """A row cell drawn in um, one gdstk cell in the kit's layers."""

    def __init__(self, name, sites):
        if sites < 1 or int(sites) != sites:
            raise DrawError(f"{name}: a cell is a whole number of sites, not {sites}")
        self.name = name
        self.sites = int(sites)
        self.width = snap(self.sites * tech.SITE_WIDTH)
        self.height = tech.ROW_HEIGHT
        self.gds = gdstk.Cell(name)
        self.pins = {}
        self.shift = 0.0
        self.internal = set()

    @contextlib.contextmanager
    def part(self, x, internal=()):
        """Draw a part of a larger cell from x on; the pins named in internal become plain metal."""
        saved = self.shift, self.internal
        self.shift, self.internal = snap(self.shift + x), set(internal)
        try:
            yield self
        finally:
            self.shift, self.internal = saved

    @contextlib.contextmanager
    def half(self, names):
        """Draw one half of a mirror-symmetric cell; on leaving, add its image about the vertical centre line.

        names maps each pin of the half to the pin of its image (T to B). A pin not in names keeps its name,
        so a pin drawn across the centre line stays one pin.
        """
        polygons, labels = len(self.gds.polygons), len(self.gds.labels)
        pins = dict(self.pins)
        yield self
        centre = self.width / 2
        for polygon in self.gds.polygons[polygons:]:
            self.gds.add(polygon.copy().mirror((centre, 0), (centre, 1)))
        for label in self.gds.labels[labels:]:
            x, y = label.origin
            text = names.get(label.text, label.text)
            image = (snap(2 * centre - x), y)
            if text == label.text and abs(image[0] - x) < 1e-9:
                continue
            self.gds.add(gdstk.Label(text, image, layer=label.layer, texttype=label.texttype))
        for name, attributes in list(self.pins.items()):
            if name not in pins and name in names:
                self.pins.setdefault(names[name], dict(attributes))

    # Shapes

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in tech.LAYERS:
            raise DrawError(f"{self.name}: unknown layer {layer}")
        for value in (x0, y0, x1, y1):
            if not on_grid(value):
                raise DrawError(f"{self.name}: {layer} coordinate {value:g} is off the {tech.GRID} um grid")
        x0, x1 = sorted((snap(x0 + self.shift), snap(x1 + self.shift)))
        y0, y1 = sorted((y0, y1))
        least = tech.MIN_WIDTH.get(layer.split(".")[0], 0) if "." not in layer else 0
        if min(x1 - x0, y1 - y0) < least - 1e-9:
            raise DrawError(f"{self.name}: {layer} shape {x1 - x0:.3f} x {y1 - y0:.3f} at ({x0:g}, {y0:g}) is narrower than {least}")
        number, datatype = tech.LAYERS[layer]
        self.gds.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (snap(x0 - self.shift), y0, snap(x1 - self.shift), y1)

    def label(self, layer, text, x, y):
        number, datatype = tech.LAYERS[layer]
        self.gds.add(gdstk.Label(text, (snap(x + self.shift), y), layer=number, texttype=datatype))

    def pin(self, name, layer, x0, y0, x1, y1, use="SIGNAL", direction="INPUT"):
        """A pin shape on li1 or met1 over drawn metal of the same extent, with its label."""
        self.rect(layer, x0, y0, x1, y1)
        if name in self.internal:
            return
        self.rect(f"{layer}.pin", x0, y0, x1, y1)
        self.label(f"{layer}.label", name, snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        self.pins.setdefault(name, {"use": use, "direction": direction})

    # Row template

    def frame(self, wells=True):
        """Rails, N-well, implants, threshold implant and boundary of the row template."""
        width, height = self.width, self.height
        half = tech.RAIL_WIDTH / 2
        li_half = tech.RAIL_LI1_WIDTH / 2
        for name, y in (("VGND", 0.0), ("VPWR", height)):
            self.rect("met1", 0, y - half, width, y + half)
            self.rect("met1.pin", 0, y - half, width, y + half)
            self.rect("li1", 0, y - li_half, width, y + li_half)
            for x in tech.li1_tracks(width):
                self.square("mcon", x, y)
            self.label("met1.label", name, snap(width / 2), y)
            self.pins[name] = {"use": "GROUND" if name == "VGND" else "POWER", "direction": "INOUT"}
        if wells:
            self.rect("nwell", -tech.WELL_OVERHANG, tech.WELL_SPLIT, width + tech.WELL_OVERHANG, height + tech.WELL_OVERHANG)
            self.rect("nsdm", 0, -tech.IMPLANT_OVERHANG, width, tech.WELL_SPLIT)
            self.rect("psdm", 0, tech.WELL_SPLIT, width, height + tech.IMPLANT_OVERHANG)
            self.rect("hvtp", 0, tech.WELL_SPLIT, width, height)
            self.body_labels()
        self.rect("prBoundary", 0, 0, width, height)

    def body_labels(self):
        self.label("nwell.label", "VPB", snap(self.width / 2), snap(self.height - 0.2))
        self.label("pwell.label", "VNB", snap(self.width / 2), 0.2)
        self.pins["VPB"] = {"use": "POWER", "direction": "INOUT", "well": True}
        self.pins["VNB"] = {"use": "GROUND", "direction": "INOUT", "well": True}

    # Contacts

    def square(self, layer, x, y):
        """A contact cut of the rule's size centred at (x, y)."""
        half = R["licon.size"] / 2 if layer == "licon1" else R["mcon.size"] / 2
        return self.rect(layer, snap(x - half), snap(y - half), snap(x + half), snap(y + half))

    def contact_column(self, x, y0, y1, end=None):
        """Licons up a diffusion from y0 to y1, and the li1 strip over them: (li1 box, centres)."""
        size = R["licon.size"]
        end = R["licon.diff_enclosure_end"] if end is None else end
        centres = licon_centres(y0 + end, y1 - end)
        if not centres:
            raise DrawError(f"{self.name}: diffusion from {y0:g} to {y1:g} is too short for a contact at x {x:g}")
        for y in centres:
            self.square("licon1", x, y)
        over = R["li1.licon_enclosure_end"]
        box = self.rect("li1", snap(x - size / 2), snap(centres[0] - size / 2 - over), snap(x + size / 2), snap(centres[-1] + size / 2 + over))
        return box, centres

    def poly_contact(self, x, y, pad=None):
        """A licon on poly with npc, a poly pad and li1 over it. pad widens the poly in x: (left, right)."""
        half = R["licon.size"] / 2
        side, end = R["licon.poly_enclosure"], R["licon.poly_enclosure_end"]
        self.square("licon1", x, y)
        left, right = pad or (side, side)
        self.rect("poly", snap(x - half - left), snap(y - half - end), snap(x + half + right), snap(y + half + end))
        grow = R["npc.licon_enclosure"]
        self.rect("npc", snap(x - half - grow), snap(y - half - grow), snap(x + half + grow), snap(y + half + grow))
        over = R["li1.licon_enclosure_end"]
        return self.rect("li1", snap(x - half), snap(y - half - over), snap(x + half), snap(y + half + over))

    def mcon(self, x, y, horizontal=True):
        """An mcon and a met1 landing long in one direction; the li1 under it is the caller's."""
        half = R["mcon.size"] / 2
        self.square("mcon", x, y)
        side, end = R["met1.mcon_enclosure"], R["met1.mcon_enclosure_end"]
        if horizontal:
            self.rect("met1", snap(x - half - end), snap(y - half - side), snap(x + half + end), snap(y + half + side))
        else:
            self.rect("met1", snap(x - half - side), snap(y - half - end), snap(x + half + side), snap(y + half + end))

    # Devices

    def diffusion(self, x0, y0, x1, y1):
        return self.rect("diff", x0, y0, x1, y1)

    def gate(self, x, y0, y1, length=tech.L_MIN):
        """Vertical poly centred at x from y0 to y1."""
        return self.rect("poly", snap(x - length / 2), y0, snap(x + length / 2), y1)

    def devices(self, kind, x, pattern, width):
        """One diffusion of N or P devices from a stripe pattern, with its contact columns.

        Returns (contact li1 boxes, gates as (x, length), (bottom, top) of the diffusion).
        """
        items, left, right = stripe(x, pattern)
        if kind == "n":
            bottom, top = tech.NDIFF_BOTTOM, snap(tech.NDIFF_BOTTOM + width)
        elif kind == "p":
            bottom, top = snap(tech.PDIFF_TOP - width), tech.PDIFF_TOP
        else:
            raise DrawError(f"{self.name}: a device is n or p, not {kind}")
        self.diffusion(left, bottom, right, top)
        contacts = [self.contact_column(item[1], bottom, top)[0] for item in items if item[0] == "c"]
        gates = [(item[1], item[2]) for item in items if item[0] == "g"]
        return contacts, gates, (bottom, top)

    def to_rail(self, box, rail):
        """Join an li1 strip to the li1 of VGND or VPWR."""
        x0, y0, x1, y1 = box
        if rail == "VGND":
            return self.rect("li1", x0, 0, x1, y0)
        return self.rect("li1", x0, y1, x1, self.height)

    def inverter(self, x, count, n_width, p_width, output=None):
        """An inverter of count fingers packed on one N and one P diffusion, from a source column at x.

        The sources go to the rails, a poly bar joins the gates and li1 joins the drains across the middle of the
        row, drawn as pin shapes of output when it is given. Contact columns keep the least licon-to-gate space
        from the gates, a pitch tighter than that of Cell.devices.
        """
        if count < 1 or int(count) != count:
            raise DrawError(f"{self.name}: an inverter has a whole number of fingers, not {count}")
        check_band(self.name, "XMN", n_width)
        check_band(self.name, "XMP", p_width)
        reach = packed_reach()
        columns = [snap(x + 2 * index * reach) for index in range(int(count) + 1)]
        gates = [snap(column + reach) for column in columns[:-1]]
        side = snap(R["licon.size"] / 2 + R["licon.diff_enclosure"])
        left, right = snap(columns[0] - side), snap(columns[-1] + side)

        # draw diffusions and contacts, sources on the even columns
        n_bottom, n_top = tech.NDIFF_BOTTOM, snap(tech.NDIFF_BOTTOM + n_width)
        p_bottom, p_top = snap(tech.PDIFF_TOP - p_width), tech.PDIFF_TOP
        self.diffusion(left, n_bottom, right, n_top)
        self.diffusion(left, p_bottom, right, p_top)
        n_boxes = [self.contact_column(column, n_bottom, n_top)[0] for column in columns]
        p_boxes = [self.contact_column(column, p_bottom, p_top)[0] for column in columns]
        for box in n_boxes[::2]:
            self.to_rail(box, "VGND")
        for box in p_boxes[::2]:
            self.to_rail(box, "VPWR")

        # draw the gates and join them across the middle
        for gate in gates:
            self.gate(gate, snap(n_bottom - R["poly.endcap"]), snap(p_top + R["poly.endcap"]))
        half = tech.L_MIN / 2
        if len(gates) > 1:
            self.rect("poly", snap(gates[0] - half), snap(tech.POLY_CONTACT_Y - half),
                      snap(gates[-1] + half), snap(tech.POLY_CONTACT_Y + half))

        # join each N drain straight up to its P drain, then the drains to each other
        def wire(x0, y0, x1, y1):
            if output:
                self.pin(output, "li1", x0, y0, x1, y1, direction="OUTPUT")
            else:
                self.rect("li1", x0, y0, x1, y1)
            return (x0, y0, x1, y1)

        n_drains, p_drains = n_boxes[1::2], p_boxes[1::2]
        strips = [wire(n_box[0], n_box[1], p_box[2], p_box[3]) for n_box, p_box in zip(n_drains, p_drains)]
        if len(strips) > 1:
            half = R["li1.width"] / 2
            wire(strips[0][0], snap(tech.POLY_CONTACT_Y - half), strips[-1][2], snap(tech.POLY_CONTACT_Y + half))
        return Stage(gates, columns[1::2], strips, n_boxes[::2], p_boxes[::2], left, right)

    def input_pin(self, name, stage, x=None):
        """Pin name on li1 left of stage, over a poly contact at x that meets the stage's first gate.

        The pin covers the first li1 track and the contact, and runs up the middle of the row between the first
        source strips, across at least two met1 tracks. By default the contact's npc keeps half the npc space
        from the left edge.
        """
        half, space = R["licon.size"] / 2, R["li1.space"]
        if x is None:
            x = snap(R["npc.space"] / 2 + R["npc.licon_enclosure"] + half)
        gate_left = snap(stage.gates[0] - tech.L_MIN / 2)
        side = R["licon.poly_enclosure"]
        self.poly_contact(x, tech.POLY_CONTACT_Y, pad=(side, max(side, snap(gate_left - x - half))))
        track = tech.li1_tracks(self.width)[0]
        x0, x1 = snap(min(track, x) - half), snap(max(track, x) + half)
        if stage.drains[0] - half - x1 < space - 1e-9:
            raise DrawError(f"{self.name}: pin {name} ends at x {x1:g}, too close to the drain at {stage.drains[0]:g}")
        low, high = snap(stage.n_sources[0][3] + space), snap(stage.p_sources[0][1] - space)
        mcon = R["mcon.size"] / 2
        crossed = [track for track in tech.met1_tracks() if low + mcon <= track + 1e-9 and track + mcon <= high + 1e-9]
        if len(crossed) < 2:
            raise DrawError(f"{self.name}: the sources leave {name} only {low:g} to {high:g}, under two met1 tracks")
        self.pin(name, "li1", x0, low, x1, high)

    def drive(self, stage, load):
        """Join the drains of stage to the gates of load, over a poly contact on load's first source column."""
        half, space = R["licon.size"] / 2, R["li1.space"]
        x = snap(load.n_sources[0][0] + half)
        landing = snap(half + R["li1.licon_enclosure_end"])
        y = tech.POLY_CONTACT_Y
        if snap(x + half + space) > snap(load.drains[0] - half) + 1e-9:
            raise DrawError(f"{self.name}: the contact at x {x:g} crowds the drain at {load.drains[0]:g}")
        pad = snap(x - half - R["licon.poly_enclosure"])
        if pad - (stage.gates[-1] + tech.L_MIN / 2) < R["poly.space"] - 1e-9:
            raise DrawError(f"{self.name}: the contact at x {x:g} crowds the gate at {stage.gates[-1]:g}")
        span = (snap(stage.drains[-1] - half), snap(x + half))
        below = [box[3] for box in stage.n_sources + load.n_sources if box[0] < span[1] and box[2] > span[0]]
        above = [box[1] for box in stage.p_sources + load.p_sources if box[0] < span[1] and box[2] > span[0]]
        if any(top + space > y - landing + 1e-9 for top in below) or \
                any(y + landing + space > bottom + 1e-9 for bottom in above):
            raise DrawError(f"{self.name}: the source strips leave no room for the contact at x {x:g}")
        gate_left = snap(load.gates[0] - tech.L_MIN / 2)
        side = R["licon.poly_enclosure"]
        self.poly_contact(x, y, pad=(side, max(side, snap(gate_left - x - half))))
        strip = R["li1.width"] / 2
        self.rect("li1", snap(stage.drains[-1] - half), snap(y - strip), x, snap(y + strip))

    # Output

    def library(self):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.gds)
        return lib

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        # a fixed timestamp, so that an unchanged drawing writes the same bytes and nothing after it runs again
        self.library().write_gds(str(path), timestamp=STAMP)
        return path


def licon_centres(low, high):
    """Centres of as many licons as fit, at the least spacing, centred between low and high; [] where none fits."""
    size, space = R["licon.size"], R["licon.space"]
    room = high - low
    if room < size - 1e-9:
        return []
    count = int(math.floor((room - size) / (size + space) + 1e-9)) + 1
    start = snap(low + (room - count * size - (count - 1) * space) / 2)
    return [snap(start + size / 2 + index * (size + space)) for index in range(count)]


def packed_reach(length=tech.L_MIN):
    """Contact column centre to gate centre at the least licon-to-gate space, rounded up to the grid."""
    reach = R["licon.size"] / 2 + R["licon.gate_space"] + length / 2
    return snap(math.ceil(reach / tech.GRID - 1e-6) * tech.GRID)


def finger_width(owner, size, devices):
    """The one width of devices drawn as fingers of a diffusion at the shortest length."""
    missing = [device for device in devices if device not in size]
    if missing:
        raise DrawError(f"{owner}: the schematic lacks {', '.join(missing)}")
    widths = {snap(size[device][0]) for device in devices}
    if len(widths) > 1:
        raise DrawError(f"{owner}: {', '.join(devices)} are fingers of one diffusion, so they need one width")
    for device in devices:
        if abs(size[device][1] - tech.L_MIN) > 1e-9:
            raise DrawError(f"{owner}: {device} has l={size[device][1]:g}; its finger is drawn at l={tech.L_MIN}")
    return widths.pop()


def check_band(owner, device, width):
    """Raise unless an N (XMN...) or P (XMP...) device of this width fits its band of the row."""
    if device.startswith("XMN") and tech.NDIFF_BOTTOM + width > tech.NDIFF_TOP_MAX + 1e-9:
        raise DrawError(f"{owner}: {device} w={width:g} passes the N band limit of {tech.NDIFF_TOP_MAX - tech.NDIFF_BOTTOM:g} um")
    if device.startswith("XMP") and tech.PDIFF_TOP - width < tech.PDIFF_BOTTOM_MIN - 1e-9:
        raise DrawError(f"{owner}: {device} w={width:g} passes the P band limit of {tech.PDIFF_TOP - tech.PDIFF_BOTTOM_MIN:g} um")


def stripe(x, length_pattern):
    """x centres along a diffusion: a pattern of 'c' (contact column) and gate lengths.

    Returns (items, left edge, right edge) where items are ('c', x) or ('g', x, length).
    A contact and a gate are spaced by the licon-to-gate rule plus margin to keep a 0.48 um
    pitch at minimum length; two gates with no contact between them are spaced by the poly rule.
    """
    size = R["licon.size"]
    to_gate = R["licon.gate_space"] + 0.025
    items, position, previous = [], x, None
    for entry in length_pattern:
        if entry == "c":
            if previous is None:
                position = x
            elif previous[0] == "g":
                position = snap(previous[1] + previous[2] / 2 + to_gate + size / 2)
            else:
                raise DrawError("two contact columns in a row share one diffusion")
            previous = ("c", position)
        else:
            length = float(entry)
            if previous is None:
                raise DrawError("a diffusion starts with a contact column")
            if previous[0] == "c":
                position = snap(previous[1] + size / 2 + to_gate + length / 2)
            else:
                position = snap(previous[1] + previous[2] / 2 + R["poly.space"] + length / 2)
            previous = ("g", position, length)
        items.append(previous)
    if items[-1][0] != "c":
        raise DrawError("a diffusion ends with a contact column")
    left = snap(items[0][1] - size / 2 - R["licon.diff_enclosure"])
    right = snap(items[-1][1] + size / 2 + R["licon.diff_enclosure"])
    return items, left, right


def sizes(name, folder=None):
    """{device: (w, l)} of the MOS devices in the hand-written schematic cells/NAME.spice."""
    folder = Path(folder) if folder else Path(__file__).resolve().parent.parent / "cells"
    path = folder / f"{name}.spice"
    if not path.is_file():
        raise DrawError(f"no schematic of {name} at {path}")
    found, inside = {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("XM"):
            continue
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        try:
            found[words[0]] = (float(values["w"]), float(values["l"]))
        except (KeyError, ValueError):
            raise DrawError(f"{path}:{number}: a device needs numeric w and l: {line.strip()}") from None
    if not found:
        raise DrawError(f"{path} has no device of {name}")
    return found
