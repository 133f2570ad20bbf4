"""Cell library tests"""

import gdstk
import pytest

from wanderbits import build, lef, tech

DRAWN = [name for name in build.CELLS if (build.ROOT / "cells" / f"{name}.py").is_file()]


def test_cells_some_drawn():
    assert DRAWN, "no cell of build.CELLS has a drawing"


@pytest.mark.parametrize("name", DRAWN)
def test_cells_draw_whole_sites(name, tmp_path):
    cell = build.load(name).draw()
    assert cell.name == name
    sites = cell.width / tech.SITE_WIDTH
    assert abs(sites - round(sites)) < 1e-9 and round(sites) == cell.sites

    # read the boundary back from the written layout
    path = cell.write(tmp_path)
    [read] = [item for item in gdstk.read_gds(str(path)).cells if item.name == name]
    [boundary] = [item for item in read.polygons if (item.layer, item.datatype) == tech.LAYERS["prBoundary"]]
    (x0, y0), (x1, y1) = boundary.bounding_box()
    assert [round(value, 3) for value in (x0, y0, x1, y1)] == [0, 0, cell.width, tech.ROW_HEIGHT]


@pytest.mark.parametrize("name", DRAWN)
def test_cells_abstract(name, tmp_path):
    path = build.load(name).draw().write(tmp_path / "gds")
    out = lef.write_abstract(path, build.ROOT / "cells" / f"{name}.v", name, tmp_path / "lef" / f"{name}.lef")
    text = out.read_text()
    assert f"MACRO {name}\n" in text and f"END {name}\n" in text
    assert text.rstrip().endswith("END LIBRARY")
    for port in lef.directions((build.ROOT / "cells" / f"{name}.v").read_text(), name):
        assert f"  PIN {port}\n" in text


def test_pulsegen_drives_pb_from_p():
    devices = {}
    for line in (build.ROOT / "cells" / "wb_pulsegen_1.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            devices[words[0]] = words[1:5]
    print(f"{len(devices)} devices in the generator's schematic")
    assert len(devices) == 18
    assert devices["XMN7"][:2] == ["P", "X"] and devices["XMP7"][:2] == ["P", "X"]
    assert devices["XMN8"][:2] == ["PB", "P"] and devices["XMP8"][:2] == ["PB", "P"]
    assert [name for name, nets in devices.items() if "PB" in nets] == ["XMN8", "XMP8"]


@pytest.mark.parametrize("net", ["P", "PB"])
def test_pulsegen_landing_on_its_pin(net):
    generator = build.load("wb_pulsegen_1")
    cell = generator.draw()
    x, y = generator.LANDINGS[net]
    assert y == tech.PULSE_TRACKS[net]
    assert x in tech.li1_tracks(cell.width)

    # find the pin shape under the net's label and check that it holds the mcon of the landing
    [label] = [item for item in cell.gds.labels if item.text == net]
    pins = [item.bounding_box() for item in cell.gds.polygons if (item.layer, item.datatype) == tech.LAYERS["li1.pin"]]
    [((x0, y0), (x1, y1))] = [box for box in pins
                              if box[0][0] <= label.origin[0] <= box[1][0] and box[0][1] <= label.origin[1] <= box[1][1]]
    half = tech.RULES["mcon.size"] / 2
    assert x0 <= x - half + 1e-9 and x + half <= x1 + 1e-9
    assert y0 <= y - half + 1e-9 and y + half <= y1 + 1e-9
