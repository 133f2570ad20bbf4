"""Launch splitter layout tests"""

from pathlib import Path

import gdstk
import pytest

from wanderbits import build, tech
from wanderbits.draw import DrawError, sizes

CASES = Path(__file__).resolve().parent / "cases"
LAUNCH = build.load("wb_launch_1")
IMAGES = {"XT": "XB", "XB": "XT"}
GOOD = {"XMN0": (0.42, 0.15), "XMN1": (0.42, 0.15), "XMP0": (0.64, 0.15), "XMP1": (0.64, 0.15),
        "XMN2": (0.65, 0.15), "XMN3": (0.65, 0.15), "XMP2": (1.0, 0.15), "XMP3": (1.0, 0.15)}


def read_back(tmp_path):
    cell = LAUNCH.draw()
    path = cell.write(tmp_path)
    [read] = [item for item in gdstk.read_gds(str(path)).cells if item.name == cell.name]
    return cell, read


def shape_key(polygon, flip=None):
    points = polygon.points if flip is None else [(flip - x, y) for x, y in polygon.points]
    return (polygon.layer, polygon.datatype, tuple(sorted((round(x, 3), round(y, 3)) for x, y in points)))


def test_launch_odd_sites_centre_on_track():
    cell = LAUNCH.draw()
    print(f"wb_launch_1 is {cell.sites} sites, {cell.width:g} um wide")
    assert cell.sites % 2 == 1
    assert round(cell.width / 2, 3) in tech.li1_tracks(cell.width)


def test_launch_mirrors_onto_itself(tmp_path):
    cell, read = read_back(tmp_path)
    shapes = sorted(shape_key(polygon) for polygon in read.polygons)
    images = sorted(shape_key(polygon, flip=cell.width) for polygon in read.polygons)
    print(f"{len(shapes)} shapes compared with their mirror images")
    assert shapes == images

    # labels swap XT and XB and keep every other name
    labels = sorted((label.text, round(label.origin[0], 3), round(label.origin[1], 3)) for label in read.labels)
    mirrored = sorted((IMAGES.get(label.text, label.text), round(cell.width - label.origin[0], 3), round(label.origin[1], 3))
                      for label in read.labels)
    assert labels == mirrored


def test_launch_pins_on_li1_tracks_across_two_met1_tracks(tmp_path):
    cell, read = read_back(tmp_path)
    pins = [polygon.bounding_box() for polygon in read.polygons if (polygon.layer, polygon.datatype) == tech.LAYERS["li1.pin"]]
    tracks = tech.li1_tracks(cell.width)
    half = tech.RULES["mcon.size"] / 2
    found = {}
    for label in read.labels:
        if (label.layer, label.texttype) != tech.LAYERS["li1.label"]:
            continue
        x, y = label.origin
        [((x0, y0), (x1, y1))] = [box for box in pins if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
        on_track = [track for track in tracks if x0 <= track - half + 1e-9 and track + half <= x1 + 1e-9]
        crossed = [track for track in tech.met1_tracks()[1:-1] if y0 <= track - half + 1e-9 and track + half <= y1 + 1e-9]
        print(f"pin {label.text}: li1 tracks {on_track}, met1 tracks {crossed}")
        assert on_track and len(crossed) >= 2
        found[label.text] = (round(x0, 3), round(x1, 3))
    assert sorted(found) == ["A", "XB", "XT"]
    assert found["XT"] == (round(cell.width - found["XB"][1], 3), round(cell.width - found["XB"][0], 3))


def test_launch_reads_the_schematic():
    assert LAUNCH.pair_widths(sizes("wb_launch_1")) == {"first_n": 0.42, "first_p": 0.64, "drive_n": 0.65, "drive_p": 1.0}


@pytest.mark.parametrize("pair", [("XMN2", "XMN3"), ("XMN3", "XMN2"), ("XMP0", "XMP1"), ("XMP1", "XMP0")])
def test_launch_rejects_unequal_arms_in_either_order(pair):
    size = dict(GOOD)
    size[pair[0]] = (0.7, 0.15)
    with pytest.raises(DrawError, match="differ, so the arms cannot mirror"):
        LAUNCH.pair_widths(size)


def test_launch_band_limit():
    # exactly at the N band passes, one grid step past it fails
    limit = round(tech.NDIFF_TOP_MAX - tech.NDIFF_BOTTOM, 3)
    size = dict(GOOD, XMN2=(limit, 0.15), XMN3=(limit, 0.15))
    assert LAUNCH.pair_widths(size)["drive_n"] == limit
    size = dict(GOOD, XMN2=(limit + 0.005, 0.15), XMN3=(limit + 0.005, 0.15))
    with pytest.raises(DrawError, match="passes the N band limit"):
        LAUNCH.pair_widths(size)


def test_launch_rejects_a_longer_gate():
    with pytest.raises(DrawError, match="draws l=0.15 only"):
        LAUNCH.pair_widths(dict(GOOD, XMP3=(1.0, 0.2)))


def test_launch_rejects_a_schematic_without_its_devices():
    with pytest.raises(DrawError, match="the schematic lacks"):
        LAUNCH.pair_widths(sizes("draw_sizes", CASES))


@pytest.mark.parametrize("width, fits", [(0.835, True), (0.84, False)])
def test_launch_room_for_the_a_pin(monkeypatch, width, fits):
    # the widest first-stage NMOS with a first-stage PMOS at, and one step past, the widest that leaves A two tracks
    size = dict(GOOD, XMN0=(0.915, 0.15), XMN1=(0.915, 0.15), XMP0=(width, 0.15), XMP1=(width, 0.15))
    monkeypatch.setattr(LAUNCH, "sizes", lambda name: size)
    print(f"first stage XMP w={width:g}, expected to fit: {fits}")
    if fits:
        assert LAUNCH.draw().pins["A"]["direction"] == "INPUT"
    else:
        with pytest.raises(DrawError, match="under two met1 tracks"):
            LAUNCH.draw()
