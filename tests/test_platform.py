"""ORFS platform generator tests"""

import re
from pathlib import Path

import pytest

from wanderbits import lef, platform, spice, tech
from wanderbits.platform import PlatformError

CASES = Path(__file__).resolve().parent / "cases"
PINS = {"wb_buf_1": "A X", "wb_buf_4": "A X", "wb_inv_1": "A Y", "wb_tiehi_1": "HI", "wb_tielo_1": "LO",
        "wb_detff_1": "CLK D Q", "wb_pulselatch_1": "D P PB Q"}
CELLS = [platform.TAP, *platform.FILLS, *PINS]


def macro(name):
    pins = "".join(f"  PIN {pin}\n    DIRECTION INOUT ;\n  END {pin}\n" for pin in PINS.get(name, "").split())
    return f"MACRO {name}\n  CLASS CORE ;\n  SIZE 0.480 BY 3.330 ;\n  SITE {tech.SITE} ;\n{pins}END {name}\n"


@pytest.fixture
def views(tmp_path):
    """Views of every cell that the platform names, and the flow's platform files, under tmp_path."""
    print("write views of", len(CELLS), "cells")
    (tmp_path / "views/lef").mkdir(parents=True)
    (tmp_path / "views/lib").mkdir()
    (tmp_path / "gds").mkdir()
    (tmp_path / "views/lef/wb_tech.lef").write_text(lef.tech_lef((CASES / "lef_kit.tlef").read_text()))
    for name in CELLS:
        (tmp_path / "views/lef" / f"{name}.lef").write_text(f"VERSION 5.7 ;\n\n{macro(name)}\nEND LIBRARY\n")
        (tmp_path / "gds" / f"{name}.gds").write_bytes(b"")
    for corner in spice.CORNERS:
        cells = "".join(f'  cell ("{name}") {{\n  }}\n' for name in CELLS)
        (tmp_path / "views/lib" / f"wb_{corner}.lib").write_text(f'library ("wb_{corner}") {{\n{cells}}}\n')
    for source in platform.FLOW_FILES:
        (tmp_path / "flow" / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "flow" / source).write_text(f"# {source}\n")
    return tmp_path


def write(root):
    return platform.write(root / "views", root / "gds", root / "platform", root / "flow")


def test_tracks_follow_the_row_template(views):
    write(views)
    found = {}
    for line in (views / "platform/make_tracks.tcl").read_text().splitlines():
        if line.startswith("make_tracks"):
            words = line.split()
            options = dict(zip(words[2::2], (float(word) for word in words[3::2])))
            found[words[1]] = (options["-x_offset"], options["-x_pitch"], options["-y_offset"], options["-y_pitch"])
    print("tracks:", found)
    assert found == {layer: tuple(values) for layer, values in tech.TRACKS.items()}


def test_tap_distance_is_the_flow_distance(views):
    write(views)
    text = (views / "platform/tapcell.tcl").read_text()
    distance = float(re.search(r"-distance\s+([\d.]+)", text)[1])
    print("tapcell distance", distance)
    assert distance == tech.TAP_DISTANCE_FLOW < tech.TAP_DISTANCE


def test_config_names_the_cells_and_corners(views):
    cells = write(views)
    assert cells == sorted(CELLS)
    settings = {}
    for line in (views / "platform/config.mk").read_text().splitlines():
        if line.startswith("export "):
            name, value = line[len("export "):].split(" = ", 1)
            assert name not in settings, f"{name} set twice"
            settings[name] = value
    print("config.mk sets", len(settings), "variables")
    assert settings["TAP_CELL_NAME"] == "wb_tap_1"
    assert settings["FILL_CELLS"].split() == ["wb_fill_1", "wb_fill_2", "wb_fill_4", "wb_fill_8"]
    assert settings["TIEHI_CELL_AND_PORT"] == "wb_tiehi_1 HI"
    assert settings["TIELO_CELL_AND_PORT"] == "wb_tielo_1 LO"
    assert settings["CTS_BUF_LIST"] == "wb_buf_4"
    assert settings["MIN_BUF_CELL_AND_PORTS"] == "wb_buf_4 A X"
    assert set(settings["DONT_USE_CELLS"].split()) == {"wb_detff_1", "wb_pulselatch_1"}
    assert settings["PLACE_SITE"] == tech.SITE
    assert settings["CORNERS"].split() == ["ss_100C_1v60", "ff_n40C_1v95"]
    for corner in settings["CORNERS"].split():
        assert settings[f"{corner.upper()}_LIB_FILES"].endswith(f"/lib/wb_{corner}.lib")
    assert len(settings["GDS_FILES"].split()) == len(CELLS)


def test_merged_lef_holds_every_cell_once(views):
    write(views)
    text = (views / "platform/lef/wb_merged.lef").read_text()
    names = re.findall(r"^MACRO (\S+)", text, re.M)
    print("merged LEF macros:", names)
    assert sorted(names) == sorted(CELLS)
    assert text.count("END LIBRARY") == 1
    assert re.search(rf"^SITE {tech.SITE}$", (views / "platform/lef/wb_tech.lef").read_text(), re.M)


def test_rails_of_the_grid_are_the_row_rails(views):
    write(views)
    text = (views / "platform/pdn.tcl").read_text()
    rails = re.search(r"-layer met1 -width ([\d.]+) -followpins", text)
    assert rails and float(rails[1]) == tech.RAIL_WIDTH


def test_missing_layout_fails(views):
    (views / "gds/wb_inv_1.gds").unlink()
    with pytest.raises(PlatformError, match="wb_inv_1 has a LEF abstract but no layout"):
        write(views)


def test_cell_missing_from_a_corner_fails(views):
    path = views / "views/lib/wb_ff_n40C_1v95.lib"
    path.write_text(path.read_text().replace('cell ("wb_buf_1")', 'cell ("wb_other_1")'))
    with pytest.raises(PlatformError, match="wb_ff_n40C_1v95.lib has no cell wb_buf_1"):
        write(views)


def test_missing_liberty_file_fails(views):
    (views / "views/lib/wb_ss_100C_1v60.lib").unlink()
    with pytest.raises(PlatformError, match="no Liberty file"):
        write(views)


def test_named_cell_without_views_fails(views):
    for folder, suffix in (("views/lef", "lef"), ("gds", "gds")):
        (views / folder / f"wb_buf_4.{suffix}").unlink()
    with pytest.raises(PlatformError, match="no views of wb_buf_4, which the platform names"):
        write(views)


def test_tie_without_its_port_fails(views):
    path = views / "views/lef/wb_tiehi_1.lef"
    path.write_text(path.read_text().replace("PIN HI", "PIN X").replace("END HI", "END X"))
    with pytest.raises(PlatformError, match="wb_tiehi_1 has no pin HI"):
        write(views)


def test_missing_flow_file_fails(views):
    (views / "flow/sky130hs/setRC.tcl").unlink()
    with pytest.raises(PlatformError, match="setRC.tcl"):
        write(views)


def test_command_reports_a_missing_view(views, capsys):
    (views / "views/lef/wb_tech.lef").unlink()
    status = platform.main(["--views", str(views / "views"), "--gds", str(views / "gds"), "--out", str(views / "platform"),
                            "--flow-platforms", str(views / "flow")])
    assert status == 1
    assert "no tech LEF" in capsys.readouterr().err
    assert not (views / "platform").exists()


def test_rewrite_keeps_unchanged_files_and_drops_removed_cells(views):
    write(views)
    config = views / "platform/config.mk"
    before = config.stat().st_mtime_ns
    (views / "platform/gds/wb_gone_1.gds").write_bytes(b"")
    (views / "views/lef/wb_inv_1.lef").write_text((views / "views/lef/wb_inv_1.lef").read_text() + "\n")
    write(views)
    print("config.mk kept:", config.stat().st_mtime_ns == before)
    assert config.stat().st_mtime_ns == before
    assert not (views / "platform/gds/wb_gone_1.gds").exists()
    assert "\nEND LIBRARY" in (views / "platform/lef/wb_merged.lef").read_text()
