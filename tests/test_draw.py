"""Drawing helper tests"""

from pathlib import Path

import gdstk
import pytest

from wanderbits import build, tech
from wanderbits.draw import Cell, DrawError, check_band, licon_centres, sizes, stripe

CASES = Path(__file__).resolve().parent / "cases"
LAYER_NAMES = {number: name for name, number in tech.LAYERS.items()}


def boxes(cell, folder):
    """Write the cell, read it back, and return {layer name: sorted boxes} and {layer name: sorted labels}."""
    path = cell.write(folder)
    [read] = [item for item in gdstk.read_gds(str(path)).cells if item.name == cell.name]
    shapes, labels = {}, {}
    for polygon in read.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        name = LAYER_NAMES[(polygon.layer, polygon.datatype)]
        shapes.setdefault(name, []).append(tuple(round(value, 3) for value in (x0, y0, x1, y1)))
    for label in read.labels:
        name = LAYER_NAMES[(label.layer, label.texttype)]
        labels.setdefault(name, []).append((label.text, round(label.origin[0], 3), round(label.origin[1], 3)))
    return {name: sorted(found) for name, found in shapes.items()}, {name: sorted(found) for name, found in labels.items()}


# Cell.rect

def test_rect_accepts_coordinates_on_grid():
    cell = Cell("draw_rect", 2)
    assert cell.rect("li1", 0.155, 0.29, 0.325, 0.945) == (0.155, 0.29, 0.325, 0.945)


@pytest.mark.parametrize("corner", range(4))
def test_rect_rejects_coordinate_off_grid(corner):
    values = [0.155, 0.29, 0.325, 0.945]
    values[corner] += 0.001
    with pytest.raises(DrawError, match="off the 0.005 um grid"):
        Cell("draw_rect", 2).rect("li1", *values)


@pytest.mark.parametrize("layer", sorted(tech.MIN_WIDTH))
def test_rect_min_width_per_layer(layer):
    rule = tech.MIN_WIDTH[layer]
    cell = Cell("draw_rect", 4)

    # draw exactly at the rule, in x and in y
    cell.rect(layer, 0.105, 0.5, round(0.105 + rule, 3), 1.5)
    cell.rect(layer, 0.1, 0.505, 1.1, round(0.505 + rule, 3))

    # fail 0.005 under the rule, in x and in y
    with pytest.raises(DrawError, match="narrower than"):
        cell.rect(layer, 0.105, 0.5, round(0.105 + rule - 0.005, 3), 1.5)
    with pytest.raises(DrawError, match="narrower than"):
        cell.rect(layer, 0.1, 0.505, 1.1, round(0.505 + rule - 0.005, 3))


def test_rect_corners_in_either_order(tmp_path):
    forward = Cell("draw_forward", 2)
    backward = Cell("draw_backward", 2)
    box = forward.rect("met1", 0.1, 0.2, 0.6, 0.34)
    assert backward.rect("met1", 0.6, 0.34, 0.1, 0.2) == box
    assert backward.rect("met1", 0.1, 0.34, 0.6, 0.2) == box
    assert boxes(forward, tmp_path)[0] == {"met1": [box]}
    assert boxes(backward, tmp_path)[0] == {"met1": [box, box]}


def test_rect_rejects_unknown_layer():
    with pytest.raises(DrawError, match="unknown layer met6"):
        Cell("draw_rect", 2).rect("met6", 0, 0, 1, 1)


# Cell

@pytest.mark.parametrize("sites", [1.5, 2.25, 0.5])
def test_cell_rejects_part_of_a_site(sites):
    with pytest.raises(DrawError, match="whole number of sites"):
        Cell("draw_sites", sites)


@pytest.mark.parametrize("sites", [0, -1])
def test_cell_rejects_no_site(sites):
    with pytest.raises(DrawError, match="whole number of sites"):
        Cell("draw_sites", sites)


def test_cell_width_from_sites():
    assert Cell("draw_sites", 3).width == 1.44
    assert Cell("draw_sites", 2.0).sites == 2


# Cell.contact_column

@pytest.mark.parametrize("bottom", [0.0, 0.29, 2.41])
@pytest.mark.parametrize("height, count", [
    (0.29, 1), (0.625, 1), (0.63, 2), (0.635, 2), (0.965, 2), (0.97, 3), (0.975, 3),
])
def test_contact_column_count(bottom, height, count):
    # n licons need n * 0.17 + (n - 1) * 0.17 + 2 * 0.06 um of diffusion: 0.29, 0.63, 0.97
    top = round(bottom + height, 3)
    cell = Cell("draw_column", 2)
    (x0, y0, x1, y1), centres = cell.contact_column(0.24, bottom, top)
    assert len(centres) == count

    # check enclosure, spacing and the li1 strip over the cuts
    assert centres[0] - 0.085 - bottom >= 0.06 - 1e-9
    assert top - centres[-1] - 0.085 >= 0.06 - 1e-9
    assert all(round(upper - lower, 3) == 0.34 for lower, upper in zip(centres, centres[1:]))
    assert (x0, x1) == (0.155, 0.325)
    assert round(centres[0] - 0.085 - y0, 3) == 0.08
    assert round(y1 - centres[-1] - 0.085, 3) == 0.08


def test_contact_column_too_short():
    with pytest.raises(DrawError, match="too short for a contact"):
        Cell("draw_column", 2).contact_column(0.24, 0.29, 0.575)


# stripe

def test_stripe_one_gate():
    # contact 0.36, gate 0.36 + 0.085 + 0.055 + 0.025 + 0.075, contact 0.60 + 0.075 + 0.08 + 0.085
    items, left, right = stripe(0.36, ["c", 0.15, "c"])
    assert items == [("c", 0.36), ("g", 0.6, 0.15), ("c", 0.84)]
    assert (left, right) == (0.235, 0.965)


def test_stripe_two_gates_in_series():
    # second gate 0.60 + 0.075 + 0.21 + 0.125, contact 1.01 + 0.125 + 0.08 + 0.085
    items, left, right = stripe(0.36, ["c", 0.15, 0.25, "c"])
    assert items == [("c", 0.36), ("g", 0.6, 0.15), ("g", 1.01, 0.25), ("c", 1.3)]
    assert (left, right) == (0.235, 1.425)


@pytest.mark.parametrize("pattern", [[0.15, "c"], [0.15, "c", 0.15, "c"]])
def test_stripe_rejects_leading_gate(pattern):
    with pytest.raises(DrawError, match="starts with a contact"):
        stripe(0.36, pattern)


@pytest.mark.parametrize("pattern", [["c", 0.15], ["c", 0.15, "c", 0.15]])
def test_stripe_rejects_trailing_gate(pattern):
    with pytest.raises(DrawError, match="ends with a contact"):
        stripe(0.36, pattern)


def test_stripe_rejects_two_contacts_in_a_row():
    with pytest.raises(DrawError, match="two contact columns in a row"):
        stripe(0.36, ["c", 0.15, "c", "c", 0.15, "c"])


# Cell.part

def test_part_shifts_shapes_and_returns_local_boxes(tmp_path):
    cell = Cell("draw_part", 4)
    with cell.part(0.96) as part:
        assert part.rect("li1", 0.155, 0.5, 0.325, 1.0) == (0.155, 0.5, 0.325, 1.0)
        with part.part(0.48) as inner:
            assert inner.rect("li1", 0.155, 1.5, 0.325, 2.0) == (0.155, 1.5, 0.325, 2.0)
        part.pin("A", "li1", 0.155, 2.2, 0.325, 2.8)
    cell.rect("li1", 0.155, 0.5, 0.325, 1.0)

    shapes, labels = boxes(cell, tmp_path)
    assert shapes["li1"] == [(0.155, 0.5, 0.325, 1.0), (1.115, 0.5, 1.285, 1.0),
                             (1.115, 2.2, 1.285, 2.8), (1.595, 1.5, 1.765, 2.0)]
    assert shapes["li1.pin"] == [(1.115, 2.2, 1.285, 2.8)]
    assert labels["li1.label"] == [("A", 1.2, 2.5)]


def test_part_internal_pin_is_plain_metal(tmp_path):
    cell = Cell("draw_part", 4)
    with cell.part(0.96, internal=["N"]) as part:
        part.pin("N", "li1", 0.155, 0.5, 0.325, 1.0)
        part.pin("Y", "li1", 0.635, 0.5, 0.805, 1.0, direction="OUTPUT")
    cell.pin("N", "li1", 0.155, 0.5, 0.325, 1.0)

    shapes, labels = boxes(cell, tmp_path)
    assert shapes["li1"] == [(0.155, 0.5, 0.325, 1.0), (1.115, 0.5, 1.285, 1.0), (1.595, 0.5, 1.765, 1.0)]
    assert shapes["li1.pin"] == [(0.155, 0.5, 0.325, 1.0), (1.595, 0.5, 1.765, 1.0)]
    assert labels["li1.label"] == [("N", 0.24, 0.75), ("Y", 1.68, 0.75)]
    assert cell.pins == {"Y": {"use": "SIGNAL", "direction": "OUTPUT"}, "N": {"use": "SIGNAL", "direction": "INPUT"}}


# sizes

def test_sizes_reads_each_device():
    assert sizes("draw_sizes", CASES) == {"XMN1": (0.42, 0.15), "XMN2": (0.65, 0.5), "XMP1": (1.26, 0.18)}


@pytest.mark.parametrize("name", ["draw_sizes_no_w", "draw_sizes_no_l"])
def test_sizes_rejects_device_without_w_or_l(name):
    with pytest.raises(DrawError, match="needs numeric w and l"):
        sizes(name, CASES)


def test_sizes_rejects_missing_schematic():
    with pytest.raises(DrawError, match="no schematic of draw_absent"):
        sizes("draw_absent", CASES)


def test_sizes_rejects_schematic_without_the_cell():
    with pytest.raises(DrawError, match="has no device of draw_sizes_elsewhere"):
        sizes("draw_sizes_elsewhere", CASES)


# Cell.frame

def test_frame_row_template(tmp_path):
    cell = Cell("draw_frame", 2)
    cell.frame()
    shapes, labels = boxes(cell, tmp_path)

    # compare against the row template: rails 0.48 wide on the edges, wells and implants split at 1.66
    rails = [(0.0, -0.24, 0.96, 0.24), (0.0, 3.09, 0.96, 3.57)]
    assert shapes["met1"] == rails
    assert shapes["met1.pin"] == rails
    assert shapes["li1"] == [(0.0, -0.085, 0.96, 0.085), (0.0, 3.245, 0.96, 3.415)]
    assert shapes["mcon"] == sorted((x, round(y - 0.085, 3), round(x + 0.17, 3), round(y + 0.085, 3))
                                   for x in (0.155, 0.635) for y in (0.0, 3.33))
    assert shapes["nwell"] == [(-0.19, 1.66, 1.15, 3.52)]
    assert shapes["nsdm"] == [(0.0, -0.19, 0.96, 1.66)]
    assert shapes["psdm"] == [(0.0, 1.66, 0.96, 3.52)]
    assert shapes["hvtp"] == [(0.0, 1.66, 0.96, 3.33)]
    assert shapes["prBoundary"] == [(0.0, 0.0, 0.96, 3.33)]
    assert labels == {"met1.label": [("VGND", 0.48, 0.0), ("VPWR", 0.48, 3.33)],
                      "nwell.label": [("VPB", 0.48, 3.13)], "pwell.label": [("VNB", 0.48, 0.2)]}
    assert set(cell.pins) == {"VGND", "VPWR", "VPB", "VNB"}


def test_frame_without_wells(tmp_path):
    cell = Cell("draw_frame", 1)
    cell.frame(wells=False)
    shapes, labels = boxes(cell, tmp_path)
    assert set(shapes) == {"met1", "met1.pin", "li1", "mcon", "prBoundary"}
    assert shapes["prBoundary"] == [(0.0, 0.0, 0.48, 3.33)]
    assert set(labels) == {"met1.label"}
    assert set(cell.pins) == {"VGND", "VPWR"}


def test_check_band_limits():
    check_band("t", "XMN1", 0.915)
    check_band("t", "XMP1", 1.2)
    with pytest.raises(DrawError):
        check_band("t", "XMN1", 0.92)
    with pytest.raises(DrawError):
        check_band("t", "XMP1", 1.195 + 0.01)


def test_licon_centres_counts_and_centres():
    # one licon needs 0.17; a second needs 0.17 + 0.17 + 0.17
    assert licon_centres(0.0, 0.165) == []
    assert licon_centres(0.0, 0.17) == [0.085]
    assert len(licon_centres(0.0, 0.505)) == 1
    assert licon_centres(0.0, 0.51) == [0.085, 0.425]


def test_draw_writes_the_same_bytes_twice(tmp_path):
    first = build.load("wb_inv_1").draw().write(tmp_path / "first")
    second = build.load("wb_inv_1").draw().write(tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()
