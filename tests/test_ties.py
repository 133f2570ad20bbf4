"""Tie cell tests"""

import pytest

from wanderbits import build, lef, spice, tech
from wanderbits.draw import DrawError, sizes

TIES = {"wb_tiehi_1": "HI", "wb_tielo_1": "LO"}
EXTRACTED = build.ROOT / "build" / "extracted"
MCON = tech.RULES["mcon.size"] / 2
LOAD = 100e-6


def pin_box(cell, name):
    [label] = [item for item in cell.gds.labels if item.text == name]
    pins = [item.bounding_box() for item in cell.gds.polygons if (item.layer, item.datatype) == tech.LAYERS["li1.pin"]]
    [box] = [((x0, y0), (x1, y1)) for (x0, y0), (x1, y1) in pins
             if x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1]
    return box


def landings(box, width):
    """li1 and met1 tracks whose mcon lies wholly on the pin."""
    (x0, y0), (x1, y1) = box
    columns = [x for x in tech.li1_tracks(width) if x0 <= x - MCON + 1e-9 and x + MCON <= x1 + 1e-9]
    rows = [y for y in tech.met1_tracks() if y0 <= y - MCON + 1e-9 and y + MCON <= y1 + 1e-9]
    return columns, rows


def diffusion_heights(cell):
    found = []
    for polygon in cell.gds.polygons:
        if (polygon.layer, polygon.datatype) == tech.LAYERS["diff"]:
            (_, y0), (_, y1) = polygon.bounding_box()
            found.append(round(y1 - y0, 3))
    return sorted(found)


# views

@pytest.mark.parametrize("name", TIES)
def test_ties_ports_in_the_kit_order(name):
    output = TIES[name]
    [subckt] = [line.split() for line in (build.ROOT / "cells" / f"{name}.spice").read_text().splitlines()
                if line.lower().startswith(".subckt")]
    assert subckt[1:] == [name, "VGND", "VNB", "VPB", "VPWR", output]
    ports = lef.directions((build.ROOT / "cells" / f"{name}.v").read_text(), name)
    assert ports == {"VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT", output: "OUTPUT"}


# drawing

@pytest.mark.parametrize("name", TIES)
def test_ties_draw_two_sites_with_the_output_on_a_track(name):
    cell = build.load(name).draw()
    columns, rows = landings(pin_box(cell, TIES[name]), cell.width)
    print(f"{name}: {cell.sites} sites, {TIES[name]} on li1 track {columns} over met1 tracks {rows}")
    assert cell.sites == 2
    assert columns == [0.72]
    assert len(rows) >= 2


@pytest.mark.parametrize("name", TIES)
def test_ties_diffusions_follow_the_schematic(name):
    widths = sorted(round(width, 3) for width, _ in sizes(name).values())
    assert diffusion_heights(build.load(name).draw()) == widths


@pytest.mark.parametrize("name", TIES)
def test_ties_narrowest_devices_still_give_two_landings(name, monkeypatch):
    module = build.load(name)
    monkeypatch.setattr(module, "sizes", lambda _: {"XMN": (0.42, 0.15), "XMP": (0.42, 0.15)})
    cell = module.draw()
    _, rows = landings(pin_box(cell, TIES[name]), cell.width)
    assert len(rows) >= 2
    assert diffusion_heights(cell) == [0.42, 0.42]


@pytest.mark.parametrize("name", TIES)
@pytest.mark.parametrize("devices, message", [
    ({"XMN": (0.42, 0.15), "XMP": (0.42, 0.2)}, "one length"),
    ({"XMN": (0.42, 0.3), "XMP": (0.42, 0.3)}, "past the side margins"),
    ({"XMN": (0.42, 0.15), "XMP": (1.25, 0.15)}, "P band limit"),
    ({"XMN": (0.95, 0.15), "XMP": (0.42, 0.15)}, "N band limit"),
    ({"XMN": (0.42, 0.15)}, "draws XMN and XMP"),
])
def test_ties_refuse_devices_that_do_not_fit(name, devices, message, monkeypatch):
    module = build.load(name)
    monkeypatch.setattr(module, "sizes", lambda _: devices)
    with pytest.raises(DrawError, match=message):
        module.draw()


# extracted circuit

@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    """Outputs, gate nodes and supply currents of both extracted ties at tt, 1.8 V, 25 C."""
    netlists = [EXTRACTED / f"{name}.spice" for name in TIES]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        pytest.fail(f"no extracted netlist at {', '.join(missing)}; run signoff extract on a configuration "
                    "that lists wb_tiehi_1 and wb_tielo_1 first")

    # One source sets the load of both outputs. A positive load draws current out of the output pin.
    body = """
Vpwr_hi vpwr_hi 0 {vdd}
Vpwr_lo vpwr_lo 0 {vdd}
Vload load 0 0
Xhi 0 0 vpwr_hi vpwr_hi hi wb_tiehi_1
Xlo 0 0 vpwr_lo vpwr_lo lo wb_tielo_1
Ghi hi 0 load 0 1
Glo lo 0 load 0 1
"""
    # Sweep one step past each load, because a DC measure cannot find a value at the end of its sweep
    step = f"{LOAD * 1e6:g}u"
    control = [f"dc Vload -{2 * LOAD * 1e6:g}u {2 * LOAD * 1e6:g}u {step}", "let leak_hi = -i(vpwr_hi)",
               "let leak_lo = -i(vpwr_lo)"]
    for net in ("hi", "lo"):
        control += [f"meas dc {net}_open find v({net}) at=0",
                    f"meas dc {net}_drawn find v({net}) at={step}",
                    f"meas dc {net}_sunk find v({net}) at=-{step}",
                    f"meas dc {net}_gate find v(x{net}.g) at=0",
                    f"meas dc {net}_leakage find leak_{net} at=0"]
    corner = spice.CORNERS["tt_025C_1v80"]
    deck = spice.deck("wb_tiehi_1 and wb_tielo_1 output levels", corner, body, "\n".join(control), includes=netlists)
    print(f"running ngspice on the extracted ties at {corner.name}, loads of 0 and {step}A")
    required = [f"{net}_{item}" for net in ("hi", "lo") for item in ("open", "drawn", "sunk", "gate", "leakage")]
    found = spice.read(spice.run(deck, tmp_path_factory.mktemp("ties")), required=required)
    for net in ("hi", "lo"):
        print(f"{net.upper()}: {found[f'{net}_open']:.4f} V open, {found[f'{net}_drawn']:.4f} V with {step}A drawn, "
              f"{found[f'{net}_sunk']:.4f} V with {step}A sunk, gate {found[f'{net}_gate']:.4f} V, "
              f"{found[f'{net}_leakage']:.3g} A from VPWR")
    return found


def test_ties_open_outputs_sit_on_their_rails(levels):
    assert levels["hi_open"] == pytest.approx(1.8, abs=1e-3)
    assert levels["lo_open"] == pytest.approx(0.0, abs=1e-3)


def test_ties_gates_are_held_at_the_far_rail(levels):
    assert levels["hi_gate"] < 0.1
    assert levels["lo_gate"] > 1.7


def test_ties_hold_their_level_against_the_load(levels):
    assert levels["hi_drawn"] > 0.9
    assert levels["lo_sunk"] < 0.9


def test_ties_leak_under_a_picoampere(levels):
    assert abs(levels["hi_leakage"]) < 1e-12
    assert abs(levels["lo_leakage"]) < 1e-12
