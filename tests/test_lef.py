"""LEF writer tests"""

import re
from pathlib import Path

import gdstk
import pytest

from wanderbits import lef, tech
from wanderbits.draw import Cell
from wanderbits.lef import LefError

CASES = Path(__file__).resolve().parent / "cases"
KIT = (CASES / "lef_kit.tlef").read_text()
MODEL = (CASES / "lef_cell.v").read_text()
ROUTING = ["li1", "met1", "met2", "met3", "met4", "met5"]


def block(text, keyword, name):
    """The text of one LEF block, such as SITE unit ... END unit."""
    found = re.search(rf"^{keyword} {name}\s*$.*?^END {name}\s*$\n?", text, re.M | re.S)
    assert found, f"no {keyword} {name}"
    return found[0]


def parse_macro(text):
    """{pin: (direction, {layer: [lines]})}, {layer: [obstruction lines]} and SIZE of one LEF MACRO."""
    pins, obstruction, size = {}, {}, None
    section, layer = None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE" and section is None:
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            section = pins.setdefault(words[1], [None, {}])
        elif words[0] == "DIRECTION" and isinstance(section, list):
            section[0] = words[1]
        elif words[0] == "OBS":
            section = obstruction
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            shapes = section[1] if isinstance(section, list) else section
            shapes.setdefault(layer, []).append(" ".join(words))
        elif words[0] == "END" and len(words) == 1 and section is obstruction:
            section = None
        elif words[0] == "END" and len(words) == 2 and words[1] in pins:
            section = None
    return {name: (direction, shapes) for name, (direction, shapes) in pins.items()}, obstruction, size


def polygon(line):
    values = [float(word) for word in line.rstrip(" ;").split()[1:]]
    if line.startswith("RECT"):
        return gdstk.rectangle(values[:2], values[2:])
    return gdstk.Polygon(list(zip(values[0::2], values[1::2])))


def draw_cell(name="lef_cell", sites=3):
    """A small cell: A on li1, Y on li1 with metal past its pin shape, a strap and a met1 stub."""
    cell = Cell(name, sites)
    cell.frame()
    cell.pin("A", "li1", 0.155, 1.0, 0.325, 2.0)
    cell.rect("li1", 0.635, 2.6, 0.805, 2.9)
    cell.pin("Y", "li1", 0.635, 0.6, 0.805, 2.6, direction="OUTPUT")
    cell.rect("li1", 1.115, 0.5, 1.285, 1.5)
    cell.mcon(1.2, 1.295)
    return cell


# tech_lef

def test_tech_lef_replaces_site():
    text = lef.tech_lef(KIT)
    assert re.findall(r"^SITE (\S+)", text, re.M) == ["wb_core"]
    site = block(text, "SITE", "wb_core")
    assert "SIZE 0.480 BY 3.330 ;" in site
    assert "CLASS CORE ;" in site and "SYMMETRY Y ;" in site
    assert "unitdbl" not in text and "6.66" not in text


def test_tech_lef_keeps_layers_and_header():
    text = lef.tech_lef(KIT)
    for layer in ROUTING + ["mcon", "via", "via2", "via3", "via4"]:
        assert block(text, "LAYER", layer) == block(KIT, "LAYER", layer)
    assert "MANUFACTURINGGRID 0.005 ;" in text
    assert text.rstrip().endswith("END LIBRARY")


def test_tech_lef_adds_wells_once():
    text = lef.tech_lef(KIT)
    for well in ("nwell", "pwell"):
        assert len(re.findall(rf"^LAYER {well}\s*$", text, re.M)) == 1
        assert "TYPE MASTERSLICE ;" in block(text, "LAYER", well)

    # keep a kit's own well layer and add no second one
    with_nwell = KIT.replace("LAYER li1\n", "LAYER nwell\n  TYPE MASTERSLICE ;\nEND nwell\n\nLAYER li1\n")
    text = lef.tech_lef(with_nwell)
    assert len(re.findall(r"^LAYER nwell\s*$", text, re.M)) == 1
    assert len(re.findall(r"^LAYER pwell\s*$", text, re.M)) == 1

    # add nothing when run on its own output
    assert lef.tech_lef(lef.tech_lef(KIT)) == lef.tech_lef(KIT)


def test_tech_lef_keeps_layers_between_sites():
    double = block(KIT, "SITE", "unitdbl")
    split = KIT.replace(double, "").replace("END LIBRARY", double + "\nEND LIBRARY")
    text = lef.tech_lef(split)
    assert re.findall(r"^SITE (\S+)", text, re.M) == ["wb_core"]
    for layer in ROUTING:
        assert block(text, "LAYER", layer)


def test_tech_lef_rejects_kit_without_site():
    text = KIT.replace(block(KIT, "SITE", "unit"), "").replace(block(KIT, "SITE", "unitdbl"), "")
    with pytest.raises(LefError, match="defines no SITE"):
        lef.tech_lef(text)


def test_tech_lef_rejects_kit_without_grid():
    with pytest.raises(LefError, match="no MANUFACTURINGGRID"):
        lef.tech_lef(KIT.replace("MANUFACTURINGGRID 0.005 ;\n", ""))


def test_tech_lef_rejects_other_grid():
    with pytest.raises(LefError, match="grid is 0.001"):
        lef.tech_lef(KIT.replace("MANUFACTURINGGRID 0.005 ;", "MANUFACTURINGGRID 0.001 ;"))


@pytest.mark.parametrize("layer", ROUTING)
def test_tech_lef_rejects_missing_routing_layer(layer):
    with pytest.raises(LefError, match=f"no LAYER {layer}$"):
        lef.tech_lef(KIT.replace(block(KIT, "LAYER", layer), ""))


# write_tech_lef

def test_write_tech_lef(tmp_path):
    out = lef.write_tech_lef(CASES / "lef_kit.tlef", tmp_path / "platform" / "wb_tech.lef")
    text = out.read_text()
    assert text.startswith("# Generated by wanderbits.lef from lef_kit.tlef")
    assert text.split("\n", 1)[1] == lef.tech_lef(KIT)


def test_write_tech_lef_rejects_missing_kit(tmp_path):
    with pytest.raises(LefError, match="no kit tech LEF"):
        lef.write_tech_lef(tmp_path / "absent.tlef", tmp_path / "wb_tech.lef")
    assert not (tmp_path / "wb_tech.lef").exists()


# directions

def test_directions_over_lines_and_power_pins():
    assert lef.directions(MODEL, "lef_cell") == {
        "A": "INPUT", "VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT", "Y": "OUTPUT"}


def test_directions_declared_in_body():
    text = "module lef_body (A, B, Y);\n  input A,\n    B;\n  output reg Y;\nendmodule\n"
    assert lef.directions(text, "lef_body") == {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}


def test_directions_picks_named_module():
    text = MODEL.replace("lef_cell", "lef_first") + MODEL.replace("output wire Y", "output wire Z")
    assert lef.directions(text, "lef_cell")["Z"] == "OUTPUT"
    assert "Z" not in lef.directions(text, "lef_first")


def test_directions_ignores_comments():
    text = MODEL.replace("input  wire A,", "input  wire A,  // output stage enable")
    assert lef.directions(text, "lef_cell") == lef.directions(MODEL, "lef_cell")


def test_directions_rejects_missing_module():
    with pytest.raises(LefError, match="no module lef_cell"):
        lef.directions("// lef_cell model\n`timescale 1ns / 1ps\n", "lef_cell")


# abstract

def test_abstract_pins_and_size(tmp_path):
    path = draw_cell().write(tmp_path)
    text = lef.abstract(path, MODEL, "lef_cell")
    pins, _, size = parse_macro(text)
    assert text.startswith("MACRO lef_cell\n") and text.endswith("END lef_cell\n")
    assert size == (1.44, 3.33)
    assert f"  SITE {tech.SITE} ;" in text.splitlines()
    assert {name: direction for name, (direction, _) in pins.items()} == {
        "A": "INPUT", "Y": "OUTPUT", "VGND": "INOUT", "VPWR": "INOUT", "VNB": "INOUT", "VPB": "INOUT"}
    assert pins["A"][1] == {"li1": ["RECT 0.155 1.000 0.325 2.000 ;"]}
    assert pins["Y"][1] == {"li1": ["RECT 0.635 0.600 0.805 2.600 ;"]}
    assert pins["VGND"][1] == {"met1": ["RECT 0.000 -0.240 1.440 0.240 ;"]}
    assert pins["VPWR"][1] == {"met1": ["RECT 0.000 3.090 1.440 3.570 ;"]}
    assert pins["VPB"][1] == {"nwell": ["RECT 0.000 1.660 1.440 3.330 ;"]}
    assert pins["VNB"][1] == {"pwell": ["RECT 0.000 0.000 1.440 1.660 ;"]}


def test_abstract_size_from_boundary(tmp_path):
    cell = Cell("lef_wide", 5)
    cell.frame()
    cell.pin("A", "li1", 0.155, 1.0, 0.325, 2.0)
    cell.pin("Y", "li1", 0.635, 0.6, 0.805, 2.6, direction="OUTPUT")
    pins, _, size = parse_macro(lef.abstract(cell.write(tmp_path), MODEL.replace("lef_cell", "lef_wide"), "lef_wide"))
    assert size == (2.4, 3.33)
    assert pins["VGND"][1] == {"met1": ["RECT 0.000 -0.240 2.400 0.240 ;"]}


def test_abstract_obstructions(tmp_path):
    path = draw_cell().write(tmp_path)
    pins, obstruction, _ = parse_macro(lef.abstract(path, MODEL, "lef_cell"))
    assert set(obstruction) == {"li1", "met1"}

    # find the strap, the metal past Y, the rail li1 and the met1 stub in OBS
    covered = {layer: gdstk.boolean([polygon(line) for line in lines], [], "or") for layer, lines in obstruction.items()}
    for layer, (x0, y0, x1, y1) in [("li1", (1.115, 0.5, 1.285, 1.5)), ("li1", (0.635, 2.6, 0.805, 2.9)),
                                    ("li1", (0.0, -0.085, 1.44, 0.085)), ("met1", (1.055, 1.18, 1.345, 1.41))]:
        missing = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), covered[layer], "not")
        assert sum(item.area() for item in missing) < 1e-9, f"{layer} {x0} {y0} {x1} {y1} is not in OBS"

    # keep every pin shape out of OBS
    for name, (_, shapes) in pins.items():
        for layer, lines in shapes.items():
            if layer not in obstruction:
                continue
            assert not set(lines) & set(obstruction[layer]), f"{name} shape in OBS"
            overlap = gdstk.boolean([polygon(line) for line in lines], covered[layer], "and")
            assert sum(item.area() for item in overlap) < 1e-9, f"OBS overlaps pin {name} on {layer}"


def test_abstract_internal_pin_goes_to_obstruction(tmp_path):
    cell = draw_cell()
    with cell.part(0.96, internal=["N"]) as part:
        part.pin("N", "li1", 0.635, 2.0, 0.805, 2.9)
    pins, obstruction, _ = parse_macro(lef.abstract(cell.write(tmp_path), MODEL, "lef_cell"))
    assert "N" not in pins
    covered = gdstk.boolean([polygon(line) for line in obstruction["li1"]], [], "or")
    missing = gdstk.boolean(gdstk.rectangle((1.595, 2.0), (1.765, 2.9)), covered, "not")
    assert sum(item.area() for item in missing) < 1e-9


def test_abstract_rejects_label_off_pin_shape(tmp_path):
    cell = draw_cell()
    cell.label("li1.label", "A", 1.2, 2.5)
    with pytest.raises(LefError, match="label A .* lies on no li1 pin shape"):
        lef.abstract(cell.write(tmp_path), MODEL, "lef_cell")


def test_abstract_rejects_port_without_pin(tmp_path):
    model = MODEL.replace("input  wire A,", "input  wire A,\n    input  wire B,")
    with pytest.raises(LefError, match="port B has no pin shape"):
        lef.abstract(draw_cell().write(tmp_path), model, "lef_cell")


def test_abstract_rejects_pin_that_is_no_port(tmp_path):
    cell = draw_cell()
    cell.pin("Z", "li1", 1.595, 1.0, 1.765, 2.0, direction="OUTPUT")
    with pytest.raises(LefError, match="pin Z is no port"):
        lef.abstract(cell.write(tmp_path), MODEL, "lef_cell")


def test_abstract_rejects_well_label_that_is_no_port(tmp_path):
    model = MODEL.replace("inout  wire VGND, VNB,", "inout  wire VGND,")
    with pytest.raises(LefError, match="pin VNB is no port"):
        lef.abstract(draw_cell().write(tmp_path), model, "lef_cell")


def test_abstract_rejects_width_of_part_of_a_site(tmp_path):
    cell = draw_cell()

    # stretch the boundary by half a site, so that only the width is wrong
    [boundary] = [item for item in cell.gds.polygons if (item.layer, item.datatype) == tech.LAYERS["prBoundary"]]
    cell.gds.remove(boundary)
    cell.rect("prBoundary", 0, 0, 1.68, 3.33)
    with pytest.raises(LefError, match="no whole number of 0.48 um sites"):
        lef.abstract(cell.write(tmp_path), MODEL, "lef_cell")


def test_abstract_rejects_missing_layout(tmp_path):
    with pytest.raises(LefError, match="no layout at"):
        lef.abstract(tmp_path / "lef_cell.gds", MODEL, "lef_cell")


def test_abstract_rejects_missing_cell(tmp_path):
    path = draw_cell().write(tmp_path)
    with pytest.raises(LefError, match="has no cell lef_other"):
        lef.abstract(path, MODEL.replace("lef_cell", "lef_other"), "lef_other")


def test_abstract_rejects_model_without_module(tmp_path):
    path = draw_cell().write(tmp_path)
    with pytest.raises(LefError, match="no module lef_cell"):
        lef.abstract(path, "// lef_cell model\n`timescale 1ns / 1ps\n", "lef_cell")
