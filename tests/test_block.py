"""Tap reach tests"""

import math

import gdstk
import pytest

from wanderbits import block, tech
from wanderbits.block import BlockError, Placed

HEIGHT = tech.ROW_HEIGHT
TAP = (0.48, HEIGHT, [("ptap", (0.155, 0.315, 0.325, 1.155)), ("ntap", (0.155, 2.165, 0.325, 3.015))])
GATE = (0.96, HEIGHT, [("ndiff", (0.2, 0.29, 0.76, 0.94)), ("pdiff", (0.2, 1.84, 0.76, 3.04))])


def layouts():
    return {"tap": TAP, "gate": GATE}


def write_cell(folder, name, shapes, width):
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (width, HEIGHT), *tech.LAYERS["prBoundary"]))
    for kind, (x0, y0, x1, y1) in shapes:
        layer = tech.LAYERS["tap" if kind.endswith("tap") else "diff"]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), *layer))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(folder / f"{name}.gds"))


def def_text(lines, count=None):
    count = len(lines) if count is None else count
    body = "\n".join(f"    {line}" for line in lines)
    return f"VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS {count} ;\n{body}\nEND COMPONENTS\nEND DESIGN\n"


def placed_gate_at(x):
    """A tap at the origin and a gate whose far P diffusion edge lies x um right of the tap's well tie."""
    return [Placed("t", "tap", 0, 0, "N"), Placed("g", "gate", x - 0.76 + 0.325, 0, "N")]


# reading

def test_block_reads_placed_and_fixed_components():
    text = def_text(["- t0 tap + SOURCE DIST + FIXED ( 19200 6660 ) N ;",
                     "- g0 gate + SOURCE TIMING + PLACED ( 5280 16650 ) FS ;"])
    found = block.components(text)
    print(found)
    assert found == [Placed("t0", "tap", 19.2, 6.66, "N"), Placed("g0", "gate", 5.28, 16.65, "FS")]


@pytest.mark.parametrize("text, message", [
    (def_text(["- g0 gate + UNPLACED ;"]), "unplaced or unread"),
    (def_text(["- g0 gate + PLACED ( 10 20 ) E ;"]), "placed E"),
    (def_text(["- g0 gate + PLACED ( 10 20 ) N ;"], count=2), "announces 2 components and lists 1"),
    ("COMPONENTS 0 ;\nEND COMPONENTS\n", "no UNITS"),
    ("UNITS DISTANCE MICRONS 1000 ;\n", "no COMPONENTS"),
])
def test_block_refuses_a_garbled_def(text, message):
    with pytest.raises(BlockError, match=message):
        block.components(text)


def test_block_refuses_a_missing_def_or_layout(tmp_path):
    with pytest.raises(BlockError, match="no DEF"):
        block.check(tmp_path / "nokit.def", tmp_path)
    (tmp_path / "block.def").write_text(def_text(["- g0 gate + PLACED ( 0 0 ) N ;"]))
    with pytest.raises(BlockError, match="no layout of gate"):
        block.check(tmp_path / "block.def", tmp_path)


# geometry

def test_block_flipped_cell_keeps_its_well_at_the_shared_rail():
    instance = Placed("g", "gate", 1.0, HEIGHT, "FS")
    assert block.place_box((0.2, 1.84, 0.76, 3.04), 0.96, HEIGHT, instance) == pytest.approx((1.2, 3.62, 1.76, 4.82))
    assert block.supply_y(HEIGHT, instance) == pytest.approx(HEIGHT)
    mirrored = Placed("g", "gate", 1.0, 0, "S")
    assert block.place_box((0.2, 0.29, 0.76, 0.94), 0.96, HEIGHT, mirrored) == pytest.approx((1.2, 2.39, 1.76, 3.04))


def test_block_reach_matches_the_hand_figure_of_the_routed_block():
    # a P diffusion of wb_buf_4 (FS at 5.28, 16.65) and the well tie of the tap at 19.2 in the row below
    diffusion, tie = (5.445, 16.94, 6.125, 18.14), (19.355, 15.485, 19.525, 16.335)
    hand = math.hypot(19.355 - 5.445, 18.14 - 16.335)
    print(f"hand {hand:.4f} um, reach {block.reach(diffusion, [tie]):.4f} um")
    assert hand == pytest.approx(14.027, abs=1e-3)
    assert block.reach(diffusion, [tie]) == pytest.approx(hand, abs=1e-6)


def test_block_reach_between_two_taps_is_at_the_middle():
    taps = [(0, 0, 1, 1), (21, 0, 22, 1)]
    assert block.reach((1, 0, 21, 1), taps) == pytest.approx(10.0)


def test_block_p_diffusion_needs_a_tie_in_its_own_strip():
    placed = [Placed("t", "tap", 0, HEIGHT, "N"), Placed("g", "gate", 2, 0, "N")]
    found = {(name, kind): distance for distance, name, kind in block.tap_reach(placed, layouts())}
    print(found)
    assert found[("g", "pdiff")] == math.inf
    assert found[("g", "ndiff")] < 5


@pytest.mark.parametrize("order", [1, -1])
def test_block_farthest_diffusion_comes_first_in_either_order(order):
    placed = [Placed("t", "tap", 0, 0, "N"), Placed("near", "gate", 2, 0, "N"), Placed("far", "gate", 9, 0, "N")]
    found = block.tap_reach(placed[:1] + placed[1:][::order], layouts())
    assert found[0][1] == "far"
    assert found[0][0] > found[-1][0]


@pytest.mark.parametrize("distance, passes", [(14.99, True), (15.01, False)])
def test_block_check_just_inside_and_past_the_rule(tmp_path, distance, passes):
    write_cell(tmp_path, "tap", TAP[2], TAP[0])
    write_cell(tmp_path, "gate", GATE[2], GATE[0])
    rows = [f"- {item.name} {item.master} + PLACED ( {round(item.x * 1000)} {round(item.y * 1000)} ) N ;"
            for item in placed_gate_at(distance)]
    (tmp_path / "block.def").write_text(def_text(rows))
    found, far = block.check(tmp_path / "block.def", tmp_path)
    print(f"farthest {found[0]}")
    assert found[0][0] == pytest.approx(distance, abs=0.006)
    assert (not far) == passes
    assert block.main([str(tmp_path / "block.def"), "--gds", str(tmp_path)]) == (0 if passes else 1)
