"""Charge hand check tests"""

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from wanderbits import charge, spice
from wanderbits.spice import SpiceError

INPUTS = Path(__file__).resolve().parent / "cases"
TT = spice.CORNERS["tt_025C_1v80"]
MEASURED = INPUTS / "charge_paper_tt.json"

# measured energy of the tt case, J a stored bit
CASE_TOTAL = 2.1849271875e-14 + 1.7032865625000001e-15 + 7.998496875000001e-14

# a capacitance for every node, each different, F
CAPACITANCES = {node.net: (index + 1) * 1e-15 for index, node in enumerate(charge.NODES)}


def header_and_body(text):
    lines = text.strip().splitlines()
    return lines[0].split(), lines[1:]


# subckt with its inner nodes as ports

def test_with_ports_adds_exactly_the_inner_nodes_and_keeps_the_body():
    text = (INPUTS / "charge_cell.spice").read_text()
    words, body = header_and_body(charge.with_ports(text, "wb_detff_1", charge.INNER))
    assert words == [".subckt", "wb_detff_1", "CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", *charge.INNER]
    original = text.splitlines()
    start = original.index(".subckt wb_detff_1 CLK D VGND VNB VPB VPWR Q")
    assert body == original[start + 1:]
    assert body[-1] == ".ends wb_detff_1"
    assert not any("wb_inv_1" in line for line in body)


def test_with_ports_joins_a_continued_subckt_line():
    text = (INPUTS / "charge_cell_continued.spice").read_text()
    words, body = header_and_body(charge.with_ports(text, "wb_detff_1", charge.INNER))
    assert words == [".subckt", "wb_detff_1", "CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", *charge.INNER]
    assert body == text.splitlines()[3:]


def test_with_ports_fails_on_a_node_the_body_lacks():
    text = (INPUTS / "charge_cell.spice").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("X5 "))
    with pytest.raises(SpiceError, match="has no net xpg_ckb, xpg_n3$"):
        charge.with_ports(cut, "wb_detff_1", charge.INNER)


def test_with_ports_fails_on_a_node_that_is_already_a_port():
    text = (INPUTS / "charge_cell.spice").read_text()
    with pytest.raises(SpiceError, match="already has the port"):
        charge.with_ports(text, "wb_detff_1", ("Q", "xl_s"))


def test_with_ports_fails_without_the_cell():
    text = (INPUTS / "charge_cell.spice").read_text()
    with pytest.raises(SpiceError, match="no .subckt wb_detff_2"):
        charge.with_ports(text, "wb_detff_2", charge.INNER)


# capacitance from the AC current

def test_capacitance_of_a_hand_number():
    # 2.5 fF at 10 MHz and 1 V takes 2 pi 1e7 2.5e-15 = 157.08 nA, 90 degrees ahead of the voltage
    assert charge.capacitance(-157.0796e-9) == pytest.approx(2.5e-15, rel=1e-6)
    assert charge.capacitance(-157.0796e-9, frequency=1e6) == pytest.approx(25e-15, rel=1e-6)


def state_values(capacitances=CAPACITANCES):
    return {charge.value_name(node, *state): -2 * math.pi * charge.FREQUENCY * capacitances[node.net]
            for node in charge.NODES for state in charge.STATES}


def test_capacitances_of_every_state():
    found = charge.capacitances(state_values())
    for node in charge.NODES:
        assert found[node.net] == pytest.approx([CAPACITANCES[node.net]] * len(charge.STATES))


@pytest.mark.parametrize("value", [0.0, 1e-9, math.inf])
def test_capacitances_refuse_a_value_that_is_not_positive(value):
    values = state_values()
    values["imag_xpg_x_101"] = value
    with pytest.raises(SpiceError, match="capacitance of X is"):
        charge.capacitances(values)


def test_capacitances_fail_on_a_missing_state():
    values = state_values()
    del values["imag_q_110"]
    with pytest.raises(SpiceError, match="missing measurement.*imag_q_110"):
        charge.capacitances(values)


# charging events and the parts

def test_events_multiply_as_stated():
    stated = {
        "clk": 0.5, "d": 0.1, "xpg_ckb": 0.5, "xpg_a": 0.5, "xpg_c": 0.5, "xpg_x": 1.0, "xpg_n1": 0.5,
        "xpg_n2": 0.5, "xpg_n3": 0.5, "p": 1.0, "pb": 1.0, "xl_db": 0.1, "xl_s": 0.15, "q": 0.15, "load": 0.15,
    }
    found = {net: [value, 3 * value] for net, value in CAPACITANCES.items()}
    lines = charge.hand_lines(found, activity=0.3, data_activity=0.2, vdd=1.5, load=40e-15)
    assert [line.node.net for line in lines] == list(stated)
    for line in lines:
        mean = 40e-15 if line.node.net == "load" else 2 * CAPACITANCES[line.node.net]
        assert line.capacitance == pytest.approx(mean)
        assert line.events == stated[line.node.net]
        assert line.energy == pytest.approx(mean * 1.5**2 * stated[line.node.net])


def test_parts_add_the_nodes_of_each_supply():
    found = {net: [value] for net, value in CAPACITANCES.items()}
    lines = charge.hand_lines(found, activity=0.3, data_activity=0.2, vdd=1.0, load=40e-15)
    parts = charge.hand_parts(lines)
    energy = {line.node.net: line.energy for line in lines}
    assert parts["clock"] == pytest.approx(1e-15 * 0.5)
    assert parts["data"] == pytest.approx(2e-15 * 0.1)
    assert parts["load"] == pytest.approx(40e-15 * 0.15)
    inside = [net for net in energy if net not in ("clk", "d")]
    assert parts["cell"] == pytest.approx(sum(energy[net] for net in inside))
    assert parts["total"] == pytest.approx(sum(energy.values()))


def test_sequence_changes_a_quarter_of_the_bits_half_of_them_rises():
    activity, rises = charge.sequence_activity()
    assert activity == 0.25
    assert rises == 0.125


# band

@pytest.mark.parametrize("end", [0, 1])
def test_band_just_inside_and_just_outside_each_end(end):
    limit = charge.BAND[end]
    inward = 1 if end == 0 else -1
    assert charge.in_band(limit)
    assert charge.in_band(limit * (1 + inward * 1e-6))
    assert not charge.in_band(limit * (1 - inward * 1e-6))


def test_band_catches_a_factor_of_two_either_way_of_the_tt_ratio():
    ratio = 0.909
    assert charge.in_band(ratio)
    assert not charge.in_band(ratio / 2)
    assert not charge.in_band(ratio * 2)


# the bench's JSON

def test_read_measured_of_the_tt_case():
    measured = charge.read_measured(MEASURED)
    assert measured.energy["clock"] == pytest.approx(21.849e-15, rel=1e-4)
    assert measured.energy["load"] == pytest.approx(8.956e-15, rel=1e-4)
    assert measured.total == pytest.approx(CASE_TOTAL)
    assert (measured.activity, measured.data_activity) == (0.25, 0.25)


def test_read_measured_fails_without_the_file(tmp_path):
    with pytest.raises(SpiceError, match="no paper bench figures"):
        charge.read_measured(tmp_path / "tt_025C_1v80.json")


def test_read_measured_fails_on_garbled_json():
    with pytest.raises(SpiceError, match="not readable JSON"):
        charge.read_measured(INPUTS / "charge_paper_garbled.json")


def edited(tmp_path, change):
    data = json.loads(MEASURED.read_text())
    change(data["extracted"]["flop"])
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("key", ["energy", "activity", "data_activity", "cell", "errors"])
def test_read_measured_fails_on_a_missing_key(tmp_path, key):
    with pytest.raises(SpiceError, match=f"no extracted flop figure '{key}'"):
        charge.read_measured(edited(tmp_path, lambda flop: flop.pop(key)))


@pytest.mark.parametrize("part", ["clock", "data", "cell", "load"])
def test_read_measured_fails_on_a_missing_part(tmp_path, part):
    with pytest.raises(SpiceError, match=f"no {part} energy"):
        charge.read_measured(edited(tmp_path, lambda flop: flop["energy"].pop(part)))


@pytest.mark.parametrize("value", [0, -1e-15, "2e-14", None, True])
def test_read_measured_refuses_an_energy_that_is_not_a_positive_number(tmp_path, value):
    with pytest.raises(SpiceError, match="clock energy is .* not a positive number"):
        charge.read_measured(edited(tmp_path, lambda flop: flop["energy"].update(clock=value)))


def test_read_measured_refuses_a_run_with_wrong_bits(tmp_path):
    with pytest.raises(SpiceError, match="stored 1 wrong bit"):
        charge.read_measured(edited(tmp_path, lambda flop: flop.update(errors=1)))


# the deck, through a stand-in for ngspice

def stand_in(capacitances=CAPACITANCES, drop=None, garble=None, runs=None):
    """A spice.run that walks the deck's alter lines and checks each AC point's levels and sources."""
    def run(text, folder):
        vdd = TT.vdd
        control = text.split("\n.control\n")[1].split("\n.endc")[0].splitlines()
        sources = {f"vforce_{node.net}" for node in charge.NODES} | {"vclock_in", "vdata_in"}
        dc, ac, lines = {}, {name: 0.0 for name in sources}, []
        for line in control:
            altered = re.fullmatch(r"alter (\S+) (dc|acmag) = (\S+)", line)
            measured = re.fullmatch(r"let (imag_(\w+)_(\d)(\d)(\d)) = imag\(i\((\S+)\)\)", line)
            if altered:
                assert altered.group(1) in sources
                (dc if altered.group(2) == "dc" else ac)[altered.group(1)] = float(altered.group(3))
            elif measured:
                name, net, clock, data, level, source = measured.groups()
                clock, data, level = int(clock), int(data), int(level)
                assert source == f"vforce_{net}"
                assert [key for key, value in ac.items() if value] == [source]
                assert ac[source] == 1
                for node in charge.NODES:
                    wanted = level if node.net == net else node.static(clock, data)
                    assert dc[f"vforce_{node.net}"] == pytest.approx(wanted * vdd)
                assert dc["vclock_in"] == pytest.approx(vdd - dc["vforce_clk"])
                assert dc["vdata_in"] == pytest.approx(vdd - dc["vforce_d"])
                if name == drop:
                    continue
                value = -2 * math.pi * charge.FREQUENCY * capacitances[net] * (1 + 0.1 * level)
                if garble and name == garble.split()[0]:
                    lines.append(garble)
                else:
                    lines.append(f"{name} = {value!r}")
        if runs is not None:
            runs.append(Path(folder))
        return "\n".join(lines) + "\n"
    return run


@pytest.fixture
def extracted(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "section", lambda process: tmp_path / "models.spice")
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(INPUTS / "charge_cell.spice", folder / "wb_detff_1.spice")
    shutil.copy(INPUTS / "charge_cell.spice", folder / "wb_inv_1.spice")
    return folder


def test_measure_runs_both_clock_states_with_their_own_copy(monkeypatch, tmp_path, extracted):
    runs, before = [], (INPUTS / "charge_cell.spice").read_text()
    monkeypatch.setattr(spice, "run", stand_in(runs=runs))
    found = charge.measure(TT, tmp_path / "runs", extracted / "wb_detff_1.spice", extracted / "wb_inv_1.spice")
    assert sorted(folder.name for folder in runs) == ["clock_high", "clock_low"]
    for folder in runs:
        words, _ = header_and_body((folder / "wb_detff_1.spice").read_text())
        assert words[-len(charge.INNER):] == list(charge.INNER)
    for node in charge.NODES:
        assert sum(found[node.net]) / len(found[node.net]) == pytest.approx(1.05 * CAPACITANCES[node.net])
    assert (INPUTS / "charge_cell.spice").read_text() == before


def test_measure_fails_on_a_missing_value(monkeypatch, tmp_path, extracted):
    monkeypatch.setattr(spice, "run", stand_in(drop="imag_xl_db_010"))
    with pytest.raises(SpiceError, match="missing measurement.*imag_xl_db_010"):
        charge.measure(TT, tmp_path / "runs", extracted / "wb_detff_1.spice", extracted / "wb_inv_1.spice")


@pytest.mark.parametrize("garble", ["imag_p_100 = -2.4e-07.3", "imag_p_100 = nan"])
def test_measure_fails_on_a_garbled_value(monkeypatch, tmp_path, extracted, garble):
    monkeypatch.setattr(spice, "run", stand_in(garble=garble))
    with pytest.raises(SpiceError, match="unreadable result|is nan"):
        charge.measure(TT, tmp_path / "runs", extracted / "wb_detff_1.spice", extracted / "wb_inv_1.spice")


def test_measure_fails_without_the_netlist(tmp_path, extracted):
    with pytest.raises(SpiceError, match="no extracted netlist"):
        charge.measure(TT, tmp_path / "runs", extracted / "wb_detff_2.spice", extracted / "wb_inv_1.spice")


# the whole check

def arguments(tmp_path, extracted, measured=MEASURED):
    return ["--measured", str(measured), "--extracted", str(extracted), "--runs", str(tmp_path / "runs")]


def scaled(ratio):
    """Capacitances whose hand total is `ratio` of the tt case's measured total."""
    found = {net: [value * 1.05] for net, value in CAPACITANCES.items()}
    hand = charge.hand_parts(charge.hand_lines(found, 0.25, 0.25, TT.vdd))["total"]

    # the load is fixed, so the nodes take all of the scaling
    load = charge.LOAD * TT.vdd**2 * 0.125
    scale = (ratio * CASE_TOTAL - load) / (hand - load)
    return {net: value * scale for net, value in CAPACITANCES.items()}


@pytest.mark.parametrize("ratio, code", [(0.66, 0), (0.64, 1), (1.09, 0), (1.11, 1)])
def test_main_passes_only_inside_the_band(monkeypatch, tmp_path, extracted, capsys, ratio, code):
    monkeypatch.setattr(spice, "run", stand_in(scaled(ratio)))
    assert charge.main(arguments(tmp_path, extracted)) == code
    output = capsys.readouterr().out
    assert f"charge: hand/measured of the total is {ratio:.3f}, " in output
    for name in charge.PARTS.values():
        assert re.search(rf"^{re.escape(name)}  +\d+\.\d{{3}}  +\d+\.\d{{3}}  +\d\.\d{{3}}$", output, re.M)
    assert "mean of 8 states: CLK low and high, D low and high, the node at 0 and at VDD" in output
    assert re.search(r"^N3 +generator +0\.5000 +drained into X", output, re.M)
    assert re.search(r"^load on Q +8\.505 +8\.956 +0\.950$", output, re.M)


def test_main_fails_without_the_json(monkeypatch, tmp_path, extracted, capsys):
    monkeypatch.setattr(spice, "run", stand_in())
    assert charge.main(arguments(tmp_path, extracted, tmp_path / "absent.json")) == 1
    assert "no paper bench figures" in capsys.readouterr().err


def test_main_fails_on_garbled_json(monkeypatch, tmp_path, extracted, capsys):
    monkeypatch.setattr(spice, "run", stand_in())
    assert charge.main(arguments(tmp_path, extracted, INPUTS / "charge_paper_garbled.json")) == 1
    assert "not readable JSON" in capsys.readouterr().err


def test_main_fails_on_a_missing_value(monkeypatch, tmp_path, extracted, capsys):
    monkeypatch.setattr(spice, "run", stand_in(drop="imag_clk_001"))
    assert charge.main(arguments(tmp_path, extracted)) == 1
    assert "missing measurement(s): imag_clk_001" in capsys.readouterr().err
