"""wb_pufbit_1 layout tests"""

import re

import gdstk
import pytest

from wanderbits import build, tech
from wanderbits.draw import Cell, DrawError

CELL = build.load("wb_pufbit_1")
SCHEMATIC = (build.ROOT / "cells" / "wb_pufbit_1.spice").read_text()
NAND_N = ("XMN0", "XMN1", "XMN2", "XMN3")
NAND_P = ("XMP0", "XMP1", "XMP2", "XMP3")


def schematic(folder, **widths):
    """Write the schematic into folder with the w of some devices replaced, and return the folder."""
    text = SCHEMATIC
    for device, width in widths.items():
        text, count = re.subn(rf"^({device} .*?\bw=)\S+", rf"\g<1>{width}", text, flags=re.M)
        assert count == 1, f"no line of {device} in the schematic"
    (folder / "wb_pufbit_1.spice").write_text(text)
    return folder


def boxes(cell, layer):
    number, datatype = tech.LAYERS[layer]
    return [polygon.bounding_box() for polygon in cell.gds.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def region(cell, layer):
    number, datatype = tech.LAYERS[layer]
    shapes = [polygon for polygon in cell.gds.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    return gdstk.boolean(shapes, [], "or", layer=number, datatype=datatype)


# Outline and pins

def test_pufbit_odd_sites_centre_on_track():
    cell = CELL.draw()
    print(f"wb_pufbit_1 is {cell.sites} sites, {cell.width} um")
    assert cell.sites % 2 == 1
    assert round(cell.width / 2, 3) in tech.li1_tracks(cell.width)


@pytest.mark.parametrize("name", ["T", "B", "R"])
def test_pufbit_pin_on_track_across_two_met1_tracks(name):
    cell = CELL.draw()
    [label] = [item for item in cell.gds.labels if item.text == name]
    [((x0, y0), (x1, y1))] = [box for box in boxes(cell, "li1.pin")
                              if box[0][0] <= label.origin[0] <= box[1][0] and box[0][1] <= label.origin[1] <= box[1][1]]
    half = tech.RULES["li1.width"] / 2
    on = [x for x in tech.li1_tracks(cell.width) if x0 <= x - half + 1e-9 and x + half <= x1 + 1e-9]
    mcon = tech.RULES["mcon.size"] / 2
    crossed = [y for y in tech.met1_tracks() if y0 <= y - mcon + 1e-9 and y + mcon <= y1 + 1e-9]
    print(f"{name}: li1 track {on}, met1 tracks {crossed}")
    assert len(on) == 1 and len(crossed) >= 2


def test_pufbit_t_and_b_at_mirror_places():
    cell = CELL.draw()
    places = {label.text: label.origin for label in cell.gds.labels if label.text in ("T", "B")}
    assert round(places["T"][0] + places["B"][0], 3) == cell.width
    assert places["T"][1] == places["B"][1]


def test_pufbit_met1_only_in_rails():
    cell = CELL.draw()
    half = tech.RAIL_WIDTH / 2
    for (x0, y0), (x1, y1) in boxes(cell, "met1"):
        assert round(y1 - y0, 3) == tech.RAIL_WIDTH and (abs(y0 + half) < 1e-9 or abs(y1 - cell.height - half) < 1e-9)


# Symmetry

@pytest.mark.parametrize("layer", ["diff", "poly", "licon1", "li1", "npc"])
def test_pufbit_core_mirrored_but_crossing_and_ends(layer):
    cell = CELL.draw()
    widths = CELL.read_sizes()
    y = CELL.rows(*CELL.bands(widths))
    shapes = region(cell, layer)
    images = [polygon.copy().mirror((cell.width / 2, 0), (cell.width / 2, 1)) for polygon in shapes]
    differ = gdstk.boolean(shapes, images, "xor")
    print(f"{layer}: {len(differ)} pieces differ from their image")

    # allow the dummy load and its image, and the crossing with its trim stub
    end = CELL.image(CELL.C_SUPPLY) - CELL.DIFF_SIDE
    crossing = (CELL.WALL - CELL.HALF, CELL.image(CELL.WALL) + CELL.HALF, y["low"] - CELL.NPC,
                y["high"] + CELL.HALF + CELL.TRIM)
    for polygon in differ:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        at_end = x0 >= end - 1e-9 or x1 <= CELL.image(end) + 1e-9
        crossed = crossing[0] - 1e-9 <= x0 and x1 <= crossing[1] + 1e-9 and crossing[2] - 1e-9 <= y0 and y1 <= crossing[3] + 1e-9
        assert at_end or crossed, f"{layer} differs from its image at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})"


def test_pufbit_crossing_wires_equal():
    widths = CELL.read_sizes()
    y = CELL.rows(*CELL.bands(widths))
    cell = Cell("crossing", CELL.SITES)
    CELL.draw_crossing(cell, y)

    # the two wires at their heights, and one licon each
    wires = {}
    for (x0, y0), (x1, y1) in boxes(cell, "li1"):
        for key in ("low", "high"):
            if abs((y0 + y1) / 2 - y[key]) < 1e-9:
                wires[key] = (round(x0, 3), round(x1, 3))
    licons = sorted(round((y0 + y1) / 2, 3) for (x0, y0), (x1, y1) in boxes(cell, "licon1"))
    print(f"crossing wires {wires}, licons at y {licons}")
    assert round(wires["low"][1] - wires["low"][0], 3) == round(wires["high"][1] - wires["high"][0], 3)
    assert round(wires["low"][0] + wires["high"][1], 3) == CELL.WIDTH
    assert licons == [y["low"], y["high"]]


# Sizes from the schematic

def test_pufbit_reads_the_schematic(tmp_path):
    cell = CELL.draw(schematic(tmp_path))
    print(f"drawn from {tmp_path}")
    assert cell.width == CELL.WIDTH


@pytest.mark.parametrize("widths", [{"XMN0": 0.6, "XMN1": 0.6}, {"XMN2": 0.6, "XMN3": 0.6},
                                    {"XMP4": 0.6}, {"XMP5": 0.6}])
def test_pufbit_rejects_unequal_arms(tmp_path, widths):
    with pytest.raises(DrawError, match="mirror images"):
        CELL.draw(schematic(tmp_path, **widths))


def test_pufbit_rejects_unequal_fingers(tmp_path):
    with pytest.raises(DrawError, match="need one width"):
        CELL.draw(schematic(tmp_path, XMN0=0.6))


@pytest.mark.parametrize("inverter, load", [(0.42, 0.425), (0.425, 0.42)])
def test_pufbit_dummy_at_least_as_wide_as_its_inverter(tmp_path, inverter, load):
    folder = schematic(tmp_path, XMN4=inverter, XMN5=inverter, XMN6=load)
    if load >= inverter:
        CELL.draw(folder)
    else:
        with pytest.raises(DrawError, match="wider than XMN6"):
            CELL.draw(folder)


@pytest.mark.parametrize("devices, fits, past", [(NAND_N, 0.715, 0.72), (NAND_P, 0.48, 0.485), (("XMP6",), 1.085, 1.09)])
def test_pufbit_width_limits(tmp_path, devices, fits, past):
    CELL.draw(schematic(tmp_path, **{device: fits for device in devices}))
    with pytest.raises(DrawError, match="crowds|no room"):
        CELL.draw(schematic(tmp_path, **{device: past for device in devices}))


def test_pufbit_rejects_missing_device(tmp_path):
    (tmp_path / "wb_pufbit_1.spice").write_text(re.sub(r"^XMP6 .*\n", "", SCHEMATIC, flags=re.M))
    with pytest.raises(DrawError, match="lacks XMP6"):
        CELL.draw(tmp_path)


def test_pufbit_rejects_garbled_width(tmp_path):
    with pytest.raises(DrawError, match="numeric w and l"):
        CELL.draw(schematic(tmp_path, XMN3="0.6x5"))


def test_pufbit_rejects_missing_schematic(tmp_path):
    with pytest.raises(DrawError, match="no schematic"):
        CELL.draw(tmp_path)
