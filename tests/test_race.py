"""Race bench tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from wanderbits import race, spice
from wanderbits.spice import CORNERS, SpiceError

from conftest import bench_environment

INPUTS = Path(__file__).resolve().parent / "cases"
TT = CORNERS["tt_025C_1v80"]
VDD = TT.vdd

# the figures that the bench prints for the tt logs in tests/cases, on the schematics
LOGGED_FIGURES = [
    "launch_skew_ps = 0.0001",
    "stage_skew_ps = 0.0471",
    "arbiter_offset_ps = 0.0011",
    "resolve_ps = 205.02",
    "launch_difference_ps = 0.0000",
    "stage_difference_c0_ps = 0.0000",
    "stage_difference_c1_ps = 0.0000",
    "arbiter_point_ps = -0.0011",
]


def log(name):
    return (INPUTS / name).read_text()


def skew_values(launch=None, stage=None, slew=45e-12):
    """Values of an arm delay run: 60 ps everywhere unless given by (select, case)."""
    values = {"launch_slew": slew}
    for case in race.CASES:
        for select in race.SELECTS:
            top, bottom = (launch or {}).get((select, case), (60e-12, 60e-12))
            values.update({f"launch_c{select}_{case}_t": top, f"launch_c{select}_{case}_b": bottom})
            top, bottom = (stage or {}).get((select, case), (60e-12, 60e-12))
            values.update({f"stage_c{select}_{case}_t": top, f"stage_c{select}_{case}_b": bottom})
            _, nt, nb = race.CASE_LEVELS[case]
            values.update({f"bit_c{select}_{case}_nt": nt * VDD, f"bit_c{select}_{case}_nb": nb * VDD})
    return values


def trial_values(prefix, suffix, skew, point, offset=0.0, resolve=200e-12):
    """What one trial prints: the pin skew is the applied one plus `offset` (ps); T wins above `point`."""
    pin = (skew + offset) * 1e-12
    cross_t, cross_b = 180e-12 - pin / 2, 180e-12 + pin / 2
    won = pin > point * 1e-12
    values = {
        f"{prefix}_pin{suffix}": pin,
        f"{prefix}_cross_t{suffix}": cross_t,
        f"{prefix}_cross_b{suffix}": cross_b,
        f"{prefix}_nt{suffix}": 0.0 if won else VDD,
        f"{prefix}_nb{suffix}": VDD if won else 0.0,
        f"{prefix}_r{suffix}": VDD if won else 0.0,
        f"{prefix}_resolved{suffix}": max(cross_t, cross_b) + resolve,
    }
    return values, won


def bisection(point, offset=0.0):
    """Values of an arbiter run as its control section would print them, for a decision point in ps at the pins."""
    values, index, pins = {}, 0, []

    def run(level, step):
        nonlocal index
        bracket = race.brackets()[level]
        printed, won = trial_values("arbiter", f"_{index}", bracket.skew(step), point, offset)
        values.update(printed | {f"arbiter_level_{index}": level, f"arbiter_step_{index}": step})
        pins.append(printed[f"arbiter_pin_{index}"] * 1e12)
        index += 1
        return won

    for level, bracket in enumerate(race.brackets()):
        first, last = run(level, 0), run(level, 2**bracket.steps)
        if not first and last:
            low, high = 0, 2**bracket.steps
            for _ in range(bracket.steps):
                middle = (low + high) // 2
                if run(level, middle):
                    high = middle
                else:
                    low = middle
            break

    # resolve trials, aimed from the first bracket's ends
    first = race.brackets()[0]
    for direction, target in zip(race.RESOLVES, (1.0, -1.0)):
        shift = first.low + (target - pins[0]) * (first.high - first.low) / (pins[1] - pins[0])
        printed, _ = trial_values("resolve", f"_{direction}", shift, point, offset,
                                  resolve=300e-12 if direction == "up" else 250e-12)
        values.update(printed | {f"resolve_skew_{direction}": shift})
    return values


# brackets

def test_brackets_start_at_minus_one_and_widen_tenfold_with_unequal_bounds():
    brackets = race.brackets()
    assert [(bracket.low, bracket.high) for bracket in brackets] == [(-1, 0.99), (-10, 9.9), (-100, 99)]
    for bracket in brackets:
        assert bracket.high != -bracket.low
        assert bracket.resolution <= race.RESOLUTION
        assert bracket.resolution * 2 > race.RESOLUTION
    assert [bracket.steps for bracket in brackets] == [8, 11, 15]


def test_no_trial_of_any_bracket_is_zero():
    for bracket in race.brackets():
        skews = [bracket.skew(step) for step in range(2**bracket.steps + 1)]
        assert 0.0 not in skews
        assert min(abs(skew) for skew in skews) >= race.NEAREST
        assert skews[0] == bracket.low and skews[-1] == pytest.approx(bracket.high, abs=1e-12)


def test_brackets_refuse_equal_bounds(monkeypatch):
    monkeypatch.setattr(race, "BRACKETS", ((-1.0, 1.0),))
    with pytest.raises(SpiceError, match="reaches 0 ps from zero"):
        race.brackets()


def test_arbiter_deck_runs_each_bracket_from_its_ends():
    _, body, control = race.arbiter_parts(TT, 55e-12)
    assert ".param low=-1 resolution=0.0077734375 step=0\n" in body
    assert "PWL(0 {vdd} {1e-10 - skew/2} {vdd} {1e-10 - skew/2 + 5.5e-11} 0)" in body
    assert "PWL(0 {vdd} {1e-10 + skew/2} {vdd} {1e-10 + skew/2 + 5.5e-11} 0)" in body
    lines = control.splitlines()
    assert lines[3:6] == ["alterparam low = -1", "alterparam resolution = 0.0077734375", "set mid = 0"]
    assert "set mid = 256" in lines and "repeat 8" in lines
    assert "alterparam low = -10" in lines and "set mid = 2048" in lines and "repeat 11" in lines
    assert "alterparam low = -100" in lines and "set mid = 32768" in lines and "repeat 15" in lines
    order = [lines.index(f"alterparam low = {low}") for low in (-1, -10, -100)]
    assert order == sorted(order)
    assert control.count("if $bracketed eq 0") == 2
    assert control.count("\ntran 1p 3.501e-09 0 5e-13\n") == 3 * 3 + 2 * 2


# arm delays

def test_skews_of_the_tt_log():
    found = race.skews(spice.read(log("race_skews_tt_stdout.txt")), VDD)
    assert found.launch[(0, "rise")] == (6.851895e-11, 6.851895e-11)
    assert found.launch[(1, "rise")][0] == found.launch[(1, "rise")][1] != found.launch[(0, "rise")][0]
    assert found.launch_skew == pytest.approx(1e-17, abs=1e-22)
    assert found.stage_skew * 1e12 == pytest.approx(0.04705, abs=1e-6)
    assert found.stage_difference(0) == 0 and found.stage_difference(1) == 0
    assert found.slew == pytest.approx(4.360264e-11)


def test_falling_stage_arms_swap_with_the_bit_state_in_the_tt_log():
    found = race.skews(spice.read(log("race_skews_tt_stdout.txt")), VDD)
    for select in race.SELECTS:
        assert found.stage[(select, "fall_r1")] == found.stage[(select, "fall_r0")][::-1]


@pytest.mark.parametrize("key", [(0, "rise"), (0, "fall_r1"), (1, "fall_r0"), (1, "rise")])
def test_launch_skew_takes_the_larger_case_in_either_order(key):
    other = (1 - key[0], "fall_r0" if key[1] != "fall_r0" else "rise")
    values = skew_values(launch={key: (60e-12, 60.3e-12), other: (60.1e-12, 60e-12)})
    assert race.skews(values, VDD).launch_skew == pytest.approx(0.3e-12)
    values = skew_values(launch={key: (60e-12, 60.1e-12), other: (60.3e-12, 60e-12)})
    assert race.skews(values, VDD).launch_skew == pytest.approx(0.3e-12)


@pytest.mark.parametrize("key", [(0, "rise"), (0, "fall_r1"), (1, "rise"), (1, "fall_r0")])
def test_stage_skew_takes_the_larger_arm_in_either_order(key):
    other = (1 - key[0], key[1])
    values = skew_values(stage={key: (61e-12, 60.8e-12), other: (60e-12, 60.1e-12)})
    assert race.skews(values, VDD).stage_skew == pytest.approx(0.2e-12)
    values = skew_values(stage={key: (60.1e-12, 60e-12), other: (60.8e-12, 61e-12)})
    assert race.skews(values, VDD).stage_skew == pytest.approx(0.2e-12)


def test_differences_are_b_less_t_on_the_rising_edge():
    values = skew_values(launch={(0, "rise"): (60e-12, 60.2e-12), (1, "rise"): (60e-12, 59.9e-12),
                                 (0, "fall_r1"): (61e-12, 60e-12)},
                         stage={(0, "rise"): (60.5e-12, 60e-12), (1, "rise"): (60e-12, 60.05e-12)})
    found = race.skews(values, VDD)
    assert found.launch_difference == pytest.approx(0.2e-12)
    assert found.stage_difference(0) == pytest.approx(-0.5e-12)
    assert found.stage_difference(1) == pytest.approx(0.05e-12)
    assert found.launch_skew == pytest.approx(1e-12)


def test_stage_arms_run_through_the_crossed_outputs_when_c_is_high():
    _, body, control = race.skew_parts(TT)
    assert "meas tran stage_c0_rise_t trig v(xt) val=0.9 rise=1 targ v(yt) val=0.9 fall=1" in control
    assert "meas tran stage_c0_fall_r1_b trig v(xb) val=0.9 fall=1 targ v(yb) val=0.9 rise=1" in control
    assert "meas tran stage_c1_rise_t trig v(xt) val=0.9 rise=1 targ v(yb) val=0.9 fall=1" in control
    assert "meas tran stage_c1_rise_b trig v(xb) val=0.9 rise=1 targ v(yt) val=0.9 fall=1" in control
    assert "meas tran launch_c0_rise_b trig v(a) val=0.9 rise=1 targ v(xb) val=0.9 rise=1" in control
    assert "meas tran launch_c1_fall_r0_t trig v(a) val=0.9 fall=1 targ v(xt) val=0.9 fall=1" in control
    assert "\nXstage xb c xt 0 0 vpwr vpwr yb yt wb_racestage_1\n" in body
    assert "\nXnext yb 0 yt 0 0 vpwr vpwr zb zt wb_racestage_1\n" in body
    assert "\nXlatch r 0 vpwr 0 0 vpwr vpwr q wb_pulselatch_1\n" in body


@pytest.mark.parametrize("name", ["launch_c1_fall_r0_b", "stage_c1_fall_r1_t", "bit_c0_rise_nt", "launch_slew"])
def test_skews_fail_on_a_missing_measurement(name):
    values = skew_values()
    del values[name]
    with pytest.raises(SpiceError, match=f"missing measurement.*{name}"):
        race.skews(values, VDD)


@pytest.mark.parametrize("value", [0.0, -1e-12, 700.1e-12])
def test_skews_fail_on_a_delay_outside_the_run(value):
    with pytest.raises(SpiceError, match="stage_c0_rise_b is .* outside 0 to 700 ps"):
        race.skews(skew_values() | {"stage_c0_rise_b": value}, VDD)
    assert race.skews(skew_values() | {"stage_c0_rise_b": 699.9e-12}, VDD).stage_skew > 0


def test_skews_fail_when_the_bit_cell_is_not_in_its_state():
    values = skew_values()
    values["bit_c1_fall_r1_nt"] = 0.1 * VDD
    assert race.skews(values, VDD)
    values["bit_c1_fall_r1_nt"] = 0.1 * VDD + 1e-6
    with pytest.raises(SpiceError, match="C=1, fall_r1: NT is at 0.180 V as the edge starts"):
        race.skews(values, VDD)


# arbiter trials

def one_trial(**changes):
    values, _ = trial_values("arbiter", "_0", 0.5, 0.0)
    values.update({f"arbiter_{name}_0": value for name, value in changes.items()})
    return race.trial(values, "arbiter", "_0", 0.5)


def test_decision_of_each_order():
    assert race.decision(one_trial(), VDD) == 1
    assert race.decision(one_trial(nt=VDD, nb=0.0, r=0.0), VDD) == 0


@pytest.mark.parametrize("changes", [
    {"nt": 0.1 * VDD + 1e-6},
    {"nb": 0.9 * VDD - 1e-6},
    {"r": 0.9 * VDD - 1e-6},
    {"nt": 0.9, "nb": 0.9},
    {"nt": VDD, "nb": VDD, "r": 0.0},
])
def test_a_decision_that_never_comes_fails(changes):
    with pytest.raises(SpiceError, match=r"arbiter_0 at \+0.5000 ps: no decision after 3.\d\d ns"):
        race.decision(one_trial(**changes), VDD)


def test_a_decision_just_inside_the_rails_counts():
    assert race.decision(one_trial(nt=0.1 * VDD, nb=0.9 * VDD, r=0.9 * VDD), VDD) == 1


def test_a_trial_must_leave_three_nanoseconds():
    later = race.TRIAL_STOP - race.DECIDE
    assert race.decision(one_trial(cross_t=later, cross_b=later - 1e-12, resolved=later + 1e-10), VDD) == 1
    with pytest.raises(SpiceError, match="less than 3 ns before the end"):
        race.decision(one_trial(cross_t=later - 1e-12, cross_b=later + 1e-15, resolved=later + 1e-10), VDD)


def test_a_wide_skew_settles_before_the_later_input_and_still_decides():
    # B 94 ps ahead, as in a mismatch sample at the widest bracket: both NAND outputs settle before T arrives
    trial = one_trial(cross_t=262.7e-12, cross_b=168.5e-12, resolved=254.4e-12, nt=VDD, nb=0.0, r=0.0)
    assert race.decision(trial, VDD) == 0


def test_a_resolve_trial_that_settles_before_its_later_input_fails():
    values = {"resolve_skew_up": 1.0, "resolve_skew_down": -1.0}
    for direction, skew in (("up", 1.0), ("down", -1.0)):
        trial_set, _ = trial_values("resolve", f"_{direction}", skew, 0.0)
        values.update(trial_set)
    values["resolve_resolved_down"] = values["resolve_cross_t_down"] - 1e-12
    with pytest.raises(SpiceError, match="settled before its later input"):
        race.resolve_times(values, VDD)


def test_a_trial_without_its_resolve_time_fails():
    values, _ = trial_values("arbiter", "_0", 0.5, 0.0)
    del values["arbiter_resolved_0"]
    with pytest.raises(SpiceError, match="no time at which NT and NB came within 0.1 of their rails"):
        race.decision(race.trial(values, "arbiter", "_0", 0.5), VDD)


@pytest.mark.parametrize("point", [0.0, -0.004, 0.3, -0.7, 0.98])
def test_decision_point_inside_the_first_bracket(point):
    found = race.arbiter_trials(bisection(point))
    assert len(found) == 2 + 8
    middle, bracket = race.decision_point(found, VDD)
    assert (bracket.low, bracket.high) == (-1, 0.99)
    assert abs(middle * 1e12 - point) <= bracket.resolution / 2
    assert all(result.skew != 0 for _, result in found)


@pytest.mark.parametrize("point, low, count", [(1.2, -10, 2 + 2 + 11), (-9.5, -10, 2 + 2 + 11),
                                               (42.0, -100, 2 + 2 + 2 + 15), (-99.5, -100, 2 + 2 + 2 + 15)])
def test_decision_point_widens_the_bracket(point, low, count):
    found = race.arbiter_trials(bisection(point))
    assert len(found) == count
    middle, bracket = race.decision_point(found, VDD)
    assert bracket.low == low
    assert abs(middle * 1e12 - point) <= bracket.resolution / 2


def test_decision_point_is_taken_at_the_pins():
    # the stage ahead of the bit cell adds 1.5 ps to B, so the flip at 0.2 ps at the pins lies at -1.3 ps applied
    found = race.arbiter_trials(bisection(0.2, offset=1.5))
    middle, bracket = race.decision_point(found, VDD)
    assert bracket.low == -10
    assert middle * 1e12 == pytest.approx(0.2, abs=0.005)


@pytest.mark.parametrize("point", [99.2, -100.2, 250.0])
def test_decision_point_beyond_the_widest_bracket_fails(point):
    found = race.arbiter_trials(bisection(point))
    assert len(found) == 6
    with pytest.raises(SpiceError, match="at both -100 and \\+99 ps, so the decision point lies outside"):
        race.decision_point(found, VDD)


def test_decision_point_fails_on_inverted_ends():
    values = bisection(0.3)
    for index in (0, 1):
        won = values[f"arbiter_r_{index}"] > VDD / 2
        values.update({f"arbiter_nt_{index}": 0.0 if not won else VDD, f"arbiter_nb_{index}": VDD if not won else 0.0,
                       f"arbiter_r_{index}": VDD if not won else 0.0})
    with pytest.raises(SpiceError, match="T wins at -1 ps and B at \\+0.99 ps"):
        race.decision_point(race.arbiter_trials(values), VDD)


def test_decision_point_fails_when_the_decision_is_not_monotonic():
    values = bisection(0.3)
    values.update({"arbiter_nt_2": 0.0, "arbiter_nb_2": VDD, "arbiter_r_2": VDD})
    with pytest.raises(SpiceError, match="T wins at .* but B at .* later by the applied skew"):
        race.decision_point(race.arbiter_trials(values), VDD)


def test_decision_point_fails_when_tiny_offsets_do_not_reach_the_pins():
    values = bisection(0.3)
    values["arbiter_pin_9"] = values["arbiter_pin_8"]
    with pytest.raises(SpiceError, match="did not reach the pins apart"):
        race.decision_point(race.arbiter_trials(values), VDD)


def test_decision_point_fails_when_the_search_is_cut_short():
    values = bisection(0.3)
    for name in [name for name in values if name.endswith("_9") and name.startswith("arbiter_")]:
        del values[name]
    with pytest.raises(SpiceError, match="closed only to 0.0155 ps at the pins"):
        race.decision_point(race.arbiter_trials(values), VDD)


def test_decision_point_fails_when_a_bracket_that_did_not_close_was_not_widened():
    values = bisection(5.0)
    for name in [name for name in values if name.startswith("arbiter_") and int(name.rsplit("_", 1)[1]) >= 2]:
        del values[name]
    with pytest.raises(SpiceError, match="did not close and none wider followed"):
        race.decision_point(race.arbiter_trials(values), VDD)


def test_arbiter_trials_fail_on_a_step_that_no_bracket_holds():
    values = bisection(0.3)
    values["arbiter_step_4"] = 257
    with pytest.raises(SpiceError, match="trial 4 is at level 0 step 257"):
        race.arbiter_trials(values)
    values["arbiter_step_4"] = 128.5
    with pytest.raises(SpiceError, match="trial 4"):
        race.arbiter_trials(values)


def test_arbiter_trials_fail_on_an_empty_log():
    with pytest.raises(SpiceError, match="missing measurement.*arbiter_level_0"):
        race.arbiter_trials({})


def test_arbiter_of_the_tt_log():
    result = race.arbiter(spice.read(log("race_arbiter_tt_stdout.txt")), VDD)
    assert len(result.trials) == 10
    assert [trial.skew for trial in result.trials[:2]] == [-1, pytest.approx(0.99)]
    assert all(trial.skew != 0 for trial in result.trials)

    # the closest trials to zero reach the pins within 0.0002 ps of their applied skews
    near = [trial for trial in result.trials if abs(trial.skew) < 0.02]
    assert len(near) == 3
    assert all(abs(trial.pin * 1e12 - trial.skew) < 0.0002 for trial in near)
    assert result.point * 1e12 == pytest.approx(-0.0010736, abs=1e-6)
    assert result.resolve["up"] * 1e12 == pytest.approx(205.0, abs=0.1)


def test_arbiter_of_a_widened_mismatch_log():
    # sample 1 at tt on the schematics: the applied bracket of -1 to +0.99 ps held no flip
    result = race.arbiter(spice.read(log("race_arbiter_widened_stdout.txt")), VDD)
    assert (result.bracket.low, result.bracket.high) == (-10, 9.9)
    assert len(result.trials) == 15
    assert result.point * 1e12 == pytest.approx(-0.8938, abs=1e-4)


# resolve

@pytest.mark.parametrize("slower", race.RESOLVES)
def test_resolve_takes_the_slower_direction(slower):
    values = bisection(0.0)
    for direction in race.RESOLVES:
        later = max(values[f"resolve_cross_t_{direction}"], values[f"resolve_cross_b_{direction}"])
        values[f"resolve_resolved_{direction}"] = later + (2001e-12 if direction == slower else 300e-12)
    result = race.arbiter(values, VDD)
    assert max(result.resolve.values()) == pytest.approx(2001e-12)
    figures = race.Figures(race.skews(skew_values(), VDD), result)
    assert "resolve_ps = 2001.00" in race.figure_lines(figures)


@pytest.mark.parametrize("pin, fails", [(1.005, False), (1.0051, True), (0.9949, True)])
def test_resolve_trial_must_meet_its_skew(pin, fails):
    values = bisection(0.0)
    values["resolve_pin_up"] = pin * 1e-12
    if fails:
        with pytest.raises(SpiceError, match="resolve trial up reached"):
            race.arbiter(values, VDD)
    else:
        race.arbiter(values, VDD)


def test_resolve_trial_that_never_decides_fails():
    values = bisection(0.0)
    values.update({"resolve_nt_down": 0.9, "resolve_nb_down": 0.9})
    del values["resolve_resolved_down"]
    with pytest.raises(SpiceError, match="resolve_down at -1.0000 ps: no decision"):
        race.arbiter(values, VDD)


# printed figures

def figures_of(launch=0.0, stage=0.0, point=0.0):
    values = skew_values(launch={(1, "fall_r1"): (60e-12, 60e-12 + launch * 1e-12)},
                         stage={(1, "fall_r0"): (60e-12, 60e-12 - stage * 1e-12)})
    result = race.arbiter(bisection(0.0), VDD)
    result.point = point * 1e-12
    return dict(line.split(" = ") for line in race.figure_lines(race.Figures(race.skews(values, VDD), result)))


def test_figures_just_past_each_limit_print_past_it():
    figures = figures_of(launch=0.151, stage=0.151, point=-0.251)
    assert figures["launch_skew_ps"] == "0.1510"
    assert figures["stage_skew_ps"] == "0.1510"
    assert figures["arbiter_offset_ps"] == "0.2510"
    assert figures["arbiter_point_ps"] == "-0.2510"
    figures = figures_of(launch=0.15001, stage=0.15001, point=0.25001)
    assert figures["launch_skew_ps"] == "0.1501"
    assert figures["stage_skew_ps"] == "0.1501"
    assert figures["arbiter_offset_ps"] == "0.2501"


def test_figures_at_the_limit_print_the_limit():
    figures = figures_of(launch=0.15, stage=0.15, point=0.25)
    assert figures["launch_skew_ps"] == figures["stage_skew_ps"] == "0.1500"
    assert figures["arbiter_offset_ps"] == "0.2500"


def test_figures_print_every_name_once():
    names = list(figures_of())
    assert names == ["launch_skew_ps", "stage_skew_ps", "arbiter_offset_ps", "resolve_ps", "launch_difference_ps",
                     "stage_difference_c0_ps", "stage_difference_c1_ps", "arbiter_point_ps"]
    assert figures_of()["launch_difference_ps"] == "0.0000"


# added load

def test_parse_load():
    assert race.parse_load("xstage.MT=0.2f") == ("xstage.mt", pytest.approx(0.2e-15))
    assert race.parse_load("yb=1e-16") == ("yb", 1e-16)
    assert race.parse_load("yt=50a") == ("yt", pytest.approx(50e-18))


@pytest.mark.parametrize("text", ["xstage.mt", "yt=", "yt=0", "yt=-1f", "yt=twof", "x.y.z=1f", "=1f", "yt=nan"])
def test_parse_load_refuses_a_garbled_load(text):
    with pytest.raises(ValueError, match="is not NODE=FARADS"):
        race.parse_load(text)


def test_check_load_knows_the_nets():
    cells = [race.SCHEMATICS / f"{name}.spice" for name in race.CELLS]
    race.check_load("yt", cells)
    race.check_load("xstage.mt", cells)
    race.check_load("xbit.nt", cells)
    for node, message in (("xstage.foo", "wb_racestage_1 has no net foo"),
                          ("xstage.sky130_fd_pr__nfet_01v8", "has no net sky130"),
                          ("xother.mt", "no net xother.mt"), ("nt", "no net nt")):
        with pytest.raises(ValueError, match=message):
            race.check_load(node, cells)


def test_added_load_goes_into_the_arm_delay_run():
    _, body, _ = race.skew_parts(TT, ("xstage.mt", 0.2e-15))
    assert body.rstrip().endswith("Cadded xstage.mt 0 2e-16")
    assert "Cadded" not in race.skew_parts(TT)[1]


# signoff bench

def signoff_environment(tmp_path):
    return bench_environment(tmp_path, log("race_signoff_header.spice"), log("race_signoff_cells.spice"))


def fake_runs(skews_log, arbiter_log):
    folders, decks = [], []

    def run(text, folder):
        folders.append(Path(folder))
        decks.append(text)
        return skews_log if Path(folder).name == "skews" else arbiter_log

    return run, folders, decks


def logged_runs():
    return fake_runs(log("race_skews_tt_stdout.txt"), log("race_arbiter_tt_stdout.txt"))


def test_signoff_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    run, folders, decks = logged_runs()
    monkeypatch.setattr(spice, "run", run)
    assert race.signoff_main([], signoff_environment(tmp_path)) == 0
    captured = capsys.readouterr()
    assert folders == [tmp_path / "skews", tmp_path / "arbiter"]
    assert captured.out.splitlines() == LOGGED_FIGURES
    assert "arbiter trials with 54.5 ps ramps" in captured.err
    assert "stage C=0, fall_r1: T arm 70.2238 ps, B arm 70.1772 ps" in captured.err
    assert "launch into C=1, rise: XT 67.5564 ps, XB 67.5564 ps" in captured.err
    assert f'.include "{tmp_path / "header.spice"}"\n.include "{tmp_path / "cells.spice"}"\n' in decks[0]
    assert "{1e-10 + skew/2 + 5.45033375e-11} 0)" in decks[1]


def test_signoff_main_adds_a_load(tmp_path, monkeypatch, capsys):
    run, _, decks = logged_runs()
    monkeypatch.setattr(spice, "run", run)
    assert race.signoff_main(["--load", "xstage.mt=0.1f"], signoff_environment(tmp_path)) == 0
    assert "\nCadded xstage.mt 0 1e-16\n" in decks[0]
    assert "Cadded" not in decks[1]


def test_signoff_main_refuses_a_load_on_no_net(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda text, folder: pytest.fail("ngspice must not run"))
    assert race.signoff_main(["--load", "xstage.nothing=0.1f"], signoff_environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "race bench failed: wb_racestage_1 has no net nothing" in captured.err


def test_signoff_main_fails_without_the_bit_cells_nand_outputs(tmp_path, monkeypatch, capsys):
    environment = signoff_environment(tmp_path)
    text = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(text.replace(" NB ", " a_120_44# "))
    monkeypatch.setattr(spice, "run", lambda text, folder: pytest.fail("ngspice must not run"))
    assert race.signoff_main([], environment) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "wb_pufbit_1 has no net NB" in captured.err


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER"])
def test_signoff_main_fails_outside_signoff(tmp_path, monkeypatch, capsys, name):
    environment = signoff_environment(tmp_path)
    del environment[name]
    monkeypatch.setattr(spice, "run", lambda text, folder: pytest.fail("ngspice must not run"))
    assert race.signoff_main([], environment) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"${name} not set" in captured.err


@pytest.mark.parametrize("cell", race.CELLS)
def test_signoff_main_fails_when_a_cell_is_not_extracted(tmp_path, monkeypatch, capsys, cell):
    environment = signoff_environment(tmp_path)
    text = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(text.replace(f".subckt {cell} ", f".subckt other_{cell} "))
    monkeypatch.setattr(spice, "run", lambda text, folder: pytest.fail("ngspice must not run"))
    assert race.signoff_main([], environment) == 1
    assert f"holds no {cell};" in capsys.readouterr().err


def without(text, name):
    kept = [line for line in text.splitlines() if not line.startswith(f"{name} ")]
    assert len(kept) < len(text.splitlines())
    return "\n".join(kept)


@pytest.mark.parametrize("stage, name", [
    ("skews", "stage_c1_rise_b"), ("skews", "launch_slew"), ("skews", "bit_c0_fall_r0_nb"),
    ("arbiter", "arbiter_pin_5"), ("arbiter", "arbiter_r_9"), ("arbiter", "resolve_resolved_up"),
    ("arbiter", "resolve_skew_down"), ("arbiter", "arbiter_level_0"),
])
def test_signoff_main_fails_on_a_missing_line(tmp_path, monkeypatch, capsys, stage, name):
    skews_log, arbiter_log = log("race_skews_tt_stdout.txt"), log("race_arbiter_tt_stdout.txt")
    if stage == "skews":
        skews_log = without(skews_log, name)
    else:
        arbiter_log = without(arbiter_log, name)
    run, _, _ = fake_runs(skews_log, arbiter_log)
    monkeypatch.setattr(spice, "run", run)
    assert race.signoff_main([], signoff_environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "race bench failed:" in captured.err


@pytest.mark.parametrize("stage, line", [
    ("skews", "stage_c0_rise_t     =  6.02397#e-11"),
    ("skews", "launch_c0_rise_b = nan"),
    ("arbiter", "arbiter_pin_3 = 4.89.2e-13"),
    ("arbiter", "resolve_nt_up = inf"),
])
def test_signoff_main_fails_on_a_garbled_line(tmp_path, monkeypatch, capsys, stage, line):
    skews_log, arbiter_log = log("race_skews_tt_stdout.txt"), log("race_arbiter_tt_stdout.txt")
    if stage == "skews":
        skews_log += "\n" + line + "\n"
    else:
        arbiter_log += "\n" + line + "\n"
    run, _, _ = fake_runs(skews_log, arbiter_log)
    monkeypatch.setattr(spice, "run", run)
    assert race.signoff_main([], signoff_environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "unreadable result" in captured.err or "is nan" in captured.err or "is inf" in captured.err


def test_signoff_main_fails_on_a_failed_measurement(tmp_path, monkeypatch, capsys):
    skews_log = without(log("race_skews_tt_stdout.txt"), "stage_c1_fall_r1_t") + (
        "\nstage_c1_fall_r1_t  =  failed\n"
    )
    run, _, _ = fake_runs(skews_log, log("race_arbiter_tt_stdout.txt"))
    monkeypatch.setattr(spice, "run", run)
    assert race.signoff_main([], signoff_environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "failed measurement(s): stage_c1_fall_r1_t" in captured.err


def test_signoff_main_fails_when_a_trial_never_decides(tmp_path, monkeypatch, capsys):
    arbiter_log = without(without(log("race_arbiter_tt_stdout.txt"), "arbiter_nt_9"), "arbiter_resolved_9")
    arbiter_log += "\narbiter_nt_9 = 9.1e-01\n"
    run, _, _ = fake_runs(log("race_skews_tt_stdout.txt"), arbiter_log)
    monkeypatch.setattr(spice, "run", run)
    assert race.signoff_main([], signoff_environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "arbiter_9 at +0.0028 ps: no decision after 3.32 ns (NT 0.910 V, NB 1.800 V" in captured.err


def test_signoff_main_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    def run(text, folder):
        if Path(folder).name == "arbiter":
            raise SpiceError("ngspice exited with 1 in arbiter: timestep too small")
        return log("race_skews_tt_stdout.txt")

    monkeypatch.setattr(spice, "run", run)
    assert race.signoff_main([], signoff_environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "race bench failed: ngspice exited with 1" in captured.err


def test_bench_script_exits_non_zero_outside_signoff(tmp_path):
    root = Path(__file__).resolve().parent.parent
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(root)
    done = subprocess.run([sys.executable, str(root / "benches" / "race.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "$SIGNOFF_CORNER" in done.stderr


# hand check

HAND_LOGS = {run: f"race_hand_tt_{run}_stdout.txt" for run in (*race.HAND_RUNS, "currents")}


def hand_logs(**changes):
    """Logs of python -m wanderbits.race hand at tt on the extracted cells, trimmed, by run folder name."""
    logs = {run: log(name) for run, name in HAND_LOGS.items()}
    logs.update(changes)
    return logs


def fake_hand_runs(logs):
    folders = []

    def run(text, folder):
        folders.append(Path(folder))
        return logs[Path(folder).name]

    return run, folders


def comparison(select=0, ratio=1.0, currents=(100e-6, 100e-6)):
    """A case whose loaded arm is slowed by `ratio` times the hand figure; a negative ratio speeds it up."""
    item = race.Comparison(select, "rise", VDD, 2e-15, (0.5e-12, 0.5e-12), (1.3, 1.4), currents)
    change = ratio * item.hand
    item.difference = (0.5e-12, 0.5e-12 + (change if select == 1 else -change))
    return item


def test_gate_levels_are_read_only_when_asked_for():
    bench = race.skew_parts(TT)[2]
    assert "gate_" not in bench
    text = race.skew_parts(TT, gates=True)[2]
    assert "\n".join(line for line in text.splitlines() if not line.startswith("meas tran gate_")) == bench
    assert "\nmeas tran gate_c0_rise find v(xstage.mt) when v(yt)=0.9 fall=1\ndestroy all\n" in text
    assert "\nmeas tran gate_c1_fall_r0 find v(xstage.mt) when v(yt)=0.9 rise=1\ndestroy all" in text
    assert text.count("meas tran gate_") == 6


def test_current_deck_holds_each_gate_level():
    gates = {key: (1.0 + index / 10, 1.05 + index / 10) for index, key in enumerate(race.hand_cases())}
    title, body, control = race.current_parts(TT, gates)
    assert "\nVgate xstage.mt 0 {gate}\n" in body
    assert "\nVyt yt 0 {vdd/2}\n" in body
    assert ("\nalterparam gate = 1.05\nreset\nop\nlet current_c0_rise_loaded = -i(vyt)\n"
            "print current_c0_rise_loaded\n") in "\n" + control + "\n"
    assert "\nalterparam gate = 1.4\nreset\nop\nlet current_c1_fall_r1_bare = i(vyt)\n" in control
    assert control.count("\nop\n") == 12


def test_hand_check_of_the_tt_logs(tmp_path, monkeypatch):
    run, folders = fake_hand_runs(hand_logs())
    monkeypatch.setattr(spice, "run", run)
    found = race.hand_check(TT, runs=tmp_path, note=lambda text: None)
    assert folders == [tmp_path / "hand_tt_025C_1v80" / name for name in ("bare", "loaded", "currents")]
    assert [(item.select, item.case) for item in found] == race.hand_cases()
    assert all(item.passed for item in found)

    # C = 0, rising edge: the T arm ends at YT, which falls
    item = found[0]
    assert (item.arm, item.yt_edge) == ("t", "fall")
    assert item.gates == pytest.approx((1.360931, 1.433181))
    assert item.slowed * 1e12 == pytest.approx(10.8489, abs=1e-4)
    assert item.hand * 1e12 == pytest.approx(12.364, abs=1e-3)
    assert item.ratio == pytest.approx(0.877, abs=1e-3)

    # C = 1: the B arm ends at YT
    assert found[3].arm == "b"
    assert found[3].slowed * 1e12 == pytest.approx(10.7664, abs=1e-4)


@pytest.mark.parametrize("ratio, passed", [(0.699, False), (0.701, True), (1.399, True), (1.401, False)])
@pytest.mark.parametrize("select", race.SELECTS)
def test_hand_ratio_at_each_end_of_the_band(ratio, passed, select):
    item = comparison(select, ratio)
    assert item.ratio == pytest.approx(ratio)
    assert item.passed is passed
    assert ("pass" if passed else "MISS, outside 0.7 to 1.4") in race.hand_lines("tt", [item])[1]


@pytest.mark.parametrize("select, arm", [(0, "T"), (1, "B")])
def test_hand_fails_when_the_loaded_arm_comes_out_faster(select, arm):
    item = comparison(select, -1.0)
    assert item.slowed < 0
    assert not item.passed
    assert f"MISS, the loaded {arm} arm is not the slower" in race.hand_lines("tt", [item])[1]

    # the same change read against the other arm is a pass
    other = comparison(1 - select, 1.0)
    other.difference = item.difference
    assert other.passed


def test_hand_takes_the_mean_of_unequal_currents_in_either_order():
    forward, backward = comparison(currents=(100e-6, 200e-6)), comparison(currents=(200e-6, 100e-6))
    assert forward.hand == backward.hand == pytest.approx(2e-15 * 0.9 / 150e-6)


@pytest.mark.parametrize("run, name", [
    ("bare", "gate_c0_rise"), ("loaded", "gate_c1_fall_r0"), ("loaded", "stage_c0_rise_t"),
    ("bare", "bit_c1_rise_nb"), ("currents", "current_c0_rise_loaded"), ("currents", "current_c1_fall_r1_bare"),
])
def test_hand_check_fails_on_a_missing_line(tmp_path, monkeypatch, run, name):
    logs = hand_logs()
    logs[run] = without(logs[run], name)
    monkeypatch.setattr(spice, "run", fake_hand_runs(logs)[0])
    with pytest.raises(SpiceError, match=f"missing measurement.*{name}"):
        race.hand_check(TT, runs=tmp_path, note=lambda text: None)


@pytest.mark.parametrize("run, line, message", [
    ("currents", "current_c0_rise_bare = 1.35#e-04", "unreadable result"),
    ("loaded", "gate_c0_rise        =  nan", "is nan"),
    ("bare", "gate_c0_rise        =  failed", "failed measurement.*gate_c0_rise"),
    ("loaded", "gate_c1_rise        =  1.800001e+00", "gate_c1_rise is 1.8 V, outside 0 to 1.8 V"),
    ("bare", "gate_c0_fall_r1     =  -1.0e-06", "gate_c0_fall_r1 is -1e-06 V"),
    ("currents", "current_c0_fall_r0_loaded = -1.0e-09", "current_c0_fall_r0_loaded is -0.001 uA"),
    ("currents", "current_c1_rise_bare = 0", "current_c1_rise_bare is 0 uA"),
])
def test_hand_check_fails_on_a_garbled_line(tmp_path, monkeypatch, run, line, message):
    logs = hand_logs()
    logs[run] += "\n" + line + "\n"
    monkeypatch.setattr(spice, "run", fake_hand_runs(logs)[0])
    with pytest.raises(SpiceError, match=message):
        race.hand_check(TT, runs=tmp_path, note=lambda text: None)


def test_gate_levels_and_currents_at_their_limits():
    values = {f"gate_c{select}_{case}": 1.0 for select, case in race.hand_cases()}
    values.update(gate_c0_rise=VDD, gate_c1_fall_r0=0.0)
    assert race.gate_levels(values, VDD)[(0, "rise")] == VDD
    for name, value in (("gate_c0_rise", VDD + 1e-9), ("gate_c1_fall_r0", -1e-9)):
        with pytest.raises(SpiceError, match=f"{name} is .* V, outside 0 to 1.8 V"):
            race.gate_levels(values | {name: value}, VDD)

    values = {f"current_c{select}_{case}_{run}": 1e-4 for select, case in race.hand_cases() for run in race.HAND_RUNS}
    assert race.currents(values | {"current_c1_rise_loaded": 1e-18})[(1, "rise")] == (1e-4, 1e-18)
    for value in (0.0, -1e-18):
        with pytest.raises(SpiceError, match="current_c1_rise_loaded is .* uA, so YT would not switch"):
            race.currents(values | {"current_c1_rise_loaded": value})


def test_hand_main_passes_on_the_tt_logs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_hand_runs(hand_logs())[0])
    assert race.main(["hand", "--corner", "tt_025C_1v80", "--runs", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert ("tt_025C_1v80  C=0, rise: B less T +0.5168 ps, -10.3321 ps loaded, T arm slowed by 10.849 ps, "
            "hand 12.364 ps, ratio 0.877, pass") in out
    assert out.rstrip().endswith("6 of 6 cases within 0.7 to 1.4 with the loaded arm the slower, pass")


def test_hand_main_exits_non_zero_on_a_miss(tmp_path, monkeypatch, capsys):
    # double the change of B less T at C = 0, rising edge
    logs = hand_logs()
    logs["loaded"] = logs["loaded"].replace("stage_c0_rise_t     =  1.107893e-10",
                                            "stage_c0_rise_t     =  1.2163823e-10")
    monkeypatch.setattr(spice, "run", fake_hand_runs(logs)[0])
    assert race.main(["hand", "--runs", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "T arm slowed by 21.698 ps, hand 12.364 ps, ratio 1.755, MISS, outside 0.7 to 1.4" in out
    assert out.rstrip().endswith("5 of 6 cases within 0.7 to 1.4 with the loaded arm the slower, MISS")


def test_hand_main_exits_non_zero_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    def run(text, folder):
        raise SpiceError("ngspice exited with 1 in currents: singular matrix")

    monkeypatch.setattr(spice, "run", run)
    assert race.main(["hand", "--corners", "tt_025C_1v80", "ss_100C_1v60", "--runs", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "tt_025C_1v80: hand check failed: ngspice exited with 1" in err
    assert "ss_100C_1v60: hand check failed" in err


@pytest.mark.parametrize("text", ["0", "-2f", "twof", "nan"])
def test_hand_main_refuses_a_garbled_capacitance(text, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda text, folder: pytest.fail("ngspice must not run"))
    with pytest.raises(SystemExit) as stop:
        race.main(["hand", "--capacitance", text])
    assert stop.value.code == 2
