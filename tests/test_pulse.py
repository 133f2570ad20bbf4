"""Pulse study tests"""

import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from wanderbits import pulse, spice
from wanderbits.spice import CORNERS, SpiceError

CASES = Path(__file__).resolve().parent / "cases"
TT = CORNERS["tt_025C_1v80"]


def crossings(edge, start, width, rise_ramp=30e-12, fall_ramp=50e-12):
    """Crossing times of a P pulse of the given half-supply width and 0-to-100% ramps."""
    half_down = start + width
    return {
        f"cross_{edge}_low_up": start - 0.4 * rise_ramp,
        f"cross_{edge}_half_up": start,
        f"cross_{edge}_high_up": start + 0.4 * rise_ramp,
        f"cross_{edge}_high_down": half_down - 0.4 * fall_ramp,
        f"cross_{edge}_half_down": half_down,
        f"cross_{edge}_low_down": half_down + 0.4 * fall_ramp,
    }


def search(case, needed, vdd):
    """Points of a bisection as the deck runs it, for a latch that needs `needed` seconds; returns (values, found)."""
    target = case.split("_")[1]
    written, unwritten = (0.95 * vdd, 0.5 * vdd) if target == "high" else (0.05 * vdd, 0.5 * vdd)
    low, high, middle = 0.0, pulse.WIDEST, pulse.WIDEST
    values = {}
    for step in range(pulse.STEPS + 1):
        level = written if middle >= needed else unwritten
        values[f"{case}_width_{step}"] = middle
        values[f"{case}_level_{step}"] = level
        if pulse.writes(level, vdd, target):
            high = middle
        else:
            low = middle
        middle = (low + high) / 2
    return values, high


def synthetic(widths, needs, vdd=TT.vdd):
    """Values of a whole run: pulse widths by edge, write times by case."""
    values = {}
    values.update(crossings("rise", 1.2e-9, widths["rise"]))
    values.update(crossings("fall", 5.2e-9, widths["fall"]))
    found = {}
    for case in pulse.CASES:
        points, found[case] = search(case, needs[case], vdd)
        values.update(points)
    return values, found


# write decision

@pytest.mark.parametrize("corner", CORNERS.values(), ids=list(CORNERS))
def test_writes_just_past_each_threshold(corner):
    vdd = corner.vdd
    assert not pulse.writes(0.899 * vdd, vdd, "high")
    assert pulse.writes(0.901 * vdd, vdd, "high")
    assert not pulse.writes(0.101 * vdd, vdd, "low")
    assert pulse.writes(0.099 * vdd, vdd, "low")


def test_writes_at_exactly_the_limit_in_the_deck():
    # the deck compares with these printed numbers, and a node that reaches them is written
    assert pulse.writes(1.62, 1.8, "high") and pulse.writes(0.18, 1.8, "low")
    assert pulse.writes(1.44, 1.6, "high") and pulse.writes(0.16, 1.6, "low")
    assert pulse.writes(1.755, 1.95, "high") and pulse.writes(0.195, 1.95, "low")


def test_writes_rejects_an_unknown_target():
    with pytest.raises(ValueError):
        pulse.writes(1.0, 1.8, "middle")


@pytest.mark.parametrize("name, high, low", [
    ("tt_025C_1v80", "ge 1.62", "le 0.18"),
    ("ss_100C_1v60", "ge 1.44", "le 0.16"),
    ("ff_n40C_1v95", "ge 1.755", "le 0.195"),
])
def test_deck_compares_with_the_same_limits(name, high, low):
    text = pulse.bench(CORNERS[name])
    assert text.count(f"if level_rise_high {high}\n") == 1
    assert text.count(f"if level_fall_low {low}\n") == 1


# write search

def test_shortest_write_takes_the_least_written_width():
    values, found = search("rise_high", 144.5e-12, TT.vdd)
    points = [(values[f"rise_high_width_{step}"], values[f"rise_high_level_{step}"]) for step in range(pulse.STEPS + 1)]
    random.Random(1).shuffle(points)
    assert pulse.shortest_write(points, TT.vdd, "high") == found
    assert found - pulse.RESOLUTION < 144.5e-12 <= found


def test_shortest_write_just_past_the_level():
    # S at 89.9% of the supply does not write, at 90.1% it does
    points = [(200e-12, 0.901 * 1.8), (199e-12, 0.899 * 1.8)]
    assert pulse.shortest_write(points, 1.8, "high", resolution=1e-12) == 200e-12
    points = [(200e-12, 0.099 * 1.8), (199e-12, 0.101 * 1.8)]
    assert pulse.shortest_write(points, 1.8, "low", resolution=1e-12) == 200e-12


def test_shortest_write_fails_when_nothing_writes():
    with pytest.raises(SpiceError, match="no pulse up to 600.0 ps writes S high"):
        pulse.shortest_write([(600e-12, 1.5), (600e-12, 1.5)], 1.8, "high")


def test_shortest_write_fails_on_a_non_monotonic_search():
    points = [(300e-12, 0.1), (150e-12, 0.5), (225e-12, 0.1), (262e-12, 0.5)]
    with pytest.raises(SpiceError, match="written at 225.00 ps but not at 262.00 ps"):
        pulse.shortest_write(points, 1.8, "low")


def test_shortest_write_fails_when_the_search_did_not_close():
    points = [(600e-12, 1.7), (300e-12, 1.7), (150e-12, 1.0)]
    with pytest.raises(SpiceError, match="did not close below 300.00 ps"):
        pulse.shortest_write(points, 1.8, "high")
    with pytest.raises(SpiceError, match="did not close"):
        pulse.shortest_write([(600e-12, 1.7), (300e-12, 1.7)], 1.8, "high")


# pulse edges

def test_edge_figures_gives_width_and_ramps():
    width, (rise_ramp, fall_ramp) = pulse.edge_figures(crossings("fall", 5.2e-9, 250e-12, 30e-12, 50e-12), "fall")
    assert width == pytest.approx(250e-12)
    assert rise_ramp == pytest.approx(30e-12)
    assert fall_ramp == pytest.approx(50e-12)


def test_edge_figures_fails_without_a_whole_pulse_in_the_window():
    # a pulse generator that makes no pulse at the rising edge: the rise crossings run into the falling edge
    values = spice.read((CASES / "pulse_no_rise_pulse.txt").read_text())
    with pytest.raises(SpiceError, match="no whole pulse between 0.5 and 4.5 ns"):
        pulse.edge_figures(values, "rise")
    assert pulse.edge_figures(values, "fall")[0] == pytest.approx(37.484e-12, abs=1e-15)


def test_edge_figures_fails_on_crossings_out_of_order():
    values = crossings("rise", 1.2e-9, 250e-12)
    values["cross_rise_high_up"], values["cross_rise_high_down"] = values["cross_rise_high_down"], values["cross_rise_high_up"]
    with pytest.raises(SpiceError, match="no whole pulse"):
        pulse.edge_figures(values, "rise")


@pytest.mark.parametrize("rise_ramp, fall_ramp", [(30e-12, 900e-12), (1.8e-9, 30e-12)])
def test_figures_fails_on_edges_too_slow_for_the_bench(rise_ramp, fall_ramp):
    values, _ = synthetic({"rise": 250e-12, "fall": 240e-12}, dict.fromkeys(pulse.CASES, 100e-12))
    values.update(crossings("rise", 1.5e-9, 1.5e-9, rise_ramp, fall_ramp))
    with pytest.raises(SpiceError, match="too slow for the write bench"):
        pulse.figures(values, TT)


def test_edge_figures_fails_on_a_missing_crossing():
    values = crossings("rise", 1.2e-9, 250e-12)
    del values["cross_rise_low_down"]
    with pytest.raises(SpiceError, match="missing measurement.*cross_rise_low_down"):
        pulse.edge_figures(values, "rise")


# whole runs

def test_figures_from_a_tt_log():
    # trimmed from the log of python3 -m wanderbits.pulse --corners tt_025C_1v80
    result = pulse.figures(spice.read((CASES / "pulse_tt_stdout.txt").read_text()), TT)
    assert round(result.width["rise"] * 1e12, 1) == 252.5
    assert round(result.width["fall"] * 1e12, 1) == 242.6
    assert round(result.shortest_write * 1e12, 1) == 144.7
    assert round(result.ratio, 3) == 1.676
    assert result.worst_case == "rise_high"


@pytest.mark.parametrize("rise, fall", [(250e-12, 240e-12), (240e-12, 250e-12)])
def test_figures_takes_the_narrower_pulse(rise, fall):
    needs = dict.fromkeys(pulse.CASES, 100e-12)
    values, found = synthetic({"rise": rise, "fall": fall}, needs)
    result = pulse.figures(values, TT)
    assert result.width == pytest.approx({"rise": rise, "fall": fall})
    assert result.ratio == pytest.approx(240e-12 / max(found.values()))


@pytest.mark.parametrize("longest", pulse.CASES)
def test_figures_takes_the_longest_write(longest):
    needs = {"rise_high": 120e-12, "rise_low": 80e-12, "fall_high": 110e-12, "fall_low": 70e-12}
    needs[longest] = 150e-12
    values, found = synthetic({"rise": 250e-12, "fall": 240e-12}, needs)
    result = pulse.figures(values, TT)
    assert result.worst_case == longest
    assert result.shortest_write == found[longest]
    assert result.ratio == pytest.approx(240e-12 / found[longest])


@pytest.mark.parametrize("prefix", ["cross_fall_half_up", "rise_low_width_7", "fall_high_level_10"])
def test_figures_fails_on_a_missing_line(prefix):
    lines = (CASES / "pulse_tt_stdout.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(prefix)]
    assert len(kept) == len(lines) - 1
    with pytest.raises(SpiceError, match=f"missing measurement.*{prefix}"):
        pulse.figures(spice.read("\n".join(kept)), TT)


def test_garbled_log_fails():
    with pytest.raises(SpiceError, match="unreadable result"):
        spice.read((CASES / "pulse_garbled_stdout.txt").read_text())


def test_failed_measure_log_fails():
    text = (CASES / "pulse_failed_measure.txt").read_text()
    assert spice.errors(text)
    with pytest.raises(SpiceError, match="missing measurement.*cross_rise_high_up"):
        pulse.figures(spice.read(text), TT)


# deck

def test_bench_deck_holds_both_benches():
    text = pulse.bench(TT)
    for name in pulse.SCHEMATICS:
        assert f"/cells/{name}.spice\"" in text
    assert "Xgen clk 0 0 vpwr vpwr p pb wb_pulsegen_1" in text
    assert "Cq q 0 2.1e-14" in text
    assert "Cclock clk 0 3e-15" in text
    for case in pulse.CASES:
        data_before = 1 if case.endswith("high") else 0
        assert f"data_before={data_before}\n" in text.split(f"X{case} ", 1)[1]
        assert f"find v(x{case}.xlatch.s) at=3.5e-09" in text
    assert f"repeat {pulse.STEPS + 1}\n" in text
    assert text.count("alterparam ramp_") == 4


# report

def fake_study(corner, cells, runs):
    values, _ = synthetic({"rise": 250e-12, "fall": 240e-12}, dict.fromkeys(pulse.CASES, 100e-12), corner.vdd)
    return pulse.figures(values, corner)


def test_main_exits_non_zero_when_a_corner_is_missing(monkeypatch, capsys):
    def study(corner, cells, runs):
        if corner.name == "ss_100C_1v60":
            raise SpiceError("missing measurement(s): cross_fall_half_up")
        return fake_study(corner, cells, runs)

    monkeypatch.setattr(pulse, "study", study)
    assert pulse.main(["--jobs", "1"]) == 1
    output = capsys.readouterr().out
    assert "ss_100C_1v60  missing" in output
    assert "tt_025C_1v80  250.0" in output


def test_main_prints_every_corner(monkeypatch, capsys):
    monkeypatch.setattr(pulse, "study", fake_study)
    assert pulse.main(["--jobs", "1"]) == 0
    output = capsys.readouterr().out
    for name in CORNERS:
        assert f"{name}  250.0" in output


def test_written_share_outside_its_range_is_refused():
    for share in ("0.495", "1.0"):
        with pytest.raises(SystemExit):
            pulse.main(["--written", share])


# signoff bench

def signoff_environment(tmp_path, header="pulse_signoff_header.spice", cells="pulse_signoff_cells.spice"):
    """The settings that signoff gives a command bench, with copies of the header and cells in tmp_path."""
    (tmp_path / "header.spice").write_text((CASES / header).read_text())
    (tmp_path / "cells.spice").write_text((CASES / cells).read_text())
    return {
        "SIGNOFF_CORNER": "tt_025C_1v80",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "25",
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_SEED": "",
    }


def test_signoff_setup_reads_the_environment(tmp_path):
    setup = pulse.signoff_setup(signoff_environment(tmp_path))
    assert setup.corner == TT
    assert setup.header == (tmp_path / "header.spice").resolve()
    assert setup.netlist == (tmp_path / "cells.spice").resolve()
    assert setup.folder == tmp_path


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_signoff_setup_fails_on_a_missing_setting(tmp_path, name):
    environment = signoff_environment(tmp_path)
    del environment[name]
    with pytest.raises(SpiceError, match=rf"\${name} not set"):
        pulse.signoff_setup(environment)
    environment[name] = " "
    with pytest.raises(SpiceError, match=rf"\${name} not set"):
        pulse.signoff_setup(environment)


def test_signoff_setup_fails_on_a_missing_netlist_file(tmp_path):
    environment = signoff_environment(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(SpiceError, match=r"no file at \$SIGNOFF_NETLIST"):
        pulse.signoff_setup(environment)


@pytest.mark.parametrize("cell", pulse.SCHEMATICS)
def test_signoff_setup_fails_when_a_cell_is_not_extracted(tmp_path, cell):
    environment = signoff_environment(tmp_path)
    text = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(text.replace(f".subckt {cell} ", f".subckt other_{cell} "))
    with pytest.raises(SpiceError, match=f"holds no {cell};"):
        pulse.signoff_setup(environment)


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_VDD", "0"), ("SIGNOFF_VDD", "nan"), ("SIGNOFF_TEMP", "hot"),
])
def test_signoff_setup_fails_on_a_garbled_number(tmp_path, name, value):
    environment = signoff_environment(tmp_path)
    environment[name] = value
    with pytest.raises(SpiceError, match="unreadable"):
        pulse.signoff_setup(environment)


def test_signoff_setup_fails_just_past_the_header_supply(tmp_path):
    environment = signoff_environment(tmp_path)
    environment["SIGNOFF_VDD"] = "1.8000001"
    with pytest.raises(SpiceError, match=r"sets vdd=1.8, but \$SIGNOFF_VDD is 1.8"):
        pulse.signoff_setup(environment)
    environment["SIGNOFF_VDD"] = "1.80"
    assert pulse.signoff_setup(environment).corner.vdd == 1.8


def test_signoff_setup_fails_on_a_header_without_a_supply(tmp_path):
    environment = signoff_environment(tmp_path)
    text = (tmp_path / "header.spice").read_text()
    (tmp_path / "header.spice").write_text(text.replace(".param vdd=1.8", ".param vdd=one"))
    with pytest.raises(SpiceError, match="sets no readable vdd"):
        pulse.signoff_setup(environment)
    (tmp_path / "header.spice").write_text(text.replace(".param vdd=1.8", ""))
    with pytest.raises(SpiceError, match="sets no readable vdd"):
        pulse.signoff_setup(environment)


def test_signoff_deck_takes_header_and_cells_from_signoff(tmp_path):
    setup = pulse.signoff_setup(signoff_environment(tmp_path))
    text = pulse.signoff_deck(setup)
    assert text.startswith("* wb_pulsegen_1 pulse against the write time of wb_pulselatch_1, tt_025C_1v80\n")
    assert f'.include "{setup.header}"\n.include "{setup.netlist}"\n' in text
    assert ".lib" not in text and ".temp" not in text and ".param vdd" not in text
    assert "/cells/" not in text
    assert text.count("if level_rise_high ge 1.62\n") == 1
    assert pulse.bench(TT).split(".param vdd=1.8\n", 1)[1] == text.split(".options itl1=200 itl2=100 itl4=20\n", 1)[1]


def test_signoff_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    # trimmed from the run of the bench at tt_025C_1v80 on the extracted cells
    log = (CASES / "pulse_extracted_tt_stdout.txt").read_text()
    runs = []
    monkeypatch.setattr(spice, "run", lambda text, folder: runs.append(folder) or log)
    assert pulse.signoff_main(signoff_environment(tmp_path)) == 0
    captured = capsys.readouterr()
    assert runs == [tmp_path]
    assert captured.out.splitlines() == [
        "width_rise_ps = 359.53",
        "width_fall_ps = 365.05",
        "write_rise_high_ps = 254.88",
        "write_rise_low_ps = 116.60",
        "write_fall_high_ps = 249.61",
        "write_fall_low_ps = 111.91",
        "shortest_write_ps = 254.88",
        "write_margin = 1.4106",
    ]
    assert "the longest write is S high with the edges of the CLK rise pulse" in captured.err


def test_signoff_main_fails_without_the_netlist(tmp_path, monkeypatch, capsys):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_NETLIST"]
    monkeypatch.setattr(spice, "run", lambda text, folder: pytest.fail("ngspice must not run"))
    assert pulse.signoff_main(environment) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "$SIGNOFF_NETLIST not set" in captured.err


@pytest.mark.parametrize("name", ["pulse_garbled_stdout.txt", "pulse_failed_measure.txt", "pulse_no_rise_pulse.txt"])
def test_signoff_main_fails_on_a_bad_log(tmp_path, monkeypatch, capsys, name):
    monkeypatch.setattr(spice, "run", lambda text, folder: (CASES / name).read_text())
    assert pulse.signoff_main(signoff_environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "pulse bench failed" in captured.err


def test_signoff_main_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    def run(text, folder):
        raise SpiceError("ngspice exited with 1")

    monkeypatch.setattr(spice, "run", run)
    assert pulse.signoff_main(signoff_environment(tmp_path)) == 1
    assert capsys.readouterr().out == ""


def test_bench_script_exits_non_zero_outside_signoff(tmp_path):
    root = Path(__file__).resolve().parent.parent
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(root)
    script = root / "benches" / "pulse.py"
    done = subprocess.run([sys.executable, str(script)], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "$SIGNOFF_CORNER" in done.stderr
