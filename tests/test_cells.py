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
