"""ngspice helper tests"""

from pathlib import Path

import pytest

from wanderbits import spice
from wanderbits.spice import CORNERS, SpiceError

CASES = Path(__file__).resolve().parent / "cases"

RC_DECK = """* rc
V1 a 0 PWL(0 0 1n 0 1.01n 1)
R1 a b 1k
C1 b 0 1p
.control
tran 10p 5n
meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
{extra}
.endc
.end
"""


# read

def test_read_takes_meas_echo_and_print_lines():
    text = "\n".join([
        "Circuit: * wb_pulsegen_1 pulse against the write time of wb_pulselatch_1, tt_025c_1v80",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "No. of Data Rows : 1461",
        "cross_rise_half_down=  1.458104e-09",
        "Width_Rise          =  2.524e-10 targ=  1.458e-09 trig=  1.205e-09",
        "rise_high_width_4 = 1.875E-10",
        "rise_high_level_4 = 1.587690000000e+00",
    ])
    values = spice.read(text)
    assert values == {
        "cross_rise_half_down": 1.458104e-09,
        "width_rise": 2.524e-10,
        "rise_high_width_4": 1.875e-10,
        "rise_high_level_4": 1.58769,
    }


def test_read_keeps_the_last_value_of_a_name():
    assert spice.read("level = 1.0\nlevel = 2.0\n")["level"] == 2.0
    assert spice.read("level = 2.0\nlevel = 1.0\n")["level"] == 1.0


def test_read_fails_on_a_failed_measurement():
    with pytest.raises(SpiceError, match="failed measurement.*width_rise"):
        spice.read("width_rise = failed\nwidth_fall = 1e-10\n")


@pytest.mark.parametrize("line", [
    "level = 1.6397#0000000e+00",
    "rise_high_width_4 = ",
    "rise_high_width_4 = $mid_rise_high",
    "level = nan",
    "level = inf",
])
def test_read_fails_on_a_garbled_value(line):
    with pytest.raises(SpiceError):
        spice.read(f"width_rise = 1e-10\n{line}\n")


def test_read_fails_on_a_missing_measurement():
    with pytest.raises(SpiceError, match="missing measurement.*width_fall"):
        spice.read("width_rise = 1e-10\n", required=["width_rise", "width_fall"])
    assert spice.read("WIDTH_RISE = 1e-10\n", required=["width_rise"]) == {"width_rise": 1e-10}


def test_read_fails_on_empty_output():
    with pytest.raises(SpiceError, match="missing"):
        spice.read("", required=["width_rise"])


# errors

def test_errors_finds_each_kind_of_error_line():
    text = (CASES / "pulse_failed_measure.txt").read_text()
    found = spice.errors(text)
    assert "meas tran cross_rise_high_up when v(p)=1.62 rise=1 td=5.000000e-10 failed!" in found
    assert "Error: measure  cross_rise_high_up  when(WHEN) : out of interval" in found
    assert "Error: &ramp: no such variable." in found
    for line in ("ERROR: fatal error in ngspice, exit(1)", "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                 "run simulation(s) aborted", "Simulation interrupted due to error!"):
        assert spice.errors(line) == [line]


def test_errors_passes_warnings_and_notes():
    text = "Warning: redefinition of .model\nNote: Compatibility modes selected: hs a\nReference value :  1e-09\n"
    assert spice.errors(text) == []


# deck

def test_deck_selects_the_corner(tmp_path):
    include = tmp_path / "cell.spice"
    include.write_text(".subckt cell A Y\n.ends\n")
    text = spice.deck("title line", CORNERS["ss_100C_1v60"], "R1 a 0 1", "op", [include])
    lines = text.splitlines()
    assert lines[0] == "* title line"
    assert lines[1].startswith(".include") and lines[1].endswith('sky130_ss.spice"')
    assert "parameters_fet_ss.spice" in Path(lines[1].split('"')[1]).read_text()
    assert f'.include "{include.resolve()}"' in lines
    assert ".temp 100" in lines
    assert ".param vdd=1.6" in lines
    assert any(line.startswith(".options") and "itl1=" in line and "itl4=" in line for line in lines)
    assert lines.index("set num_threads=1") == lines.index(".control") + 1
    assert text.endswith(".endc\n.end\n")


LIBRARY = """* models
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
* a comment
.include "continuous/models_fet.spice"
.endl tt

.lib ss
.lib other.lib.spice tt
.endl ss

.lib ff
.param corner_factor=1
"""


def test_section_copies_one_section_with_absolute_includes(tmp_path):
    library = tmp_path / "kit" / "sky130.lib.spice"
    library.parent.mkdir()
    library.write_text(LIBRARY)
    path = spice.section("tt", library, tmp_path / "out")
    lines = path.read_text().splitlines()
    print(lines)
    assert lines[1:] == [".param corner_factor=1", f'.include "{library.parent}/continuous/parameters_fet_tt.spice"',
                         "* a comment", f'.include "{library.parent}/continuous/models_fet.spice"']
    before = path.stat().st_mtime_ns
    assert spice.section("tt", library, tmp_path / "out").stat().st_mtime_ns == before


@pytest.mark.parametrize("process, message", [("nokit", "no section nokit"), ("ss", "holds .lib"),
                                              ("ff", "no .endl")])
def test_section_refuses_what_it_cannot_copy(tmp_path, process, message):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY)
    with pytest.raises(SpiceError, match=message):
        spice.section(process, library, tmp_path / "out")


def test_deck_fails_on_a_missing_include(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        spice.deck("title", CORNERS["tt_025C_1v80"], "R1 a 0 1", "op", [tmp_path / "missing.spice"])


def test_deck_fails_without_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="no SKY130 models"):
        spice.deck("title", CORNERS["tt_025C_1v80"], "R1 a 0 1", "op")


def test_corners_are_the_three_of_the_specification():
    assert {(corner.name, corner.process, corner.vdd, corner.temp) for corner in CORNERS.values()} == {
        ("tt_025C_1v80", "tt", 1.80, 25),
        ("ss_100C_1v60", "ss", 1.60, 100),
        ("ff_n40C_1v95", "ff", 1.95, -40),
    }


# run

def test_run_fails_without_ngspice(tmp_path):
    with pytest.raises(SpiceError, match="ngspice not found"):
        spice.run(RC_DECK.format(extra=""), tmp_path, ngspice="ngspice-that-is-not-installed")


def test_run_returns_the_log_and_keeps_the_folder(tmp_path):
    output = spice.run(RC_DECK.format(extra=""), tmp_path / "rc")
    assert spice.read(output, required=["delay"])["delay"] == pytest.approx(0.693e-9 - 5e-12, rel=0.02)
    assert "set num_threads=1" in (tmp_path / "rc" / ".spiceinit").read_text()
    assert (tmp_path / "rc" / "deck.sp").is_file()
    assert "delay" in (tmp_path / "rc" / "stdout.log").read_text()


def test_run_fails_on_a_non_zero_exit(tmp_path):
    with pytest.raises(SpiceError, match="exited with"):
        spice.run("* broken\nX1 a 0 no_such_cell\n.end\n", tmp_path)


def test_run_fails_on_a_failed_measurement_with_a_zero_exit(tmp_path):
    deck = RC_DECK.format(extra="meas tran never when v(b)=2 rise=1")
    with pytest.raises(SpiceError, match="failed!"):
        spice.run(deck, tmp_path)


def test_section_simulates_as_the_library_line(tmp_path):
    # the same operating point through the kit's .lib line and through the copied section
    print("loading the SKY130 models twice (about 7 s)")
    cells = Path(__file__).resolve().parent.parent / "cells"
    corner = CORNERS["ff_n40C_1v95"]
    body = "Vpwr vpwr 0 {vdd}\nVa a 0 0.8\nX1 a 0 0 vpwr vpwr y wb_inv_1"
    control = "op\nlet current = -i(vpwr)\nlet level = v(y)\nprint level current"
    found = []
    for name in ("section", "library"):
        text = spice.deck(name, corner, body, control, [cells / "wb_inv_1.spice"])
        if name == "library":
            lines = text.splitlines()
            lines[1] = f'.lib "{spice.models()}" {corner.process}'
            text = "\n".join(lines) + "\n"
        values = spice.read(spice.run(text, tmp_path / name), required=["level", "current"])
        found.append((values["level"], values["current"]))
    print(found)
    assert 0.1 < found[0][0] < 1.9 and found[0][1] > 1e-6
    assert found[0] == found[1]


def test_run_with_the_kit_models(tmp_path):
    print("loading the SKY130 models (about 5 s)")
    cells = Path(__file__).resolve().parent.parent / "cells"
    body = """Vpwr vpwr 0 {vdd}
Va a 0 PWL(0 0 100p 0 150p {vdd})
X1 a 0 0 vpwr vpwr y wb_inv_1
C1 y 0 5f"""
    control = "tran 1p 600p\nmeas tran fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1"
    deck = spice.deck("wb_inv_1 fall delay", CORNERS["tt_025C_1v80"], body, control, [cells / "wb_inv_1.spice"])
    fall = spice.read(spice.run(deck, tmp_path), required=["fall"])["fall"]
    assert 5e-12 < fall < 100e-12
