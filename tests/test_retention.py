"""Retention bench tests"""

from pathlib import Path

import pytest

from wanderbits import retention, spice
from wanderbits.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
VDD = retention.CORNER.vdd


def logged():
    # trimmed from the log of python3 -m wanderbits.retention
    return spice.read((CASES / "retention_stdout.txt").read_text())


def stand_in(folder):
    """An empty file in place of the extracted flip-flop, for decks that are not run."""
    path = folder / "wb_detff_1.spice"
    path.write_text("* stand-in for the extracted wb_detff_1\n")
    return path


def with_times(values, times, field="crossing"):
    """Values of the logged run with the crossing of S (or the turn of Q) of each case moved to the given times."""
    values = dict(values)
    for case, moment in times.items():
        values[f"{field}_{case}"] = values[f"pulse_end_{case}"] + moment
    return values


# half-supply crossing

@pytest.mark.parametrize("vdd", [1.6, 1.8, 1.95])
def test_passed_half_just_past_each_side(vdd):
    assert retention.passed_half(0.501 * vdd, vdd, rising=True)
    assert not retention.passed_half(0.499 * vdd, vdd, rising=True)
    assert retention.passed_half(0.499 * vdd, vdd, rising=False)
    assert not retention.passed_half(0.501 * vdd, vdd, rising=False)
    assert retention.passed_half(vdd / 2, vdd, rising=True) and retention.passed_half(vdd / 2, vdd, rising=False)


@pytest.mark.parametrize("case", retention.CASES)
def test_case_figures_refuses_s_short_of_half_at_the_end(case):
    values = logged()
    rising = retention.rises(case)
    values[f"final_{case}"] = 0.501 * VDD if rising else 0.499 * VDD
    assert retention.case_figures(values, case, VDD).final == values[f"final_{case}"]
    values[f"final_{case}"] = 0.499 * VDD if rising else 0.501 * VDD
    with pytest.raises(SpiceError, match=f"{case}: S ends at .* short of half the supply"):
        retention.case_figures(values, case, VDD)


@pytest.mark.parametrize("case", retention.CASES)
def test_case_figures_refuses_s_past_half_before_the_decay(case):
    values = logged()
    rising = retention.rises(case)
    values[f"stored_{case}"] = 0.499 * VDD if rising else 0.501 * VDD
    retention.case_figures(values, case, VDD)
    values[f"stored_{case}"] = 0.501 * VDD if rising else 0.499 * VDD
    with pytest.raises(SpiceError, match="already past half the supply"):
        retention.case_figures(values, case, VDD)


@pytest.mark.parametrize("field, name", [("crossing", "S"), ("turnover", "Q")])
def test_case_figures_refuses_a_crossing_outside_the_run(field, name):
    values = logged()
    values[f"{field}_low_one"] = retention.STOP * 1.001
    with pytest.raises(SpiceError, match=f"{name} crosses half the supply .* outside the run"):
        retention.case_figures(values, "low_one", VDD)
    values[f"{field}_low_one"] = retention.STORED_AT
    with pytest.raises(SpiceError, match="outside the run"):
        retention.case_figures(values, "low_one", VDD)


# write and pulse

@pytest.mark.parametrize("case", retention.CASES)
def test_case_figures_refuses_s_just_short_of_written(case):
    values = logged()
    low = retention.target(case) == "low"
    values[f"written_{case}"] = 0.099 * VDD if low else 0.901 * VDD
    retention.case_figures(values, case, VDD)
    values[f"written_{case}"] = 0.101 * VDD if low else 0.899 * VDD
    with pytest.raises(SpiceError, match=f"not written {retention.target(case)}"):
        retention.case_figures(values, case, VDD)


def test_case_figures_refuses_p_just_past_off_after_the_pulse():
    values = logged()
    values["gate_after_high_one"] = 0.099 * VDD
    retention.case_figures(values, "high_one", VDD)
    values["gate_after_high_one"] = 0.101 * VDD
    with pytest.raises(SpiceError, match="the gate is not off"):
        retention.case_figures(values, "high_one", VDD)


@pytest.mark.parametrize("field, moment", [
    ("pulse_start", retention.LAST_EDGE - 1e-12),
    ("pulse_end", retention.WRITTEN_AT + 1e-12),
    ("pulse_start", 5.5e-9),
])
def test_case_figures_refuses_a_pulse_outside_its_window(field, moment):
    values = logged()
    values[f"{field}_low_zero"] = moment
    with pytest.raises(SpiceError, match="P makes no whole pulse"):
        retention.case_figures(values, "low_zero", VDD)


# shortest retention

def test_figures_from_the_ff_log():
    result = retention.figures(logged())
    assert {case: round(measured.retention * 1e6, 2) for case, measured in result.cases.items()} == {
        "high_one": 71.60, "high_zero": 197.55, "low_one": 76.07, "low_zero": 197.68,
    }
    assert result.worst_case == "high_one"
    assert round(result.minimum_frequency * 1e-3, 2) == 6.98
    assert {case: round(measured.output_held * 1e6, 2) for case, measured in result.cases.items()} == {
        "high_one": 56.57, "high_zero": 260.98, "low_one": 61.03, "low_zero": 261.22,
    }
    assert result.first_turnover == "high_one"
    assert round(result.output_minimum_frequency * 1e-3, 2) == 8.84
    assert {round(measured.switching, 3) for measured in result.cases.values()} == {0.877, 0.878}
    hand = result.hands["high_one"]
    assert round(hand.currents[0] * 1e12, 2) == 88.54
    assert round(hand.capacitances[0] * 1e15, 3) == 3.417
    assert round(hand.simple * 1e6, 2) == 34.49
    assert round(hand.swept * 1e6, 2) == 54.88
    assert round(hand.charged * 1e6, 2) == 70.79


def test_figures_start_from_s_past_the_rail_where_the_real_pulse_leaves_it():
    # PB rises after P has fallen and lifts a node written high above VPWR
    result = retention.figures(logged())
    for case in ("high_zero", "low_zero"):
        measured = result.cases[case]
        assert measured.written > VDD and measured.stored > VDD
        assert result.hands[case].levels[0] == pytest.approx(measured.stored, abs=1e-4)
    assert round(result.cases["low_zero"].written, 3) == 2.088
    assert round(result.cases["high_zero"].written, 3) == 2.033


@pytest.mark.parametrize("shortest", retention.CASES)
def test_figures_takes_the_shortest_case(shortest):
    times = {"high_one": 80e-6, "high_zero": 190e-6, "low_one": 75e-6, "low_zero": 195e-6}
    times[shortest] = 60e-6
    result = retention.figures(with_times(logged(), times))
    assert result.worst_case == shortest
    assert result.retention == pytest.approx(60e-6)
    assert result.minimum_frequency == pytest.approx(1 / 120e-6)


@pytest.mark.parametrize("first, second", [(70e-6, 71e-6), (71e-6, 70e-6)])
def test_figures_takes_the_shorter_in_both_orders(first, second):
    times = {"high_one": first, "low_one": second, "high_zero": 190e-6, "low_zero": 195e-6}
    result = retention.figures(with_times(logged(), times))
    assert result.worst_case == ("high_one" if first < second else "low_one")
    assert result.retention == pytest.approx(70e-6)


@pytest.mark.parametrize("first, second", [(250e-6, 251e-6), (251e-6, 250e-6)])
def test_figures_takes_the_first_turn_of_q_in_both_orders(first, second):
    times = {"high_one": 300e-6, "low_one": 300e-6, "high_zero": first, "low_zero": second}
    result = retention.figures(with_times(logged(), times, "turnover"))
    assert result.first_turnover == ("high_zero" if first < second else "low_zero")
    assert result.output_held == pytest.approx(250e-6)
    assert result.output_minimum_frequency == pytest.approx(1 / 500e-6)
    assert result.worst_case == "high_one"


# hand check

def test_hand_estimates_agree_for_a_constant_current_and_capacitance():
    hand = retention.Hand([0.1, 0.5, 0.9], [2e-11, 2e-11, 2e-11], [3e-15, 3e-15, 3e-15])
    assert hand.simple == pytest.approx(3e-15 * 0.8 / 2e-11)
    assert hand.swept == pytest.approx(hand.simple)
    assert hand.charged == pytest.approx(hand.simple)


def test_hand_mean_current_weighs_by_time():
    hand = retention.Hand([0.9, 0.5, 0.1], [4e-11, 2e-11, 1e-11], [3e-15, 6e-15, 3e-15])
    # trapezoid of 1/I in steps of 0.4 V
    integral = 0.4 * (0.25 / 2 + 0.5 + 1 / 2) * 1e11
    assert hand.mean_current == pytest.approx(0.8 / integral)
    assert hand.swept == pytest.approx(3e-15 * integral)
    assert hand.charged == pytest.approx(0.4 * (3e-15 / 4e-11 / 2 + 6e-15 / 2e-11 + 3e-15 / 1e-11 / 2))


@pytest.mark.parametrize("case", retention.CASES)
def test_hand_figures_refuses_leakage_away_from_half(case):
    values = logged()
    values[f"hand_current_{case}_3"] = -values[f"hand_current_{case}_3"]
    with pytest.raises(SpiceError, match="does not move S towards half the supply"):
        retention.hand_figures(values, case, VDD)


def test_hand_figures_refuses_a_capacitance_that_is_not_positive():
    values = logged()
    values["hand_capacitance_low_one_0"] = 0.0
    with pytest.raises(SpiceError, match="capacitance of 0 F"):
        retention.hand_figures(values, "low_one", VDD)


def test_hand_figures_refuses_levels_that_miss_half_the_supply():
    values = logged()
    values[f"hand_level_low_one_{retention.LEVELS - 1}"] = VDD / 2 + 2e-4
    with pytest.raises(SpiceError, match="do not run from the stored level to half the supply"):
        retention.hand_figures(values, "low_one", VDD)


# ngspice output

@pytest.mark.parametrize("name", ["crossing_low_one", "stored_high_zero", "turnover_high_one", "switching_low_zero",
                                  "hand_current_low_zero_8",
                                  "hand_capacitance_high_one_0", "hand_level_low_one_4"])
def test_figures_fails_on_a_missing_line(name):
    lines = (CASES / "retention_stdout.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"{name} ") and not line.startswith(f"{name}=")]
    assert len(kept) == len(lines) - 1
    with pytest.raises(SpiceError, match=f"missing measurement.*{name}"):
        retention.figures(spice.read("\n".join(kept)))


def test_garbled_log_fails():
    with pytest.raises(SpiceError, match="unreadable result on line 25"):
        spice.read((CASES / "retention_garbled_stdout.txt").read_text())


def test_run_too_short_for_a_crossing_fails():
    # trimmed from a run stopped at 20 us, before any node reaches half the supply
    text = (CASES / "retention_short_run.txt").read_text()
    assert len(spice.errors(text)) == 24
    with pytest.raises(SpiceError, match="missing measurement.*crossing_high_one"):
        retention.figures(spice.read(text))


def test_empty_log_fails():
    with pytest.raises(SpiceError, match="missing measurement"):
        retention.figures(spice.read(""))


# deck

def test_bench_deck_holds_four_written_and_four_held_cells(tmp_path):
    netlist = stand_in(tmp_path)
    text = retention.bench(netlist=netlist)
    assert f'.include "{netlist}"' in text
    assert "\n.temp 100\n" in text and "\n.param vdd=1.95\n" in text
    assert text.split("\n")[1].endswith('sky130_ff.spice"')
    assert "tran 10p 0.002 0 1e-06\n" in text
    for case in retention.CASES:
        assert f"\nX{case} clk_{case} d_{case} 0 0 vpwr vpwr q_{case} wb_detff_1\n" in text
        assert f"\nVhold_{case} xhold_{case}.xl_s 0 DC {{level_{case}}} AC 1\n" in text
        way = "rise" if retention.rises(case) else "fall"
        assert f"meas tran crossing_{case} when v(x{case}.xl_s)=0.975 {way}=1 td=8e-09\n" in text
        other = "fall" if way == "rise" else "rise"
        assert f"meas tran turnover_{case} when v(q_{case})=0.975 {other}=1 td=8e-09\n" in text
    assert text.count("\nreset\nop\n") == retention.LEVELS


def test_bench_deck_clock_ends_at_the_stop_level_and_d_moves_after_the_write(tmp_path):
    text = retention.bench(netlist=stand_in(tmp_path))
    assert "Vclk_high_one clk_high_one 0 PWL(0 1.95 1e-09 1.95 1.1e-09 0\n+ 5e-09 0 5.1e-09 1.95)" in text
    assert "Vclk_low_zero clk_low_zero 0 PWL(0 0 1e-09 0 1.1e-09 1.95\n+ 5e-09 1.95 5.1e-09 0)" in text
    assert "Vd_low_one d_low_one 0 PWL(0 0 3e-09 0 3.05e-09 1.95\n+ 7e-09 1.95 7.05e-09 0)" in text
    assert "Xhold_low_one 0 0 0 0 vpwr vpwr qhold_low_one wb_detff_1" in text
    assert "Xhold_high_zero vpwr vpwr 0 0 vpwr vpwr qhold_high_zero wb_detff_1" in text


def test_bench_deck_leaves_the_write_to_the_cell_itself(tmp_path):
    # only the held copies have S set from outside, so the decay starts where the real pulse leaves S
    text = retention.bench(netlist=stand_in(tmp_path))
    assert ".ic" not in text.lower() and ".nodeset" not in text.lower()
    for case in retention.CASES:
        assert f"x{case}.xl_s 0" not in text
        assert text.count(f"xhold_{case}.xl_s") == 1


# command

def test_main_fails_without_the_extracted_netlist(tmp_path, capsys):
    assert retention.main(["--netlist", str(tmp_path / "wb_detff_1.spice"), "--runs", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_main_prints_the_report(tmp_path, monkeypatch, capsys):
    netlist = stand_in(tmp_path)
    monkeypatch.setattr(spice, "run", lambda text, folder: (CASES / "retention_stdout.txt").read_text())
    assert retention.main(["--netlist", str(netlist), "--runs", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "shortest retention 71.60 us (clock stopped high, stored one)" in output
    assert "6.98 kHz or faster" in output
    assert "Q turns first after 56.57 us (clock stopped high, stored one), which needs 8.84 kHz or faster" in output


def test_main_fails_on_a_garbled_log(tmp_path, monkeypatch, capsys):
    netlist = stand_in(tmp_path)
    monkeypatch.setattr(spice, "run", lambda text, folder: (CASES / "retention_garbled_stdout.txt").read_text())
    assert retention.main(["--netlist", str(netlist), "--runs", str(tmp_path)]) == 1
    assert "unreadable result" in capsys.readouterr().err


def test_max_step_above_the_default_is_refused():
    with pytest.raises(SystemExit):
        retention.main(["--max-step", "2e-6"])
