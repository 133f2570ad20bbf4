"""Pulse study tests"""

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wanderbits import pulse, spice
from wanderbits.spice import CORNERS, SpiceError

from conftest import bench_environment

INPUTS = Path(__file__).resolve().parent / "cases"
TT = CORNERS["tt_025C_1v80"]
RAMP = 40e-12

# the figures that the bench prints for the logs in tests/cases, on the generator with 16 devices
LOGGED_FIGURES = [
    "width_rise_ps = 348.54",
    "width_fall_ps = 364.63",
    "write_rise_high_ps = 428.19",
    "write_rise_low_ps = 87.68",
    "write_fall_high_ps = 407.72",
    "write_fall_low_ps = 85.91",
    "shortest_write_ps = 428.19",
    "written_high = 1.4953",
    "written_low = -0.0208",
    "write_margin = 0.8140",
]


def crossings(case, rise, fall, ramp=RAMP):
    """Crossing times of a P pulse with straight edges of `ramp` from 0 to 100% of the supply."""
    return {
        f"cross_{case}_low_up": rise - 0.4 * ramp,
        f"cross_{case}_half_up": rise,
        f"cross_{case}_high_up": rise + 0.4 * ramp,
        f"cross_{case}_high_down": fall - 0.4 * ramp,
        f"cross_{case}_half_down": fall,
        f"cross_{case}_low_down": fall + 0.4 * ramp,
    }


def levels(target, vdd):
    """Levels of S that write and that do not write."""
    return (0.95 * vdd, 0.5 * vdd) if target == "high" else (0.05 * vdd, 0.5 * vdd)


def bisection(case, real, needed, vdd):
    """Search lines as the deck prints them, for a latch that needs a pulse of `needed` seconds."""
    written, unwritten = levels(pulse.target_of(case), vdd)
    search = pulse.plan(real)
    values = {f"replay_{case}": written if real.width >= needed else unwritten}
    low, high, step = 0, 2**pulse.STEPS, 0
    for index in range(pulse.STEPS + 1):
        level = written if real.width - search.cut(step) >= needed else unwritten
        values[f"{case}_step_{index}"] = float(step)
        values[f"{case}_level_{index}"] = level
        if pulse.writes(level, vdd, pulse.target_of(case)):
            low = step
        else:
            high = step
        step = (low + high) // 2
    return values


def synthetic(widths, needs, vdd=TT.vdd):
    """Record and search values of a whole run, with pulse widths and write times by case."""
    record, search, found = {}, {}, {}
    for case in pulse.CASES:
        rise = pulse.TEST_EDGE[pulse.edge_of(case)] + 60e-12
        record.update(crossings(case, rise, rise + widths[case]))
        written, unwritten = levels(pulse.target_of(case), vdd)
        record[f"initial_{case}"] = -0.1 * vdd if pulse.target_of(case) == "high" else 1.1 * vdd
        record[f"written_{case}"] = written if widths[case] >= needs[case] else unwritten
    pulses = pulse.recorded_pulses(record, CORNERS_BY_VDD[vdd])
    for case in pulse.CASES:
        search.update(bisection(case, pulses[case], needs[case], vdd))
        step = max(search[f"{case}_step_{index}"] for index in range(pulse.STEPS + 1)
                   if pulse.writes(search[f"{case}_level_{index}"], vdd, pulse.target_of(case)))
        found[case] = pulses[case].width - pulse.plan(pulses[case]).cut(step)
    return record, search, found


CORNERS_BY_VDD = {corner.vdd: corner for corner in CORNERS.values()}
WIDTHS = dict.fromkeys(pulse.CASES, 250e-12)
NEEDS = {"rise_high": 220e-12, "rise_low": 80e-12, "fall_high": 210e-12, "fall_low": 70e-12}


def trapezoid(rise, fall, times, vdd, ramp=RAMP):
    """P with straight edges crossing half the supply at `rise` and `fall`."""
    def level(moment):
        up = min(max((moment - rise) / ramp + 0.5, 0), 1)
        down = min(max((fall - moment) / ramp + 0.5, 0), 1)
        return vdd * min(up, down)
    return [level(moment) for moment in times]


def slow_complement(rise, fall, times, vdd):
    """PB that falls with P and climbs back slowly through the pulse, unlike P's mirror."""
    def level(moment):
        if moment < rise - RAMP or moment > fall + 3 * RAMP:
            return vdd
        if moment < rise:
            return vdd * (rise - moment) / RAMP
        return min(vdd, vdd * 0.8 * (moment - rise) / (fall + 3 * RAMP - rise))
    return [level(moment) for moment in times]


def recording_of(pulses, vdd, step=5e-12, first=6.5e-9, last=12.5e-9):
    """A recording with trapezoids on P and slow PBs, each pulse at its recorded half-supply crossings."""
    count = round((last - first) / step)
    times = [first + index * step for index in range(count + 1)]
    recording = {"time": times}
    for case, real in pulses.items():
        recording[f"v(p_{case})"] = trapezoid(real.rise, real.fall, times, vdd)
        recording[f"v(pb_{case})"] = slow_complement(real.rise, real.fall, times, vdd)
    return recording


def recording_text(recording):
    names = ["time"] + [f"v({net}_{case})" for case in pulse.CASES for net in ("p", "pb")]
    lines = [" ".join(f"{name:<20}" for name in names)]
    for index in range(len(recording["time"])):
        lines.append(" ".join(f"{recording[name][index]: .12e}" for name in names))
    return "\n".join(lines) + "\n"


def logged_pulses():
    # trimmed from the run of the bench at tt_025C_1v80 on the extracted cells of the 16-device generator
    return pulse.recorded_pulses(spice.read((INPUTS / "pulse_record_tt_stdout.txt").read_text()), TT)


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


# write search

def test_shortest_write_takes_the_least_written_width():
    points = [(width * 1e-12, 1.7 if width >= 144.5 else 1.0) for width in (300, 150, 75, 112.5, 131.25, 140.625, 145.3125,
                                                                          142.96875, 144.140625, 144.7265625)]
    random.Random(1).shuffle(points)
    assert pulse.shortest_write(points, TT.vdd, "high", resolution=0.6e-12) == pytest.approx(144.7265625e-12)


def test_shortest_write_just_past_the_level():
    # S at 89.9% of the supply does not write, at 90.1% it does
    points = [(200e-12, 0.901 * 1.8), (199e-12, 0.899 * 1.8)]
    assert pulse.shortest_write(points, 1.8, "high", resolution=1e-12) == 200e-12
    points = [(200e-12, 0.099 * 1.8), (199e-12, 0.101 * 1.8)]
    assert pulse.shortest_write(points, 1.8, "low", resolution=1e-12) == 200e-12


def test_shortest_write_fails_when_nothing_writes():
    with pytest.raises(SpiceError, match="no pulse up to 600.0 ps writes S high"):
        pulse.shortest_write([(600e-12, 1.5), (600e-12, 1.5)], 1.8, "high", resolution=1e-12)


def test_shortest_write_fails_on_a_non_monotonic_search():
    points = [(300e-12, 0.1), (150e-12, 0.5), (225e-12, 0.1), (262e-12, 0.5)]
    with pytest.raises(SpiceError, match="written at 225.00 ps but not at 262.00 ps"):
        pulse.shortest_write(points, 1.8, "low", resolution=1e-12)


def test_shortest_write_closes_just_inside_the_resolution():
    points = [(600e-12, 1.7), (300e-12, 1.7), (299e-12, 1.0)]
    assert pulse.shortest_write(points, 1.8, "high", resolution=1e-12) == 300e-12
    with pytest.raises(SpiceError, match="did not close below 300.00 ps"):
        pulse.shortest_write(points, 1.8, "high", resolution=0.99e-12)
    with pytest.raises(SpiceError, match="did not close"):
        pulse.shortest_write([(600e-12, 1.7), (300e-12, 1.7)], 1.8, "high", resolution=1e-12)


# recorded pulses

def test_recorded_pulse_gives_width_midpoint_and_reading():
    values = crossings("fall_low", 10.1e-9, 10.35e-9)
    values.update(initial_fall_low=1.9, written_fall_low=0.1)
    real = pulse.recorded_pulse(values, "fall_low")
    assert real.width == pytest.approx(250e-12)
    assert real.midpoint == pytest.approx(10.225e-9)
    assert real.origin == pytest.approx(pulse.TEST_EDGE["fall"] - pulse.LEAD)
    assert real.reading == pytest.approx(10.35e-9 + pulse.SETTLE)
    assert (real.initial, real.written) == (1.9, 0.1)


@pytest.mark.parametrize("edge", pulse.EDGES)
def test_recorded_pulse_just_inside_and_past_its_window(edge):
    case = f"{edge}_high"
    first = pulse.TEST_EDGE[edge] - pulse.LEAD
    last = pulse.TEST_EDGE[edge] + pulse.WINDOW
    extra = {f"initial_{case}": -0.1, f"written_{case}": 1.7}

    # the first crossing at the window's start, the last at its end
    values = crossings(case, first + 100e-12, last - 100e-12) | extra
    values[f"cross_{case}_low_up"], values[f"cross_{case}_low_down"] = first, last
    assert pulse.recorded_pulse(values, case).width > 0
    for name, moment in ((f"cross_{case}_low_up", first - 1e-15), (f"cross_{case}_low_down", last + 1e-15)):
        with pytest.raises(SpiceError, match=f"{case}: P makes no whole pulse"):
            pulse.recorded_pulse(values | {name: moment}, case)


def test_recorded_pulse_fails_on_crossings_out_of_order():
    values = crossings("rise_low", 7.1e-9, 7.35e-9) | {"initial_rise_low": 1.9, "written_rise_low": 0.1}
    values["cross_rise_low_high_up"], values["cross_rise_low_high_down"] = (
        values["cross_rise_low_high_down"], values["cross_rise_low_high_up"])
    with pytest.raises(SpiceError, match="no whole pulse"):
        pulse.recorded_pulse(values, "rise_low")


@pytest.mark.parametrize("name", ["cross_rise_high_low_down", "initial_rise_high", "written_rise_high"])
def test_recorded_pulse_fails_on_a_missing_measurement(name):
    values = crossings("rise_high", 7.1e-9, 7.35e-9) | {"initial_rise_high": -0.1, "written_rise_high": 1.7}
    del values[name]
    with pytest.raises(SpiceError, match=f"missing measurement.*{name}"):
        pulse.recorded_pulse(values, "rise_high")


def test_recorded_pulses_fail_without_a_pulse_at_the_rising_edge():
    # a generator whose rising-edge branch never conducts: the crossings come from the falling edge
    values = spice.read((INPUTS / "pulse_no_rise_pulse.txt").read_text())
    with pytest.raises(SpiceError, match=r"rise_high: P makes no whole pulse between 6.7 and 8.5 ns"):
        pulse.recorded_pulses(values, TT)
    assert pulse.recorded_pulse(values, "fall_high").width == pytest.approx(242.38e-12, abs=1e-15)


@pytest.mark.parametrize("case, limit, past", [("rise_high", 0.18, 1e-6), ("fall_low", 1.62, -1e-6)])
def test_recorded_pulses_need_s_written_before_the_edge(case, limit, past):
    record, _, _ = synthetic(WIDTHS, NEEDS)
    record[f"initial_{case}"] = limit
    assert pulse.recorded_pulses(record, TT)[case].initial == limit
    record[f"initial_{case}"] = limit + past
    with pytest.raises(SpiceError, match=f"{case}: S is at .* before the edge under test, not written"):
        pulse.recorded_pulses(record, TT)


# recording file

def write(tmp_path, text):
    path = tmp_path / pulse.RECORDING
    path.write_text(text)
    return path


def test_read_recording_of_a_real_run():
    # the first lines that wrdata wrote in the run of the bench at tt_025C_1v80
    recording = pulse.read_recording(INPUTS / "pulse_recording_head.txt")
    assert list(recording) == ["time"] + [f"v({net}_{case})" for case in pulse.CASES for net in ("p", "pb")]
    assert len(recording["time"]) == 7
    assert recording["time"][:2] == [0.0, 1e-14]
    assert recording["v(pb_fall_low)"][0] == pytest.approx(1.79999985896)


def test_read_recording_fails_without_the_file(tmp_path):
    with pytest.raises(SpiceError, match="no waveforms at"):
        pulse.read_recording(tmp_path / pulse.RECORDING)
    with pytest.raises(SpiceError, match="is empty"):
        pulse.read_recording(write(tmp_path, ""))


def test_read_recording_fails_on_other_vectors(tmp_path):
    lines = (INPUTS / "pulse_recording_head.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(pb_fall_low)", "v(q_fall_low)")
    with pytest.raises(SpiceError, match="holds .*v\\(q_fall_low\\)"):
        pulse.read_recording(write(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.replace("e-09", "e-0#", 1), "unreadable line 4"),
    (lambda line: line.rsplit(" ", 2)[0], "unreadable line 4"),
    (lambda line: line.replace("1.799999858960e+00", "nan", 1), "unreadable line 4"),
    (lambda line: line.replace("2.000000000000e-14", "1.000000000000e-14", 1), "time does not increase on line 4"),
])
def test_read_recording_fails_on_a_garbled_line(tmp_path, garble, message):
    lines = (INPUTS / "pulse_recording_head.txt").read_text().splitlines()
    lines[3] = garble(lines[3].rstrip())
    with pytest.raises(SpiceError, match=message):
        pulse.read_recording(write(tmp_path, "\n".join(lines)))


def test_read_recording_fails_on_a_single_time_point(tmp_path):
    lines = (INPUTS / "pulse_recording_head.txt").read_text().splitlines()
    with pytest.raises(SpiceError, match="fewer than two time points"):
        pulse.read_recording(write(tmp_path, "\n".join(lines[:2])))


@pytest.mark.parametrize("first, last", [(6.75e-9, 12.5e-9), (6.5e-9, 11.0e-9)])
def test_window_fails_when_the_recording_is_short(first, last):
    record, _, _ = synthetic(WIDTHS, NEEDS)
    pulses = pulse.recorded_pulses(record, TT)
    recording = recording_of(pulses, TT.vdd, first=first, last=last)
    with pytest.raises(SpiceError, match="does not hold"):
        for case in pulse.CASES:
            pulse.window(recording, case, pulses[case])


# cut and stretch

def pair(width=250e-12, vdd=1.8):
    """Times from the search's start, P and PB of one pulse, its midpoint and fall."""
    rise = 360e-12
    times = [index * 5e-12 for index in range(401)]
    p = trapezoid(rise, rise + width, times, vdd)
    pb = slow_complement(rise, rise + width, times, vdd)
    return times, p, pb, rise + width / 2, rise + width


CUTS = [-500e-12, -1e-12, 0, 1e-12, 75e-12, 124e-12, 125e-12, 200e-12]


@pytest.mark.parametrize("cut", CUTS)
def test_cut_pulse_keeps_time_increasing(cut):
    times, p, pb, midpoint, fall = pair()
    shifted, p_cut, pb_cut = pulse.cut_pulse(times, p, pb, midpoint, fall, cut)
    assert all(later > earlier for earlier, later in zip(shifted, shifted[1:]))
    assert len(shifted) == len(p_cut) == len(pb_cut)


def test_cut_pulse_of_zero_gives_the_recording_back():
    times, p, pb, midpoint, fall = pair()
    shifted, p_cut, pb_cut = pulse.cut_pulse(times, p, pb, midpoint + 2e-12, fall, 0)
    kept = [(moment, p_value, pb_value) for moment, p_value, pb_value in zip(shifted, p_cut, pb_cut)
            if moment != midpoint + 2e-12]
    assert kept == list(zip(times, p, pb))
    index = shifted.index(midpoint + 2e-12)
    assert p_cut[index] == pytest.approx(pulse.interpolate(times, p, midpoint + 2e-12))
    assert pb_cut[index] == pytest.approx(pulse.interpolate(times, pb, midpoint + 2e-12))


@pytest.mark.parametrize("cut", [75e-12, 200e-12])
def test_cut_pulse_moves_both_signals_together(cut):
    times, p, pb, midpoint, fall = pair()
    shifted, p_cut, pb_cut = pulse.cut_pulse(times, p, pb, midpoint, fall, cut)
    start = min(midpoint, fall - cut - pulse.SEAM)
    for moment, p_value, pb_value in zip(shifted, p_cut, pb_cut):
        source = moment if moment <= start else moment + cut
        if start < moment < start + pulse.SEAM:
            continue
        assert p_value == pytest.approx(pulse.interpolate(times, p, source), abs=1e-12)
        assert pb_value == pytest.approx(pulse.interpolate(times, pb, source), abs=1e-12)


def test_stretch_holds_the_midpoint_values():
    times, p, pb, midpoint, fall = pair()
    shifted, p_cut, pb_cut = pulse.cut_pulse(times, p, pb, midpoint, fall, -100e-12)
    held = [(p_value, pb_value) for moment, p_value, pb_value in zip(shifted, p_cut, pb_cut)
            if midpoint <= moment <= midpoint + 100e-12]
    assert held == [(pytest.approx(pulse.interpolate(times, p, midpoint)),
                     pytest.approx(pulse.interpolate(times, pb, midpoint)))] * 2
    later = [moment for moment in shifted if moment > midpoint + 100e-12]
    assert later == pytest.approx([moment + 100e-12 for moment in times if moment > midpoint])


@pytest.mark.parametrize("cut", CUTS)
def test_cut_pulse_is_shorter_by_the_cut_at_half_supply(cut):
    times, p, pb, midpoint, fall = pair()
    shifted, p_cut, _ = pulse.cut_pulse(times, p, pb, midpoint, fall, cut)
    assert pulse.half_width(shifted, p_cut, 0.9) == pytest.approx(250e-12 - cut, abs=1e-16)


def test_half_width_fails_on_two_pulses():
    times, p, pb, midpoint, fall = pair()
    twice = [max(level, value) for level, value in zip(p, trapezoid(1.5e-9, 1.7e-9, times, 1.8))]
    with pytest.raises(SpiceError, match="crosses 0.9 V 4 times"):
        pulse.half_width(times, twice, 0.9)


def search_deck(real, recording, steps):
    """A deck with one case's sources, a stand-in latch and a run at each of the given steps."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for step in steps:
        control += [f"alterparam step_rise_high = {step}", "reset", "tran 1p 1.6n 0 1p",
                    f"wrdata cut_{step}.txt v(p_rise_high) v(pb_rise_high)"]
    return "\n".join([
        "* sources of the pulse search against cut_pulse",
        ".param vdd=1.8",
        pulse.SEARCH_SUPPLY.format(vdd="{vdd}").strip(),
        ".subckt wb_pulselatch_1 D P PB VGND VNB VPB VPWR Q",
        "Cs S VGND 1f",
        "Rs S VGND 1G",
        ".ends",
        pulse.search_case("rise_high", real, recording).strip(),
        ".control", *control, ".endc", ".end", "",
    ])


def test_deck_sources_follow_cut_pulse(tmp_path):
    print("running ngspice on the search's sources at five cuts")
    record, _, _ = synthetic(WIDTHS, NEEDS)
    real = pulse.recorded_pulses(record, TT)["rise_high"]
    recording = recording_of({"rise_high": real}, TT.vdd)
    times, p, pb = pulse.window(recording, "rise_high", real)
    midpoint, fall = real.midpoint - real.origin, real.fall - real.origin
    steps = [0, 1500, pulse.REPLAY, 3500, 3900]
    spice.run(search_deck(real, recording, steps), tmp_path)

    # compare at every time point of the run, except inside the seam, where the deck replays what is cut
    for step in steps:
        cut = pulse.plan(real).cut(step)
        start = min(midpoint, fall - cut - pulse.SEAM)
        expected = pulse.cut_pulse(times, p, pb, midpoint, fall, cut)
        rows = [[float(field) for field in line.split()] for line in (tmp_path / f"cut_{step}.txt").read_text().splitlines()[1:]]
        compared = 0
        for moment, p_value, pb_value in rows:
            if start < moment < start + pulse.SEAM or moment > expected[0][-1]:
                continue
            assert p_value == pytest.approx(pulse.interpolate(expected[0], expected[1], moment), abs=1e-6), (step, moment)
            assert pb_value == pytest.approx(pulse.interpolate(expected[0], expected[2], moment), abs=1e-6), (step, moment)
            compared += 1
        assert compared > 300


# figures

def test_figures_from_an_extracted_tt_run():
    # trimmed from the logs of the bench at tt_025C_1v80 on the extracted cells of the 16-device generator
    result = pulse.figures(logged_pulses(), spice.read((INPUTS / "pulse_search_tt_stdout.txt").read_text()), TT)
    assert pulse.signoff_lines(result) == LOGGED_FIGURES
    assert result.worst_case == "rise_high"


def test_margin_is_under_one_exactly_when_the_real_pulse_does_not_write():
    record, search, found = synthetic(WIDTHS, NEEDS | {"fall_high": 260e-12})
    result = pulse.figures(pulse.recorded_pulses(record, TT), search, TT)
    assert result.ratio < 1 and not pulse.writes(result.written["high"], TT.vdd, "high")
    assert result.shortest_write == found["fall_high"]


@pytest.mark.parametrize("rise, fall", [(250e-12, 240e-12), (240e-12, 250e-12)])
def test_figures_takes_the_narrower_edge(rise, fall):
    widths = {case: rise if case.startswith("rise") else fall for case in pulse.CASES}
    record, search, found = synthetic(widths, NEEDS)
    result = pulse.figures(pulse.recorded_pulses(record, TT), search, TT)
    assert result.width == pytest.approx({"rise": rise, "fall": fall})
    assert result.ratio == pytest.approx(240e-12 / max(found.values()))


@pytest.mark.parametrize("high, low", [(250e-12, 245e-12), (245e-12, 250e-12)])
def test_figures_takes_the_narrower_recording_of_an_edge(high, low):
    record, search, _ = synthetic(WIDTHS | {"rise_high": high, "rise_low": low}, NEEDS)
    result = pulse.figures(pulse.recorded_pulses(record, TT), search, TT)
    assert result.width["rise"] == pytest.approx(245e-12)


@pytest.mark.parametrize("longest", pulse.CASES)
def test_figures_takes_the_longest_write(longest):
    needs = NEEDS | {longest: 230e-12}
    record, search, found = synthetic(WIDTHS, needs)
    result = pulse.figures(pulse.recorded_pulses(record, TT), search, TT)
    assert result.worst_case == longest
    assert result.shortest_write == found[longest]
    assert result.ratio == pytest.approx(250e-12 / found[longest])


@pytest.mark.parametrize("first, second", [(1.70, 1.75), (1.75, 1.70)])
def test_figures_takes_the_worst_written_level(first, second):
    record, search, _ = synthetic(WIDTHS, NEEDS)
    for edge, high in zip(pulse.EDGES, (first, second)):
        record[f"written_{edge}_high"] = search[f"replay_{edge}_high"] = high
        record[f"written_{edge}_low"] = search[f"replay_{edge}_low"] = 1.8 - high
    result = pulse.figures(pulse.recorded_pulses(record, TT), search, TT)
    assert result.written == pytest.approx({"high": 1.70, "low": 0.10})


def test_figures_fails_just_past_the_replay_tolerance():
    record, search, _ = synthetic(WIDTHS, NEEDS)
    pulses = pulse.recorded_pulses(record, TT)
    tolerance = pulse.REPLAY_TOLERANCE * TT.vdd
    search["replay_fall_low"] = record["written_fall_low"] + 0.99 * tolerance
    pulse.figures(pulses, search, TT)
    search["replay_fall_low"] = record["written_fall_low"] + 1.01 * tolerance
    with pytest.raises(SpiceError, match="fall_low: the replayed pulse leaves S at"):
        pulse.figures(pulses, search, TT)


@pytest.mark.parametrize("step", [2048.5, -1.0, 4097.0])
def test_figures_fails_on_a_step_off_the_grid(step):
    record, search, _ = synthetic(WIDTHS, NEEDS)
    search["rise_low_step_1"] = step
    with pytest.raises(SpiceError, match="rise_low_step_1 is .*, not a step from 0 to 4096"):
        pulse.figures(pulse.recorded_pulses(record, TT), search, TT)


@pytest.mark.parametrize("name", ["replay_rise_high", "rise_low_step_7", "fall_high_level_12"])
def test_figures_fails_on_a_missing_line(name):
    lines = (INPUTS / "pulse_search_tt_stdout.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"{name} ")]
    assert len(kept) == len(lines) - 1
    with pytest.raises(SpiceError, match=f"missing measurement.*{name}"):
        pulse.figures(logged_pulses(), spice.read("\n".join(kept)), TT)


def test_garbled_log_fails():
    with pytest.raises(SpiceError, match="unreadable result"):
        spice.read((INPUTS / "pulse_garbled_stdout.txt").read_text())


def test_failed_measure_log_fails():
    # a generator that makes no pulse at all
    text = (INPUTS / "pulse_record_no_pulse.txt").read_text()
    assert spice.errors(text)
    with pytest.raises(SpiceError, match="missing measurement.*cross_rise_high_low_up"):
        pulse.recorded_pulses(spice.read(text), TT)


def test_check_widths_fails_when_the_recording_disagrees_with_the_crossings():
    record, search, _ = synthetic(WIDTHS, NEEDS)
    pulses = pulse.recorded_pulses(record, TT)
    result = pulse.figures(pulses, search, TT)
    recording = recording_of(pulses, TT.vdd)
    pulse.check_widths(result, pulses, recording, TT.vdd)

    # P of one case ends 0.02 ps before its measured crossing
    real = pulses["fall_high"]
    recording["v(p_fall_high)"] = trapezoid(real.rise, real.fall - 0.02e-12, recording["time"], TT.vdd)
    with pytest.raises(SpiceError, match="fall_high: the shortest test pulse is"):
        pulse.check_widths(result, pulses, recording, TT.vdd)


def test_check_widths_fails_on_a_second_pulse():
    record, search, _ = synthetic(WIDTHS, NEEDS)
    pulses = pulse.recorded_pulses(record, TT)
    result = pulse.figures(pulses, search, TT)
    recording = recording_of(pulses, TT.vdd)
    real = pulses["rise_low"]
    extra = trapezoid(real.fall + 300e-12, real.fall + 400e-12, recording["time"], TT.vdd)
    recording["v(p_rise_low)"] = [max(one, other) for one, other in zip(recording["v(p_rise_low)"], extra)]
    with pytest.raises(SpiceError, match="crosses 0.9 V 4 times"):
        pulse.check_widths(result, pulses, recording, TT.vdd)


# decks

def test_record_deck_holds_four_generators_with_their_latches():
    text = pulse.assemble(pulse.record_parts(TT), TT, pulse.CELLS)
    for name in pulse.SCHEMATICS:
        assert f"/cells/{name}.spice\"" in text
    assert "PWL(0 {vdd} 1e-09 {vdd} 1.1e-09 0 4e-09 0 4.1e-09 {vdd} 7e-09 {vdd} 7.1e-09 0 1e-08 0 1.01e-08 {vdd})" in text
    for case in pulse.CASES:
        assert f"Xdriver_{case} clock_in 0 0 vpwr vpwr clk_{case} wb_inv_1\n" in text
        assert f"Cclock_{case} clk_{case} 0 3e-15\n" in text
        assert f"Xgen_{case} clk_{case} 0 0 vpwr vpwr p_{case} pb_{case} wb_pulsegen_1\n" in text
        assert f"Xlatch_{case} d_{case} p_{case} pb_{case} 0 0 vpwr vpwr q_{case} wb_pulselatch_1\n" in text
        assert f"Cq_{case} q_{case} 0 2.1e-14\n" in text
    assert "Vdata_rise_high d_rise_high 0 PWL(0 {vdd} 5.5e-09 {vdd} 5.55e-09 0)" in text
    assert "Vdata_fall_low d_fall_low 0 PWL(0 0 8.5e-09 0 8.55e-09 {vdd})" in text
    assert "meas tran initial_fall_low find v(xlatch_fall_low.s) at=9.7e-09\n" in text
    assert "let reading = cross_rise_low_half_down + 1e-09\nmeas tran written_rise_low" in text


def test_record_deck_writes_what_the_recording_reader_expects(tmp_path):
    text = pulse.record_parts(TT)[2]
    line = next(line for line in text.splitlines() if line.startswith("wrdata"))
    names = line.split()[2:]
    write(tmp_path, " ".join(["time"] + names) + "\n0 " + "0 " * len(names) + "\n1e-12 " + "0 " * len(names) + "\n")
    assert list(pulse.read_recording(tmp_path / pulse.RECORDING))[1:] == names


@pytest.mark.parametrize("name, high, low", [
    ("tt_025C_1v80", "ge 1.62", "le 0.18"),
    ("ss_100C_1v60", "ge 1.44", "le 0.16"),
    ("ff_n40C_1v95", "ge 1.755", "le 0.195"),
])
def test_search_deck_compares_with_the_same_limits(name, high, low):
    corner = CORNERS[name]
    record, _, _ = synthetic(WIDTHS, NEEDS, corner.vdd)
    pulses = pulse.recorded_pulses(record, corner)
    text = pulse.search_parts(corner, pulses, recording_of(pulses, corner.vdd))[2]
    assert text.count(f"if level_rise_high {high}\n") == 1
    assert text.count(f"if level_fall_low {low}\n") == 1


def test_search_deck_starts_s_from_its_recorded_level():
    record, _, _ = synthetic(WIDTHS, NEEDS)
    pulses = pulse.recorded_pulses(record, TT)
    title, body, control = pulse.search_parts(TT, pulses, recording_of(pulses, TT.vdd))
    assert ".ic v(xlatch_rise_high.s)=-0.18\n" in body
    assert ".ic v(xlatch_fall_low.s)=1.98\n" in body
    assert f".param step_rise_low={pulse.REPLAY}\n" in body
    assert body.count("wb_pulselatch_1\n") == 4 and "wb_pulsegen_1" not in body
    assert f"repeat {pulse.STEPS + 1}\n" in control
    assert control.index("meas tran replay_fall_low") < control.index("repeat")


# report

def fake_study(corner, cells, runs):
    record, search, _ = synthetic(WIDTHS, NEEDS, corner.vdd)
    return pulse.figures(pulse.recorded_pulses(record, corner), search, corner)


def test_main_exits_non_zero_when_a_corner_is_missing(monkeypatch, capsys):
    def study(corner, cells, runs):
        if corner.name == "ss_100C_1v60":
            raise SpiceError("missing measurement(s): cross_fall_high_half_up")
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
    assert "1.710" in output


def test_written_share_outside_its_range_is_refused():
    for share in ("0.495", "1.0"):
        with pytest.raises(SystemExit):
            pulse.main(["--written", share])


# hand check

def hand_log():
    # trimmed from the log of python3 -m wanderbits.pulse --hand --corners tt_025C_1v80
    return (INPUTS / "pulse_hand_tt_stdout.txt").read_text()


def hand_values(**changes):
    values = {name: value for name, value in spice.read(hand_log()).items() if name in pulse.HAND_NAMES}
    values.update(changes)
    return values


def without(text, name):
    kept = [line for line in text.splitlines() if not line.startswith(f"{name} ")]
    assert len(kept) == len(text.splitlines()) - 1
    return "\n".join(kept)


def test_hand_deck_holds_and_sweeps_x():
    text = pulse.hand_deck(TT)
    assert "\nVx_x xgen_x.x 0 DC {vdd/4} AC 1\n" in text
    assert "\nVa_x xgen_x.a 0 0\n" in text
    assert "\nVa_a xgen_a.a 0 DC {vdd/2} AC 1\n" in text
    assert "\ndc va_switch 0 1.8 0.002\nmeas dc hand_switch_a when v(p_switch)=0.9 rise=1\n" in text
    assert "\ndc vx_x 0 1.8 0.002\nmeas dc hand_switch_x when v(p_x)=0.9 fall=1\n" in text
    assert not re.search(r"^V\S* \S*pb", text, re.IGNORECASE | re.MULTILINE)
    for name in ("a", "x", "switch"):
        assert f"\nXgen_{name} vpwr 0 0 vpwr vpwr p_{name} pb_{name} wb_pulsegen_1\n" in text
        assert f"\nXlatch_{name} vpwr p_{name} pb_{name} 0 0 vpwr vpwr q_{name} wb_pulselatch_1\n" in text
        assert f"\nVckb_{name} xgen_{name}.ckb 0 0\n" in text
        assert f"\nVc_{name} xgen_{name}.c 0 {{vdd}}\n" in text


def test_hand_inputs_from_the_tt_log():
    hand = pulse.hand_inputs(spice.read(hand_log()), TT.vdd)
    assert round(hand.current_a * 1e6, 3) == 53.107
    assert round(hand.capacitance_a * 1e15, 3) == 2.271
    assert round(hand.switch_a, 3) == 0.738
    assert round(hand.current_x * 1e6, 3) == 24.673
    assert round(hand.capacitance_x * 1e15, 3) == 3.982
    assert round(hand.switch_x, 3) == 0.802
    assert round(hand.delay_a * 1e12, 1) == 45.4
    assert round(hand.rise_x * 1e12, 1) == 129.4
    assert round(hand.width * 1e12, 1) == 174.7


def test_hand_estimate_adds_the_fall_of_a_and_the_rise_of_x():
    hand = pulse.Hand(1.8, current_a=50e-6, capacitance_a=2e-15, switch_a=0.8,
                      current_x=20e-6, capacitance_x=4e-15, switch_x=0.9)
    assert hand.delay_a == pytest.approx(2e-15 * 1.0 / 50e-6)
    assert hand.rise_x == pytest.approx(4e-15 * 0.9 / 20e-6)
    assert hand.width == pytest.approx(40e-12 + 180e-12)


@pytest.mark.parametrize("name", list(pulse.HAND_NAMES))
def test_hand_inputs_refuse_a_value_that_is_not_positive(name):
    pulse.hand_inputs(hand_values(**{name: 1e-18}), TT.vdd)
    for value in (0.0, -1e-18):
        with pytest.raises(SpiceError, match=f"{pulse.HAND_NAMES[name][0]} is "):
            pulse.hand_inputs(hand_values(**{name: value}), TT.vdd)


@pytest.mark.parametrize("name", ["hand_switch_a", "hand_switch_x"])
def test_hand_inputs_refuse_a_switching_point_at_the_supply(name):
    pulse.hand_inputs(hand_values(**{name: TT.vdd - 1e-6}), TT.vdd)
    for value in (TT.vdd, TT.vdd + 1e-6):
        with pytest.raises(SpiceError, match="V$"):
            pulse.hand_inputs(hand_values(**{name: value}), TT.vdd)


@pytest.mark.parametrize("name", list(pulse.HAND_NAMES))
def test_hand_check_fails_on_a_missing_line(monkeypatch, tmp_path, name):
    monkeypatch.setattr(spice, "run", lambda text, folder: without(hand_log(), name))
    with pytest.raises(SpiceError, match=f"missing measurement.*{name}"):
        pulse.hand_check(TT, runs=tmp_path)


def test_hand_check_fails_on_a_failed_measurement(monkeypatch, tmp_path):
    failed = without(hand_log(), "hand_switch_x") + (
        "\nError: measure  hand_switch_x  when(WHEN) : out of interval"
        "\n meas dc hand_switch_x when v(p_x)=0.9 fall=1 failed!\n"
    )
    monkeypatch.setattr(spice, "run", lambda text, folder: failed)
    with pytest.raises(SpiceError, match="missing measurement.*hand_switch_x"):
        pulse.hand_check(TT, runs=tmp_path)


@pytest.mark.parametrize("garble", ["hand_capacitance_x = 3.98168920641.7e-15", "hand_current_a = nan"])
def test_hand_check_fails_on_a_garbled_line(monkeypatch, tmp_path, garble):
    name = garble.split()[0]
    garbled = without(hand_log(), name) + f"\n{garble}\n"
    monkeypatch.setattr(spice, "run", lambda text, folder: garbled)
    with pytest.raises(SpiceError, match="unreadable result|is nan"):
        pulse.hand_check(TT, runs=tmp_path)


def test_main_prints_the_hand_check(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spice, "run", lambda text, folder: hand_log())
    assert pulse.main(["--hand", "--corners", "tt_025C_1v80", "--runs", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "tt_025C_1v80  X at which P is at VDD/2: 0.802 V" in output
    assert "tt_025C_1v80  A falls to its switching point in 45.4 ps" in output
    assert "tt_025C_1v80  X rises to the switching point of P in 129.4 ps" in output
    assert "tt_025C_1v80  estimate of the CLK rise pulse width: 174.7 ps" in output


def test_main_hand_check_exits_non_zero_on_an_empty_log(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spice, "run", lambda text, folder: "")
    assert pulse.main(["--hand", "--corners", "tt_025C_1v80", "--runs", str(tmp_path)]) == 1
    assert "missing measurement" in capsys.readouterr().err


# signoff bench

def signoff_environment(tmp_path, header="pulse_signoff_header.spice", cells="pulse_signoff_cells.spice"):
    return bench_environment(tmp_path, (INPUTS / header).read_text(), (INPUTS / cells).read_text())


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
    text = pulse.assemble(pulse.record_parts(TT), setup=setup)
    assert text.startswith("* wb_pulsegen_1 P and PB at wb_pulselatch_1 after a same-value rewrite, tt_025C_1v80\n")
    assert f'.include "{setup.header}"\n.include "{setup.netlist}"\n' in text
    assert ".lib" not in text and ".temp" not in text and ".param vdd" not in text
    assert "/cells/" not in text
    schematic = pulse.assemble(pulse.record_parts(TT), TT, pulse.CELLS)
    assert schematic.split(".param vdd=1.8\n", 1)[1] == text.split(".options itl1=200 itl2=100 itl4=20\n", 1)[1]


def fake_runs(record_log, search_log, recording):
    """ngspice in place: the logs of the two runs, and the recording that the first run writes."""
    folders = []

    def run(text, folder):
        folders.append(Path(folder))
        if Path(folder).name == "record":
            Path(folder).mkdir(parents=True, exist_ok=True)
            if recording is not None:
                (Path(folder) / pulse.RECORDING).write_text(recording)
            return record_log
        return search_log

    return run, folders


def logged_runs(recording=True):
    record_log = (INPUTS / "pulse_record_tt_stdout.txt").read_text()
    search_log = (INPUTS / "pulse_search_tt_stdout.txt").read_text()
    text = recording_text(recording_of(logged_pulses(), TT.vdd)) if recording else None
    return fake_runs(record_log, search_log, text)


def test_signoff_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    run, folders = logged_runs()
    monkeypatch.setattr(spice, "run", run)
    assert pulse.signoff_main(signoff_environment(tmp_path)) == 0
    captured = capsys.readouterr()
    assert folders == [tmp_path / "record", tmp_path / "search"]
    assert captured.out.splitlines() == LOGGED_FIGURES
    assert "searching the shortest writes" in captured.err
    assert "the longest write is S high with the P and PB of the CLK rise edge" in captured.err


def test_signoff_main_fails_without_the_netlist(tmp_path, monkeypatch, capsys):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_NETLIST"]
    monkeypatch.setattr(spice, "run", lambda text, folder: pytest.fail("ngspice must not run"))
    assert pulse.signoff_main(environment) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "$SIGNOFF_NETLIST not set" in captured.err


def test_signoff_main_fails_without_the_recording(tmp_path, monkeypatch, capsys):
    run, folders = logged_runs(recording=False)
    monkeypatch.setattr(spice, "run", run)
    assert pulse.signoff_main(signoff_environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no waveforms at" in captured.err
    assert folders == [tmp_path / "record"]


@pytest.mark.parametrize("stage", ["record", "search"])
@pytest.mark.parametrize("name", ["pulse_garbled_stdout.txt", "pulse_record_no_pulse.txt", "pulse_no_rise_pulse.txt"])
def test_signoff_main_fails_on_a_bad_log(tmp_path, monkeypatch, capsys, stage, name):
    record_log = (INPUTS / "pulse_record_tt_stdout.txt").read_text()
    search_log = (INPUTS / "pulse_search_tt_stdout.txt").read_text()
    bad = (INPUTS / name).read_text()
    recording = recording_text(recording_of(logged_pulses(), TT.vdd))
    run, _ = fake_runs(bad if stage == "record" else record_log, bad if stage == "search" else search_log, recording)
    monkeypatch.setattr(spice, "run", run)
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


# timing bench of the Liberty and the timed model

def timing_log():
    # the measurements of signoff sim signoff/wb_cells.toml pulse_model --corner tt_025C_1v80
    return (INPUTS / "pulse_model_cell_tt_stdout.txt").read_text()


def timing_values(**changes):
    values = spice.read(timing_log())
    values.update(changes)
    return values


def model_log(p=(0.127, 0.506), pb=(0.167, 0.592), extra=""):
    """Lines of the model's run: a pulse at power-up as CLK leaves x, and one after each edge (ns)."""
    lines = ["p 1 0.1270", "pb 0 0.1670", "p 0 0.5060", "pb 1 0.5920"]
    for moment in pulse.MODEL_EDGES.values():
        edge = moment * 1e9
        lines += [f"p 1 {edge + p[0]:.4f}", f"pb 0 {edge + pb[0]:.4f}", f"p 0 {edge + p[1]:.4f}",
                  f"pb 1 {edge + pb[1]:.4f}"]
    return "\n".join(lines) + "\n" + extra + "bench.v:11: $finish called at 10000 (1ps)\n"


def test_timing_points_are_the_middle_and_one_between():
    points = pulse.table_points()
    assert points["mid"] == pytest.approx((0.1e-9, 1.5e-15))
    assert points["between"] == pytest.approx((0.15e-9, 1.75e-15))


def test_timing_deck_drives_each_point():
    title, body, control = pulse.timing_parts(TT)
    for point, (slew, load) in pulse.table_points().items():
        ramp = slew / 0.6
        assert f"Cp_{point} p_{point} 0 {pulse.number(load)}\n" in body
        assert f"Cpb_{point} pb_{point} 0 {pulse.number(load)}\n" in body
        assert f" {pulse.exact(pulse.MODEL_EDGES['rise'] - ramp / 2)} 0 " in body
        assert f"Xgen_{point} clk_{point} 0 0 vpwr vpwr p_{point} pb_{point} wb_pulsegen_1\n" in body
    assert "meas tran mid_pb_fall_start_half when v(pb_mid)=0.9 fall=1 td=" in control
    assert "meas tran between_p_rise_end_low when v(p_between)=0.36 fall=1 td=" in control


def test_real_pulses_from_the_tt_log():
    pulses = pulse.real_pulses(timing_values(), TT.vdd)
    assert len(pulses) == 8
    middle = pulses[("mid", "p", "rise")]
    assert round(middle.start * 1e12, 2) == 126.67 and round(middle.width * 1e12, 2) == 379.23
    assert round(pulses[("mid", "pb", "fall")].end * 1e12, 2) == 725.62
    assert round(pulses[("between", "p", "fall")].start_slew * 1e12, 2) == 74.98


@pytest.mark.parametrize("name", ["mid_p_last", "between_clk_fall", "mid_pb_rise_end_high", "between_p_fall_before"])
def test_real_pulses_fail_on_a_missing_measurement(name):
    values = timing_values()
    del values[name]
    with pytest.raises(SpiceError, match=f"missing measurement.*{name}"):
        pulse.real_pulses(values, TT.vdd)


@pytest.mark.parametrize("output, inside, past", [("p", 0.18, 0.1801), ("pb", 1.62, 1.6199)])
def test_real_pulses_need_the_output_at_rest_just_inside_the_settled_share(output, inside, past):
    pulse.real_pulses(timing_values(**{f"mid_{output}_rise_before": inside}), TT.vdd)
    with pytest.raises(SpiceError, match=f"mid: {output.upper()} is at"):
        pulse.real_pulses(timing_values(**{f"mid_{output}_rise_before": past}), TT.vdd)


def test_real_pulses_fail_when_p_does_not_return_low():
    with pytest.raises(SpiceError, match="between: P ends the run"):
        pulse.real_pulses(timing_values(between_p_last=0.5), TT.vdd)


@pytest.mark.parametrize("name, moment", [
    ("mid_p_rise_end_low", pulse.MODEL_EDGES["fall"] + 1e-12),  # past the next edge
    ("mid_p_rise_start_low", pulse.MODEL_EDGES["rise"] - 1e-12),  # before its own edge
    ("between_pb_fall_end_half", pulse.MODEL_EDGES["fall"] + 200e-12),  # before its start
    ("mid_pb_rise_start_low", 2.1e-9),  # the start's crossings out of order
])
def test_real_pulses_fail_on_crossings_out_of_a_whole_pulse(name, moment):
    with pytest.raises(SpiceError, match="no whole pulse"):
        pulse.real_pulses(timing_values(**{name: moment}), TT.vdd)


def test_model_pulses_from_the_tt_log():
    pulses = pulse.model_pulses((INPUTS / "pulse_model_model_tt.txt").read_text())
    assert pulses[("p", "rise")].start == pytest.approx(127e-12)
    assert pulses[("p", "fall")].width == pytest.approx(396e-12)
    assert pulses[("pb", "fall")].start == pytest.approx(284e-12)


def test_model_pulses_take_a_change_at_the_edge_as_a_start_of_zero():
    pulses = pulse.model_pulses(model_log(p=(0.0, 0.2)))
    assert pulses[("p", "rise")].start == 0
    assert pulses[("p", "rise")].width == pytest.approx(200e-12)


def test_model_pulses_fail_on_a_swallowed_pulse():
    kept = [line for line in model_log().splitlines() if not line.startswith(("p 1 2.", "p 0 2."))]
    with pytest.raises(SpiceError, match="P makes no single pulse after the CLK rise edge \\(no change\\)"):
        pulse.model_pulses("\n".join(kept))


def test_model_pulses_fail_on_a_second_pulse():
    text = model_log(extra="p 1 3.0000\np 0 3.1000\n")
    with pytest.raises(SpiceError, match="P makes no single pulse after the CLK rise edge"):
        pulse.model_pulses(text)


def test_model_pulses_fail_when_an_output_is_not_at_rest_before_an_edge():
    with pytest.raises(SpiceError, match="P is not at 0 before the CLK rise edge"):
        pulse.model_pulses(model_log().replace("p 0 0.5060", "p x 0.5060"))


@pytest.mark.parametrize("line", ["p 1 2.127ns", "q 1 2.1270", "p 1", "warning: something"])
def test_model_pulses_fail_on_a_garbled_line(line):
    with pytest.raises(SpiceError, match="unreadable line 5"):
        pulse.model_pulses(model_log().replace("p 1 2.1270", line))


@pytest.mark.parametrize("real, error, share", [
    (30e-12, 2e-12, 1.0),  # the floor below 40 ps
    (30e-12, 2.01e-12, 1.005),
    (400e-12, 20e-12, 1.0),  # 5% above it
    (400e-12, 20.1e-12, 1.005),
])
def test_timing_errors_just_at_and_past_the_tolerance(real, error, share):
    for sign in (1, -1):
        real_ends = {("p", "rise"): pulse.Ends(real, 2 * real)}
        other = {("p", "rise"): pulse.Ends(real + sign * error, 2 * real)}
        errors = pulse.timing_errors(real_ends, other, ("start", "end"))
        assert errors["p_rise_start"] == pytest.approx(share)
        assert errors["p_rise_end"] == 0


def test_model_errors_take_the_middle_point_only():
    real = {(point, "p", "rise"): pulse.Ends(100e-12, 400e-12) for point in ("mid", "between")}
    real[("between", "p", "rise")] = pulse.Ends(300e-12, 900e-12)
    errors = pulse.model_errors(real, {("p", "rise"): pulse.Ends(100e-12, 400e-12)})
    assert errors == {"p_rise_start": 0, "p_rise_end": 0, "p_rise_width": 0}


def equal_views(real):
    liberty = dict(real)
    model = {(output, edge): real[("mid", output, edge)] for _, output, edge in real}
    return liberty, model


@pytest.mark.parametrize("larger, smaller", [(("between", "pb", "rise"), ("mid", "p", "fall")),
                                             (("mid", "p", "fall"), ("between", "pb", "rise"))])
def test_timing_lines_take_the_worst_liberty_item(larger, smaller):
    real = pulse.real_pulses(timing_values(), TT.vdd)
    liberty, model = equal_views(real)
    for key, share in ((larger, 3), (smaller, 2)):
        ends = real[key]
        liberty[key] = pulse.Ends(ends.start, ends.end, ends.start_slew,
                                  ends.end_slew + share * pulse.allowance(ends.end_slew))
    lines = pulse.timing_lines(real, liberty, model)
    assert "liberty_error = 3.0000" in lines and "model_error = 0.0000" in lines


@pytest.mark.parametrize("larger, smaller", [(("pb", "rise"), ("p", "fall")), (("p", "fall"), ("pb", "rise"))])
def test_timing_lines_take_the_worst_model_item(larger, smaller):
    real = pulse.real_pulses(timing_values(), TT.vdd)
    liberty, model = equal_views(real)
    for key, error in ((larger, 30e-12), (smaller, 20e-12)):
        model[key] = pulse.Ends(model[key].start, model[key].end + error)
    lines = pulse.timing_lines(real, liberty, model)
    # the width, 30 ps long, has the tightest tolerance of the three figures that move
    width = real[("mid",) + larger].width
    assert f"model_error = {30e-12 / (0.05 * width):.4f}" in lines


def test_timing_lines_leave_out_the_model_where_it_is_not_run():
    real = pulse.real_pulses(timing_values(), TT.vdd)
    lines = pulse.timing_lines(real, equal_views(real)[0])
    assert [line.split(" = ")[0] for line in lines] == ["width_rise_ps", "width_fall_ps", "liberty_error"]


LIBERTY_CELL = """library ("x") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_template") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
  }
  cell ("wb_pulsegen_1") {
%s
  }
}
"""


def liberty_pin(name, first, second):
    """A pin whose tables on both edges are first + 1000*slew + 10000*load (ns, pF), and second + the same."""
    lines = [f'    pin ("{name}") {{']
    for kind in ("rising_edge", "falling_edge"):
        lines += ["      timing () {", '        related_pin : "CLK";', f'        timing_type : "{kind}";']
        for table, base in (("cell_rise", first), ("rise_transition", 0.05), ("cell_fall", second),
                            ("fall_transition", 0.06)):
            rows = ", ".join('"' + ", ".join(f"{base + slew + 10 * load:.6f}" for load in (0.001, 0.002)) + '"'
                             for slew in (0.05, 0.2))
            lines += [f'        {table} ("delay_template") {{', '          index_1("0.05, 0.2");',
                      '          index_2("0.001, 0.002");', f"          values({rows});", "        }"]
        lines.append("      }")
    return lines + ["    }"]


def test_liberty_pulses_interpolate_each_point(tmp_path):
    path = tmp_path / "pulse.lib"
    path.write_text(LIBERTY_CELL % "\n".join(liberty_pin("P", 0.1, 0.5) + liberty_pin("PB", 0.6, 0.2)))
    pulses = pulse.liberty_pulses(path)
    for point, (slew, load) in pulse.table_points().items():
        gain = slew * 1e9 + 10 * load * 1e12
        assert pulses[(point, "p", "rise")].start == pytest.approx((0.1 + gain) * 1e-9)
        assert pulses[(point, "p", "fall")].end == pytest.approx((0.5 + gain) * 1e-9)
        # PB's pulse starts with its fall and ends with its rise
        assert pulses[(point, "pb", "rise")].start == pytest.approx((0.2 + gain) * 1e-9)
        assert pulses[(point, "pb", "rise")].end_slew == pytest.approx((0.05 + gain) * 1e-9)


def test_liberty_pulses_fail_without_an_arc(tmp_path):
    path = tmp_path / "pulse.lib"
    path.write_text(LIBERTY_CELL % "\n".join(liberty_pin("P", 0.1, 0.5)))
    with pytest.raises(SpiceError, match="no pin PB"):
        pulse.liberty_pulses(path)


def test_liberty_pulses_fail_without_the_file(tmp_path):
    with pytest.raises(SpiceError, match="no Liberty file"):
        pulse.liberty_pulses(tmp_path / "absent.lib")


@pytest.mark.parametrize("corner", list(CORNERS))
def test_liberty_pulses_of_the_committed_libraries(corner):
    pulses = pulse.liberty_pulses(pulse.LIBERTY / f"wb_{corner}.lib")
    assert all(0 < ends.start < ends.end for ends in pulses.values())


def test_run_model_fails_without_the_model(tmp_path):
    with pytest.raises(SpiceError, match="no timed model"):
        pulse.run_model(tmp_path, tmp_path / "absent.v")


def test_run_model_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(pulse.shutil, "which", lambda name: None if name == "iverilog" else "/bin/true")
    with pytest.raises(SpiceError, match="iverilog not found"):
        pulse.run_model(tmp_path / "run", pulse.MODEL)


def test_run_model_fails_on_a_model_that_does_not_compile(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text("module wb_pulsegen_1 (input wire CLK, output reg P;\nendmodule\n")
    with pytest.raises(SpiceError, match="iverilog exited with"):
        pulse.run_model(tmp_path / "run", broken)


def test_run_model_of_the_committed_model_gives_one_pulse_an_edge(tmp_path):
    pulses = pulse.model_pulses(pulse.run_model(tmp_path, pulse.MODEL))
    assert all(0 < ends.start < ends.end for ends in pulses.values())


def timing_environment(tmp_path):
    """Settings of the timing bench, with the tt models and the generator's schematic in place of its extracted
    netlist."""
    header = f'* tt_025C_1v80\n.include "{spice.section("tt")}"\n.temp 25\n.param vdd=1.8\n'
    return bench_environment(tmp_path, header, (pulse.CELLS / "wb_pulsegen_1.spice").read_text())


def test_model_main_prints_every_figure_at_the_model_corner(tmp_path, capsys):
    assert pulse.model_main(timing_environment(tmp_path)) == 0
    printed = capsys.readouterr()
    names = [line.split(" = ")[0] for line in printed.out.splitlines()]
    assert names == ["width_rise_ps", "width_fall_ps", "liberty_error", "model_width_rise_ps", "model_width_fall_ps",
                     "model_error"]
    assert "the timed model's worst figure is" in printed.err


def test_model_main_runs_no_model_at_another_corner(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(pulse, "MODEL_CORNER", "nokit_corner")
    assert pulse.model_main(timing_environment(tmp_path)) == 0
    assert "model_error" not in capsys.readouterr().out
    assert not (tmp_path / "model").exists()


def test_model_main_fails_without_the_corner_liberty(tmp_path, capsys):
    assert pulse.model_main(timing_environment(tmp_path), liberty=tmp_path) == 1
    assert "pulse model bench failed: no Liberty file" in capsys.readouterr().err


def test_model_main_fails_without_its_settings(tmp_path, capsys):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_HEADER"]
    assert pulse.model_main(environment) == 1
    assert "$SIGNOFF_HEADER not set" in capsys.readouterr().err
