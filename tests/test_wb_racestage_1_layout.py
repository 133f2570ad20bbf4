"""Race stage layout tests"""

from collections import Counter

import pytest

from wanderbits import build, tech
from wanderbits.draw import Cell, DrawError, sizes

STAGE = build.load("wb_racestage_1")
SCHEMATIC = sizes("wb_racestage_1")
NUMBERS = {number: name for name, number in tech.LAYERS.items()}
TRACK_HALF = tech.RULES["li1.width"] / 2
MCON = tech.RULES["mcon.size"] / 2
LANDING = MCON + tech.RULES["met1.mcon_enclosure_end"]


def resized(**widths):
    """The schematic's sizes with some devices and their images widened."""
    size = dict(SCHEMATIC)
    for name, width in widths.items():
        size[name] = (width, size[name][1])
        size[STAGE.IMAGES[name]] = (width, size[name][1])
    return size


def placed(size):
    cell = Cell("wb_racestage_1", STAGE.SITES)
    cell.frame()
    STAGE.place(cell, size)
    return cell


def shapes(cell):
    """Counter of (layer name, box) over every polygon of the cell."""
    found = Counter()
    for polygon in cell.gds.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found[(NUMBERS[(polygon.layer, polygon.datatype)], tuple(round(value, 3) for value in (x0, y0, x1, y1)))] += 1
    return found


def image(box, width):
    x0, y0, x1, y1 = box
    return (round(width - x1, 3), y0, round(width - x0, 3), y1)


def pin_box(cell, name):
    [label] = [item for item in cell.gds.labels if item.text == name]
    x, y = label.origin
    boxes = [box for layer, box in shapes(cell) if layer == "li1.pin"]
    [box] = [box for box in boxes if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
    return box


@pytest.fixture(scope="module")
def stage():
    return STAGE.draw()


def test_stage_odd_sites_centre_on_track(stage):
    print(f"{stage.sites} sites, {stage.width} um")
    assert stage.sites % 2 == 1
    assert round(stage.width / 2, 3) in tech.li1_tracks(stage.width)


def test_stage_halves_mirror(stage):
    # every shape has its image, but for the crossing wires and the trim stubs on met1
    found = shapes(stage)
    lonely = [(layer, box) for layer, box in found if (layer, image(box, stage.width)) not in found]
    print(f"{len(found)} shapes, {len(lonely)} without an image")
    assert all(layer in ("met1", "mcon") for layer, _ in lonely)
    crossing = {STAGE.T_TRACK, STAGE.B_TRACK}
    for layer, box in lonely:
        assert round((box[1] + box[3]) / 2, 3) in crossing or box in trim_stubs(stage)


def met1_on(cell, track):
    return sorted(box for layer, box in shapes(cell) if layer == "met1" and round((box[1] + box[3]) / 2, 3) == track)


def link_sides(cell):
    """met1 on the lower NCT track held by NCT's landing nearest the centre line, and by NCB's."""
    left = round(STAGE.K_X + LANDING, 3)
    right = round(STAGE.mirror_x(STAGE.K_X) - LANDING, 3)
    boxes = met1_on(cell, STAGE.NCT_TRACKS[0])
    return left, right, [box for box in boxes if box[0] <= left], [box for box in boxes if box[2] >= right]


def trim_stubs(cell):
    left, right, nct, ncb = link_sides(cell)
    return [box for box in nct if box[2] > left] + [box for box in ncb if box[0] < right]


def centre_gap(cell):
    _, _, nct, ncb = link_sides(cell)
    return round(min(box[0] for box in ncb) - max(box[2] for box in nct), 3)


def test_stage_crossing_wires_between_alike_neighbours(stage):
    # each crossing wire has MT's track on one side and a link of NCT on the other, one pitch away
    pitch = tech.MET1_PITCH
    low, high = STAGE.NCT_TRACKS
    steps = [round(b - a, 3) for a, b in ((low, STAGE.T_TRACK), (STAGE.T_TRACK, STAGE.MT_TRACK),
                                         (STAGE.MT_TRACK, STAGE.B_TRACK), (STAGE.B_TRACK, high))]
    print(f"tracks {low}, {STAGE.T_TRACK}, {STAGE.MT_TRACK}, {STAGE.B_TRACK}, {high}: steps {steps}")
    assert steps == [pitch] * 4

    # the two links are the same boxes but for the trim stubs on the lower one
    lower, upper = met1_on(stage, low), met1_on(stage, high)
    stubs = trim_stubs(stage)
    print(f"lower link {lower}, upper link {upper}, trims {stubs}")
    assert [(box[0], box[2]) for box in lower if box not in stubs] == [(box[0], box[2]) for box in upper]
    assert len(stubs) == (STAGE.NCT_TRIM > 0) + (STAGE.NCB_TRIM > 0)


def test_stage_mt_wire_beside_both_crossing_wires(stage):
    # MT's wire overlaps T's wire as far as MB's overlaps B's, and neither overlaps the other arm's
    [t_wire] = [box for box in met1_on(stage, STAGE.T_TRACK) if box[2] - box[0] > 1]
    [b_wire] = [box for box in met1_on(stage, STAGE.B_TRACK) if box[2] - box[0] > 1]
    middle = met1_on(stage, STAGE.MT_TRACK)
    mt = [box for box in middle if box[2] < stage.width / 2]
    mb = [box for box in middle if box[0] > stage.width / 2]

    def overlap(wire, boxes):
        return round(sum(max(0, min(wire[2], box[2]) - max(wire[0], box[0])) for box in boxes), 3)

    pairs = {"T-MT": overlap(t_wire, mt), "B-MB": overlap(b_wire, mb), "T-MB": overlap(t_wire, mb),
             "B-MT": overlap(b_wire, mt)}
    print(pairs)
    assert pairs["T-MT"] == pairs["B-MB"] > 0
    assert pairs["T-MB"] == pairs["B-MT"] == 0


def test_stage_crossing_wires_equal(stage):
    found = shapes(stage)
    for track in (STAGE.T_TRACK, STAGE.B_TRACK):
        cuts = [box for layer, box in found if layer == "mcon" and round((box[1] + box[3]) / 2, 3) == track]
        print(f"track {track}: {len(cuts)} mcons")
        assert len(cuts) == 2
    t_wire = [box for layer, box in found if layer == "met1" and box[1] == round(STAGE.T_TRACK - 0.07, 3)]
    b_wire = [box for layer, box in found if layer == "met1" and box[1] == round(STAGE.B_TRACK - 0.07, 3)]
    t_length = max(box[2] - box[0] for box in t_wire)
    b_length = max(box[2] - box[0] for box in b_wire)
    print(f"T wire {t_length:.3f} um, B wire {b_length:.3f} um")
    assert round(t_length, 3) == round(b_length, 3)


@pytest.mark.parametrize("name", ["T", "YT", "C", "B", "YB"])
def test_stage_pins_on_tracks(stage, name):
    x0, y0, x1, y1 = pin_box(stage, name)
    tracks = [x for x in tech.li1_tracks(stage.width) if x0 <= x - TRACK_HALF + 1e-9 and x + TRACK_HALF <= x1 + 1e-9]
    crossed = [y for y in tech.met1_tracks() if y0 <= y - MCON + 1e-9 and y + MCON <= y1 + 1e-9]

    # a track is free where the cell's own met1 leaves room for a landing and its spacing over the pin's track
    metal = [box for layer, box in shapes(stage) if layer == "met1"]
    across = LANDING + tech.RULES["met1.space"] - 1e-9
    up = MCON + tech.RULES["met1.mcon_enclosure"] + tech.RULES["met1.space"] - 1e-9
    free = [y for y in crossed if not any(box[0] < tracks[0] + across and box[2] > tracks[0] - across
                                          and box[1] < y + up and box[3] > y - up for box in metal)]
    print(f"{name}: li1 tracks {tracks}, met1 tracks {crossed}, free {free}")
    assert tracks and len(free) >= 2


def test_stage_pins_at_mirror_places(stage):
    for left, right in (("T", "B"), ("YT", "YB")):
        assert pin_box(stage, left)[2] < stage.width / 2
        assert image(pin_box(stage, left), stage.width) == pin_box(stage, right)
    x0, _, x1, _ = pin_box(stage, "C")
    assert round(x0 + x1, 3) == stage.width


# limits of the trims

@pytest.mark.parametrize("nct, ncb", [(0.215, 0.215), (0.25, 0.18), (0.18, 0.25), (0.43, 0)])
def test_stage_trims_at_the_limit(monkeypatch, nct, ncb):
    monkeypatch.setattr(STAGE, "NCT_TRIM", nct)
    monkeypatch.setattr(STAGE, "NCB_TRIM", ncb)
    cell = placed(SCHEMATIC)
    print(f"trims {nct} and {ncb}: stubs {trim_stubs(cell)}, gap {centre_gap(cell)}")
    assert centre_gap(cell) == tech.RULES["met1.space"]


@pytest.mark.parametrize("nct, ncb", [(0.22, 0.215), (0.25, 0.185), (0.185, 0.25), (0, 0.435)])
def test_stage_trims_past_the_limit(monkeypatch, nct, ncb):
    monkeypatch.setattr(STAGE, "NCT_TRIM", nct)
    monkeypatch.setattr(STAGE, "NCB_TRIM", ncb)
    print(f"refuse trims {nct} and {ncb}")
    with pytest.raises(DrawError, match="break the met1 space"):
        placed(SCHEMATIC)


# limits of the sizes

@pytest.mark.parametrize("widths", [{"XMP0": 0.86}, {"XMP2": 0.86, "XMP3": 0.86}, {"XMN4": 0.675}, {"XMP4": 1.2}])
def test_stage_sizes_at_the_limit(widths):
    print(f"draw at {widths}")
    placed(resized(**widths))


@pytest.mark.parametrize("widths, match", [
    ({"XMP0": 0.865}, "NCT's inner contact"),
    ({"XMP2": 0.865, "XMP3": 0.865}, "NCT's inner contact"),
    ({"XMN4": 0.68}, "MT's track"),
    ({"XMP4": 1.205}, "P band limit"),
])
def test_stage_sizes_past_the_limit(widths, match):
    print(f"refuse {widths}")
    with pytest.raises(DrawError, match=match):
        placed(resized(**widths))


@pytest.mark.parametrize("widths, line", [
    ({}, 1.22),
    ({"XMN0": 0.75}, 1.335),
    ({"XMN2": 0.36, "XMN3": 0.36, "XMN0": 0.61}, 1.175),
])
def test_stage_c_line_above_the_highest_need(widths, line):
    # the outer gate's NCT stub, the centre source strip and the C inverter's N diffusion each in turn set it
    row = STAGE.rows(STAGE.read_sizes(resized(**widths)))
    print(f"{widths}: C's line at {row['c_line']}")
    assert row["c_line"] == line


@pytest.mark.parametrize("first, second", [("XMN4", "XMN7"), ("XMN7", "XMN4")])
def test_stage_refuses_unequal_images(first, second):
    size = dict(SCHEMATIC)
    size[first] = (0.7, 0.15)
    with pytest.raises(DrawError, match="cannot be mirror images"):
        placed(size)


@pytest.mark.parametrize("wider", [("XMN2", "XMN5"), ("XMN3", "XMN6")])
def test_stage_refuses_unequal_gate_pair(wider):
    size = dict(SCHEMATIC)
    for name in wider:
        size[name] = (0.5, 0.15)
    with pytest.raises(DrawError, match="share one diffusion"):
        placed(size)


def test_stage_refuses_long_device():
    size = dict(SCHEMATIC)
    size["XMN0"] = size["XMN1"] = (0.42, 0.18)
    with pytest.raises(DrawError, match="l=0.18"):
        placed(size)


def test_stage_refuses_missing_device():
    size = dict(SCHEMATIC)
    del size["XMP7"]
    with pytest.raises(DrawError, match="lacks XMP7"):
        placed(size)


def test_stage_refuses_extra_device():
    size = dict(SCHEMATIC)
    size["XMN8"] = (0.42, 0.15)
    with pytest.raises(DrawError, match="no place for XMN8"):
        placed(size)
