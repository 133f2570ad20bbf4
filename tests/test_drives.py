"""Inverter and buffer tests"""

import os
import re
from pathlib import Path

import gdstk
import pytest

from wanderbits import build, lef, tech
from wanderbits.draw import Cell, DrawError, finger_width, packed_reach, sizes

DRIVES = {"wb_inv_2": ("Y", 2), "wb_inv_4": ("Y", 4), "wb_buf_1": ("X", 1), "wb_buf_4": ("X", 4)}
KIT = {"wb_inv_2": "sky130_fd_sc_hs__inv_2", "wb_inv_4": "sky130_fd_sc_hs__inv_4",
       "wb_buf_1": "sky130_fd_sc_hs__buf_1", "wb_buf_4": "sky130_fd_sc_hs__buf_4"}
KIT_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"


def written(name, folder):
    """Draw the cell, write it, and read back {layer name: polygons} and its labels."""
    cell = build.load(name).draw()
    path = cell.write(folder)
    [read] = [item for item in gdstk.read_gds(str(path)).cells if item.name == name]
    layers = {}
    for polygon in read.polygons:
        for layer, number in tech.LAYERS.items():
            if number == (polygon.layer, polygon.datatype):
                layers.setdefault(layer, []).append(polygon)
    return cell, layers, read.labels


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(round(value, 3) for value in (x0, y0, x1, y1))


# Schematics

@pytest.mark.parametrize("name", DRIVES)
def test_drives_port_order(name):
    output, _ = DRIVES[name]
    text = (build.ROOT / "cells" / f"{name}.spice").read_text()
    [ports] = re.findall(rf"^\.subckt {name} (.*)$", text, re.M)
    print(f"{name}: .subckt {ports}")
    assert ports.split() == ["A", "VGND", "VNB", "VPB", "VPWR", output]


@pytest.mark.parametrize("name", DRIVES)
def test_drives_output_stage_fingers(name):
    _, fingers = DRIVES[name]
    size = sizes(name)
    first = 0 if name.startswith("wb_inv") else 1
    for kind in ("XMN", "XMP"):
        devices = [f"{kind}{index}" for index in range(first, first + fingers)]
        width = finger_width(name, size, devices)
        print(f"{name}: {fingers} x {kind} w={width:g}")
    assert len(size) == 2 * fingers + 2 * first


# Layouts

@pytest.mark.parametrize("name", DRIVES)
def test_drives_gates_match_schematic(name, tmp_path):
    _, layers, _ = written(name, tmp_path)
    gates = gdstk.boolean(layers["poly"], layers["diff"], "and", precision=1e-4)
    drawn = {"XMN": [], "XMP": []}
    for gate in gates:
        x0, y0, x1, y1 = box(gate)
        kind = "XMN" if y1 < tech.WELL_SPLIT else "XMP"
        drawn[kind].append((round(y1 - y0, 3), round(x1 - x0, 3)))
    for kind in drawn:
        wanted = sorted((width, length) for device, (width, length) in sizes(name).items() if device.startswith(kind))
        print(f"{name}: {kind} drawn {sorted(drawn[kind])}, schematic {wanted}")
        assert sorted(drawn[kind]) == wanted


@pytest.mark.parametrize("name", DRIVES)
def test_drives_tapless_and_met1_only_rails(name, tmp_path):
    cell, layers, _ = written(name, tmp_path)
    assert "tap" not in layers
    rails = sorted(box(polygon) for polygon in layers["met1"])
    half = tech.RAIL_WIDTH / 2
    print(f"{name}: met1 {rails}")
    top = tech.ROW_HEIGHT
    assert rails == [(0, -half, cell.width, half), (0, round(top - half, 3), cell.width, round(top + half, 3))]


@pytest.mark.parametrize("name", DRIVES)
def test_drives_pins_on_tracks(name, tmp_path):
    output, _ = DRIVES[name]
    cell, layers, labels = written(name, tmp_path)
    mcon = tech.RULES["mcon.size"] / 2
    for pin in ("A", output):
        shapes = [box(polygon) for polygon in layers["li1.pin"]
                  if any(label.text == pin and polygon.contain(label.origin) for label in labels)]
        assert shapes, f"{name}: no li1 pin shape under label {pin}"

        # some pin shape holds an mcon on an li1 track at two met1 tracks or more
        reach = []
        for x0, y0, x1, y1 in shapes:
            tracks = [x for x in tech.li1_tracks(cell.width) if x0 <= x - mcon + 1e-9 and x + mcon <= x1 + 1e-9]
            crossed = [y for y in tech.met1_tracks() if y0 <= y - mcon + 1e-9 and y + mcon <= y1 + 1e-9]
            if tracks:
                reach.append((tracks, crossed))
        print(f"{name}: {pin} li1 tracks and met1 tracks {reach}")
        assert any(len(crossed) >= 2 for _, crossed in reach)


@pytest.mark.parametrize("name", DRIVES)
def test_drives_no_larger_than_kit(name, tmp_path):
    assert KIT_LEF.is_file(), f"no kit LEF at {KIT_LEF}"
    text = KIT_LEF.read_text()
    found = re.search(rf"^MACRO {KIT[name]}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M | re.S)
    assert found, f"the kit LEF has no size of {KIT[name]}"
    kit_width, kit_height = float(found[1]), float(found[2])
    assert abs(kit_height - tech.ROW_HEIGHT) < 1e-9
    cell = build.load(name).draw()
    area, kit_area = cell.width * cell.height, kit_width * kit_height
    print(f"{name}: {cell.sites} sites, {area:.4f} um2 against {kit_area:.4f} um2 of {KIT[name]}")
    assert cell.width <= kit_width + 1e-9


@pytest.mark.parametrize("name", DRIVES)
def test_drives_abstract(name, tmp_path):
    output, _ = DRIVES[name]
    path = build.load(name).draw().write(tmp_path / "gds")
    text = lef.write_abstract(path, build.ROOT / "cells" / f"{name}.v", name, tmp_path / f"{name}.lef").read_text()
    print(f"{name}: abstract of {len(text.splitlines())} lines")
    assert "  PIN A\n    DIRECTION INPUT ;" in text
    assert f"  PIN {output}\n    DIRECTION OUTPUT ;" in text

    # the rails are the only met1, so no met1 is left for OBS
    obstruction = text.split("  OBS\n")[1] if "  OBS\n" in text else ""
    assert "LAYER met1" not in obstruction


# Drawing helpers

def test_drives_packed_reach():
    # licon half 0.085, licon to gate 0.055, gate half 0.075
    assert packed_reach() == 0.215
    assert packed_reach(0.25) == 0.265


def test_drives_inverter_places_fingers():
    cell = Cell("drives_inverter", 5)
    cell.frame()
    stage = cell.inverter(0.29, 4, 0.65, 1.0, output="Y")
    print(f"gates {stage.gates}, drains {stage.drains}")
    assert stage.gates == [0.505, 0.935, 1.365, 1.795]
    assert stage.drains == [0.72, 1.58]
    assert (stage.left, stage.right) == (0.165, 2.135)
    assert len(stage.n_sources) == len(stage.p_sources) == 3
    assert len(stage.strips) == 2


@pytest.mark.parametrize("count", [0, 1.5])
def test_drives_inverter_rejects_part_of_a_finger(count):
    with pytest.raises(DrawError, match="whole number of fingers"):
        Cell("drives_inverter", 5).inverter(0.29, count, 0.65, 1.0)


def test_drives_inverter_rejects_wide_device():
    with pytest.raises(DrawError, match="N band limit"):
        Cell("drives_inverter", 5).inverter(0.29, 2, 0.95, 1.0)


def test_drives_finger_width_rejects_mixed_fingers():
    size = {"XMN0": (0.65, 0.15), "XMN1": (0.55, 0.15), "XMN2": (0.65, 0.25)}
    assert finger_width("drives", size, ["XMN0"]) == 0.65
    with pytest.raises(DrawError, match="need one width"):
        finger_width("drives", size, ["XMN0", "XMN1"])
    with pytest.raises(DrawError, match="drawn at l=0.15"):
        finger_width("drives", size, ["XMN0", "XMN2"])
    with pytest.raises(DrawError, match="lacks XMN3"):
        finger_width("drives", size, ["XMN3"])


def test_drives_drive_rejects_crowded_contact():
    # a second stage begun on the first one's drain column leaves the contact's pad 0.005 um from the first gate
    cell = Cell("drives_drive", 5)
    first = cell.inverter(0.29, 1, 0.42, 1.2)
    second = cell.inverter(0.72, 1, 0.5, 1.2)
    with pytest.raises(DrawError, match="crowds the gate"):
        cell.drive(first, second)


def test_drives_input_pin_rejects_no_room():
    # sources this wide leave A under two met1 tracks
    cell = Cell("drives_input", 3)
    stage = cell.inverter(0.29, 1, 0.915, 1.2)
    with pytest.raises(DrawError, match="under two met1 tracks"):
        cell.input_pin("A", stage)
