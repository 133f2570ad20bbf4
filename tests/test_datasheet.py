"""Datasheet tests"""

import json

import pytest

from wanderbits import characterise, datasheet, paper, spice
from wanderbits.spice import SpiceError

CORNER = "tt_025C_1v80"
KIT = paper.KIT
CLK_SLEWS = [0.01, 0.1, 0.4]
D_SLEWS = [0.01, 0.15, 1.5]


def constraint(middle):
    """A 3 x 3 table (ns) whose row at CLK 0.1 ns runs from `middle` at D 0.01 ns up by 0.14 ns to D 0.15 ns."""
    row = [middle, middle + 0.14, middle + 1.0]
    return {"related": "CLK", "index_1": CLK_SLEWS, "index_2": D_SLEWS,
            "rise_constraint": [[value + 0.5 for value in row], row, [value - 0.5 for value in row]],
            "fall_constraint": [[value + 0.5 for value in row], row, [value - 0.5 for value in row]]}


def states():
    cell = characterise.KIT[KIT]
    return [run.meta["state"] for run in characterise.plan(cell, "leakage", spice.CORNERS[CORNER].vdd)]


def write_results(folder, setup=(0.05, 0.03), hold=(-0.2, -0.1), leakage=None):
    """Results of the three parts; setup and hold give the rise and fall tables' values at the reference slews."""
    sections = {"tables": {}, "pins": {}, "leakage": {}, "constraints": {}}
    parts = {"setup_rise": {"constraints": {"setup_rising": constraint(setup[0])}},
             "hold_rise": {"constraints": {"hold_rising": constraint(hold[0])}},
             "leakage": {"leakage": leakage or {state: 0.01 * (index + 1) for index, state in enumerate(states())}}}
    parts["setup_rise"]["constraints"]["setup_rising"]["fall_constraint"] = constraint(setup[1])["fall_constraint"]
    parts["hold_rise"]["constraints"]["hold_rising"]["fall_constraint"] = constraint(hold[1])["fall_constraint"]
    for part, data in parts.items():
        path = folder / CORNER / f"{KIT}.{part}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(dict(sections, cell=KIT, part=part, corner=CORNER, **data)))
    return folder


# the kit's characterised figures

@pytest.mark.parametrize("setup, hold", [((0.05, 0.03), (-0.2, -0.1)), ((0.03, 0.05), (-0.1, -0.2))])
def test_datasheet_reads_the_kit_results_at_the_reference_slew(tmp_path, setup, hold):
    found = datasheet.characterised_figures(CORNER, write_results(tmp_path, setup, hold))
    print(found)
    # at CLK 0.1 ns and D 0.1 ns, 0.09/0.14 of the way from D 0.01 ns to 0.15 ns: the larger of rise and fall
    assert found["constraints"]["setup_rising"] == pytest.approx((0.05 + 0.09) * 1e-9)
    assert found["constraints"]["hold_rising"] == pytest.approx((-0.1 + 0.09) * 1e-9)
    assert found["leakage"] == pytest.approx(0.045e-9)
    assert min(found["states"].values()) == pytest.approx(0.01e-9)
    assert len(found["states"]) == 8


def test_datasheet_fails_without_the_kit_results(tmp_path):
    with pytest.raises(SpiceError, match="no characterisation result.*compare --flop"):
        datasheet.characterised_figures(CORNER, tmp_path)
    write_results(tmp_path)
    (tmp_path / CORNER / f"{KIT}.hold_rise.json").unlink()
    with pytest.raises(SpiceError, match="hold_rise.json.*compare --flop"):
        datasheet.characterised_figures(CORNER, tmp_path)


def test_datasheet_fails_on_a_garbled_kit_result(tmp_path):
    write_results(tmp_path)
    path = tmp_path / CORNER / f"{KIT}.setup_rise.json"
    good = path.read_text()
    path.write_text(good[:40])
    with pytest.raises(SpiceError, match="not readable"):
        datasheet.characterised_figures(CORNER, tmp_path)

    # a hole in a table, a short row, an index that falls, a lost table
    for change, match in ((lambda entry: entry["rise_constraint"][1].__setitem__(1, None), "not a list of numbers"),
                          (lambda entry: entry["fall_constraint"][2].pop(), "not 3 x 3"),
                          (lambda entry: entry.__setitem__("index_2", [0.01, 1.5, 0.15]), "rising values"),
                          (lambda entry: entry.pop("rise_constraint"), "has no 'rise_constraint'")):
        data = json.loads(good)
        change(data["constraints"]["setup_rising"])
        path.write_text(json.dumps(data))
        with pytest.raises(SpiceError, match=match):
            datasheet.characterised_figures(CORNER, tmp_path)


@pytest.mark.parametrize("change, match", [
    (lambda leakage: leakage.pop("CLK&D&Q"), "CLK&D&Q differ"),
    (lambda leakage: leakage.__setitem__("CLK&D&Q", "12"), "not a list of numbers"),
    (lambda leakage: leakage.__setitem__("CLK&D&Q", 0.0), "not positive"),
])
def test_datasheet_fails_on_a_garbled_kit_leakage(tmp_path, change, match):
    leakage = {state: 0.01 for state in states()}
    change(leakage)
    write_results(tmp_path, leakage=leakage)
    with pytest.raises(SpiceError, match=match):
        datasheet.characterised_figures(CORNER, tmp_path)


# the table

def bench():
    run = {"delays": {"rise_rise": 4.6e-10, "rise_fall": 4.0e-10}, "energy": {"clock": 2e-14, "data": 1e-15,
                                                                              "cell": 6e-14}, "slot": 4e-9}
    flop = dict(run, delays={f"{clock}_{way}": 4e-10 for clock in ("rise", "fall") for way in ("rise", "fall")})
    return {"extracted": {"flop": flop, "rate": run, "clock": dict(run, slot=8e-9)}, "spice": {"rate": run}}


def fake_sources(monkeypatch, published):
    ours = {"area": 30.0, "leakage": 8e-12,
            "constraints": {f"{kind}_{edge}": 1e-10 for kind in ("setup", "hold") for edge in ("rising", "falling")}}
    monkeypatch.setattr(datasheet, "liberty_figures", lambda path, cell: ours if cell == paper.FLOP else published)
    monkeypatch.setattr(datasheet, "pulse_widths", lambda corner, extracted: {"rise": 2e-10, "fall": 2e-10})
    monkeypatch.setattr(datasheet, "bench_figures", lambda corner: bench())


def test_datasheet_table_gives_the_characterised_kit_beside_its_liberty(tmp_path, monkeypatch):
    published = {"area": 20.02, "leakage": 14.65e-9,
                 "constraints": {"setup_rising": 1.23e-10, "hold_rising": -4.5e-11}}
    fake_sources(monkeypatch, published)
    text = datasheet.tables([CORNER], kit_results=write_results(tmp_path))
    print(text)
    rows = [block.split("\n     - ") for block in text.split("   * - ")[1:]]
    found = {row[0]: [cell.strip() for cell in row[1:]] for row in rows}
    assert found["setup, rising edge (ps)"] == ["100", "140", "--", "characterisation"]
    assert found["setup, rising edge, kit Liberty (ps)"] == ["--", "123", "123", "kit Liberty"]
    assert found["hold, rising edge (ps)"] == ["100", "-10", "--", "characterisation"]
    assert found["hold, rising edge, kit Liberty (ps)"] == ["--", "-45", "-45", "kit Liberty"]
    assert found["setup, falling edge (ps)"] == ["100", "--", "--", "characterisation"]
    assert "setup, falling edge, kit Liberty (ps)" not in found
    assert found["leakage (pW)"] == ["8.0", "45.0", "--", "characterisation"]
    assert found["leakage, kit Liberty (pW)"] == ["--", "14650.0", "14650.0", "kit Liberty"]
    assert found["area (um2)"] == ["30.00", "20.02", "20.02", "Liberty"]


def test_datasheet_tables_fail_without_the_kit_results(tmp_path, monkeypatch, capsys):
    fake_sources(monkeypatch, {"area": 20.02, "leakage": 1e-8, "constraints": {}})
    with pytest.raises(SpiceError, match="no characterisation result"):
        datasheet.tables([CORNER], kit_results=tmp_path)
    assert datasheet.main(["tables", "--corners", CORNER, "--kit-results", str(tmp_path)]) == 1
    assert "datasheet failed: no characterisation result" in capsys.readouterr().err
