"""Second simulation tests"""

import os
import random
from pathlib import Path

import pytest

from wanderbits import crosscheck, spice
from wanderbits.crosscheck import CrosscheckError, LibertyError, Point

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "crosscheck_tt.lib"
VDD = crosscheck.CORNER.vdd
BENCH = crosscheck.timing(crosscheck.ramp(0.1e-9), crosscheck.ramp(0.01e-9))
EDGE, STOP = BENCH.edge, BENCH.stop
SETUP = Point("rise", "setup", "rise")
HOLD = Point("fall", "hold", "rise")


def library_text():
    return LIBRARY.read_text()


def edited(old, new, count=1):
    text = library_text()
    assert text.count(old) >= count, old
    return crosscheck.Library(text.replace(old, new, count), "edited")


def values():
    """Liberty values of the case file at the constraint grid point, by point."""
    library = crosscheck.Library.read(LIBRARY)
    return {point: crosscheck.constraint(library, point).value for point in crosscheck.POINTS}


def wave(value, crossing=None, final=None, back=None, vdd=VDD):
    """Times and levels of Q: the old rail, a 20 ps ramp through half the supply at `crossing`, and `final` at the
    end; `back` adds a ramp back through half the supply at that time."""
    old, new = (0.0, vdd) if value else (vdd, 0.0)
    points = [(0.0, old), (EDGE, old)]
    if crossing is not None:
        points += [(crossing - 10e-12, old), (crossing + 10e-12, new)]
        if back is not None:
            points += [(back - 10e-12, new), (back + 10e-12, old)]
    end = points[-1][1] if final is None else final
    points += [(STOP - 1e-10, end), (STOP, end)]
    return [moment for moment, _ in points], [level for _, level in points]


def found(value, crossing=None, final=None, back=None):
    times, levels = wave(value, crossing, final, back)
    return crosscheck.response(times, levels, VDD, EDGE)


def sweep(point, least, liberty, reference=200e-12):
    """A sweep over the case file's grid around `liberty` that passes from `least` on."""
    offsets = crosscheck.offsets(liberty)
    passed = [offset >= least - 1e-16 for offset in offsets]
    delays = [reference if good else None for good in passed]
    return crosscheck.Sweep(point, liberty, reference, offsets, delays, passed)


# Liberty reader

def test_library_gives_the_figures_of_the_case_file():
    library = crosscheck.Library.read(LIBRARY)
    figures = crosscheck.plan(library, crosscheck.CORNER)
    setup = figures.constraints[SETUP]
    assert setup.value == pytest.approx(-149.414e-12)
    assert setup.clock_slew == pytest.approx(0.1e-9) and setup.data_slew == pytest.approx(0.01e-9)
    assert figures.constraints[HOLD].value == pytest.approx(549.317e-12)
    assert figures.constraints[Point("rise", "hold", "fall")].value == pytest.approx(461.426e-12)
    assert figures.energy.rise == pytest.approx(79.722e-15) and figures.energy.fall == pytest.approx(79.437e-15)
    assert figures.energy.total == pytest.approx(159.159e-15)
    assert figures.energy.clock_slew == pytest.approx(0.01e-9) and figures.energy.load == pytest.approx(6e-15)
    assert figures.leakage == pytest.approx(12.930e-12)


def test_points_store_the_value_that_d_moves_to_or_away_from():
    assert Point("rise", "setup", "rise").value == 1 and Point("fall", "setup", "fall").value == 0
    assert Point("rise", "hold", "rise").value == 0 and Point("fall", "hold", "fall").value == 1
    assert Point("fall", "hold", "rise").name == "hold_falling rise_constraint"


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        crosscheck.Library.read(tmp_path / "wb_tt_025C_1v80.lib")


@pytest.mark.parametrize("old, new, message", [
    ('cell ("wb_detff_1")', 'cell ("wb_detff_2")', "no cell wb_detff_1"),
    ('pin ("D")', 'pin ("DX")', "no pin D"),
    ('timing_type : "hold_falling"', 'timing_type : "hold_rising"', "more than one timing .*hold_rising"),
    ('timing_type : "setup_falling"', 'timing_type : "recovery_falling"', "no timing .*setup_falling"),
    ('related_pin : "CLK";\n        timing_type : "setup_rising"', 'related_pin : "D";\n        timing_type : "setup_rising"',
     "no timing related_pin=CLK timing_type=setup_rising"),
])
def test_liberty_without_a_cell_pin_or_timing_group_fails(old, new, message):
    library = edited(old, new)
    with pytest.raises(LibertyError, match=message):
        crosscheck.plan(library, crosscheck.CORNER)


def test_liberty_without_a_table_fails():
    text = library_text()
    start = text.index('timing_type : "hold_rising"')
    table = text.index("fall_constraint", start)
    library = crosscheck.Library(text[:table] + "fall_unused" + text[table + len("fall_constraint"):], "edited")
    with pytest.raises(LibertyError, match="no fall_constraint"):
        crosscheck.constraint(library, Point("rise", "hold", "fall"))


def test_liberty_without_power_or_leakage_fails():
    with pytest.raises(LibertyError, match="no internal_power related_pin=CLK"):
        crosscheck.output_energy(edited('related_pin : "CLK";\n        rise_power', 'related_pin : "D";\n        rise_power'))
    with pytest.raises(LibertyError, match="no rise_power"):
        crosscheck.output_energy(edited('rise_power ("power_outputs")', 'rise_energy ("power_outputs")'))
    with pytest.raises(LibertyError, match="no leakage_power when=CLK&!D&Q"):
        crosscheck.leakage(edited('when : "CLK&!D&Q"', 'when : "CLK&D&Q"'))


@pytest.mark.parametrize("old, new, message", [
    ('values("-0.113769', 'values("-0.11x769', "unreadable numbers"),
    ('library ("wb_tt_025C_1v80") {', 'library ("wb_tt_025C_1v80") {{', "expected a name"),
    ('  cell ("wb_detff_1") {', '  cell ("wb_detff_1" {', r"expected '\{' or ';'|unexpected"),
    ('delay_model : "table_lookup";', 'delay_model : "table_lookup;', "unreadable text"),
    ('delay_model : "table_lookup";', 'delay_model : "table_lookup"', "expected ';' after delay_model"),
    ('technology ("cmos");', 'technology ("cmos") \\ ;', "unreadable text"),
    ('/* wb_detff_1', '/ * wb_detff_1', "expected"),
])
def test_garbled_liberty_fails(old, new, message):
    with pytest.raises(LibertyError, match=message):
        crosscheck.plan(edited(old, new), crosscheck.CORNER)


def test_liberty_cut_short_fails():
    text = library_text()
    lines = text.splitlines()
    with pytest.raises(LibertyError, match="is not closed"):
        crosscheck.Library("\n".join(lines[:len(lines) // 2]), "cut")
    with pytest.raises(LibertyError, match="the file ends where"):
        crosscheck.Library(text[:text.index("nom_voltage :") + len("nom_voltage :")], "cut")
    with pytest.raises(LibertyError, match="a closing brace without a group"):
        crosscheck.Library(text + "}\n", "extra")


def test_liberty_table_of_the_wrong_shape_or_template_fails():
    with pytest.raises(LibertyError, match="values are not 3 x 3"):
        crosscheck.constraint(edited('values("-0.113769, -0.064941, 0.301758"', 'values("-0.113769, -0.064941"'),
                              SETUP)
    with pytest.raises(LibertyError, match="expected related_pin_transition, constrained_pin_transition"):
        crosscheck.constraint(edited('variable_1 : "related_pin_transition";', 'variable_1 : "constrained_pin_transition";'),
                              SETUP)
    with pytest.raises(LibertyError, match="outside a 3 x 3 table"):
        crosscheck.constraint(crosscheck.Library.read(LIBRARY), SETUP, (3, 0))


def test_liberty_units_and_corner_are_checked():
    with pytest.raises(LibertyError, match="time_unit is '1fs'"):
        edited('time_unit : "1ns";', 'time_unit : "1fs";')
    library = edited('time_unit : "1ns";', 'time_unit : "1ps";')
    assert crosscheck.constraint(library, SETUP).value == pytest.approx(-149.414e-15)
    library = edited('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");')
    assert crosscheck.output_energy(library).total == pytest.approx(159.159e-18)
    with pytest.raises(LibertyError, match="not tt_025C_1v80"):
        crosscheck.check_corner(edited("nom_voltage : 1.800000;", "nom_voltage : 1.600000;"), crosscheck.CORNER)
    with pytest.raises(LibertyError, match="not tt_025C_1v80"):
        crosscheck.check_corner(edited("nom_temperature : 25.000000;", "nom_temperature : 100.000000;"),
                                crosscheck.CORNER)
    with pytest.raises(LibertyError, match="is for 1.8 V and 25 C, not ss_100C_1v60"):
        crosscheck.check_corner(crosscheck.Library.read(LIBRARY), spice.CORNERS["ss_100C_1v60"])


# setup and hold judgement

@pytest.mark.parametrize("value", [0, 1])
def test_holds_just_past_the_delay_limit(value):
    reference = 200e-12
    assert crosscheck.holds(found(value, EDGE + 1.0999 * reference), value, VDD, reference, EDGE)
    assert not crosscheck.holds(found(value, EDGE + 1.1001 * reference), value, VDD, reference, EDGE)


def test_holds_just_past_the_settled_level():
    reference = 200e-12
    assert crosscheck.holds(found(1, EDGE + reference, final=0.901 * VDD), 1, VDD, reference, EDGE)
    assert not crosscheck.holds(found(1, EDGE + reference, final=0.899 * VDD), 1, VDD, reference, EDGE)
    assert crosscheck.holds(found(0, EDGE + reference, final=0.099 * VDD), 0, VDD, reference, EDGE)
    assert not crosscheck.holds(found(0, EDGE + reference, final=0.101 * VDD), 0, VDD, reference, EDGE)


@pytest.mark.parametrize("value", [0, 1])
def test_holds_refuses_q_that_turns_back_or_never_moves(value):
    reference = 200e-12
    assert not crosscheck.holds(found(value), value, VDD, reference, EDGE)
    turned = found(value, EDGE + reference, back=EDGE + 400e-12)
    assert crosscheck.delay(turned, value, EDGE) is None
    assert not crosscheck.holds(turned, value, VDD, reference, EDGE)

    # a crossing back and forth again is judged by the last crossing
    times, levels = wave(value, EDGE + reference, back=EDGE + 400e-12)
    rail = VDD if value else 0.0
    times = times[:-2] + [EDGE + 590e-12, EDGE + 610e-12, STOP]
    levels = levels[:-2] + [VDD - rail, rail, rail]
    again = crosscheck.response(times, levels, VDD, EDGE)
    assert len(again.crossings) == 3
    assert crosscheck.delay(again, value, EDGE) == pytest.approx(600e-12)
    assert not crosscheck.holds(again, value, VDD, reference, EDGE)


def test_response_interpolates_the_crossing():
    times = [0, EDGE, EDGE + 100e-12, EDGE + 300e-12, STOP]
    levels = [0, 0, 0.4, 1.4, 1.8]
    result = crosscheck.response(times, levels, VDD, EDGE)
    assert result.crossings == [(pytest.approx(EDGE + 200e-12), True)]
    assert result.before == 0 and result.final == 1.8
    assert crosscheck.delay(result, 1, EDGE) == pytest.approx(200e-12)


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_least_passing_in_any_order(order):
    offsets = [value * 1e-12 for value in range(-5, 6)]
    passed = [offset >= 1.5e-12 for offset in offsets]
    pairs = list(zip(offsets, passed))
    if order == "descending":
        pairs.reverse()
    elif order == "shuffled":
        random.Random(3).shuffle(pairs)
    least = crosscheck.least_passing([offset for offset, _ in pairs], [good for _, good in pairs], "test")
    assert least == pytest.approx(2e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_least_passing_refuses_a_fail_above_a_pass(order):
    offsets, passed = [1e-12, 2e-12, 3e-12][::order], [True, False, True][::order]
    with pytest.raises(CrosscheckError, match="passes at 1.0 ps but fails at 2.0 ps"):
        crosscheck.least_passing(offsets, passed, "test")


def test_least_passing_is_none_when_nothing_passes():
    assert crosscheck.least_passing([1e-12, 2e-12], [False, False], "test") is None


def test_judge_sweep_passes_within_the_margin():
    liberty = values()
    for point in crosscheck.POINTS:
        for shift in (-4e-12, 0.0, 4e-12):
            result = crosscheck.judge_sweep(sweep(point, liberty[point] + shift, liberty[point]))
            assert result.passed, result.line()
            assert result.measured == pytest.approx(liberty[point] + shift)
            assert result.difference == pytest.approx(shift)


@pytest.mark.parametrize("point", crosscheck.POINTS, ids=lambda point: point.name)
def test_judge_sweep_misses_just_past_the_margin(point):
    liberty = values()

    # passing only at the top, and failing at the top
    top = crosscheck.judge_sweep(sweep(point, liberty[point] + 5e-12, liberty[point]))
    assert top.passed
    beyond = crosscheck.judge_sweep(sweep(point, liberty[point] + 5.5e-12, liberty[point]))
    assert not beyond.passed and "fails even at" in beyond.note and beyond.measured is None

    # failing only at the bottom, and passing there
    bottom = crosscheck.judge_sweep(sweep(point, liberty[point] - 4e-12, liberty[point]))
    assert bottom.passed
    below = crosscheck.judge_sweep(sweep(point, liberty[point] - 5e-12, liberty[point]))
    assert not below.passed and "passes already at" in below.note and below.measured is None


def test_catches_just_past_each_side():
    wrong, margin, step = 100e-12, crosscheck.MARGIN, crosscheck.STEP
    assert crosscheck.catches(wrong - margin, wrong)
    assert not crosscheck.catches(wrong - margin + 0.01e-12, wrong)
    assert crosscheck.catches(wrong + margin + step, wrong)
    assert not crosscheck.catches(wrong + margin + step - 0.01e-12, wrong)


def test_every_likely_mistake_of_the_case_file_fails_its_own_trials():
    """A Liberty file with each mistake, against runs that find the case file's values: a changed point misses."""
    true = values()
    assert crosscheck.uncaught(true, true) == {}
    for name, changed in crosscheck.mistakes(true).items():
        results = []
        for point, wrong in changed.items():
            offsets = crosscheck.offsets(wrong)
            passed = [offset >= true[point] for offset in offsets]
            results.append(crosscheck.judge_sweep(
                crosscheck.Sweep(point, wrong, 200e-12, offsets, [None] * len(offsets), passed)).passed)
        assert not all(results), name


def test_mistakes_cover_factors_and_swaps():
    true = values()
    found = crosscheck.mistakes(true)
    assert len(found) == 2 * len(crosscheck.POINTS) + 2 + 4
    swapped = found["setup with the clock edges swapped"]
    assert swapped[SETUP] == true[Point("fall", "setup", "rise")]
    assert swapped[Point("fall", "setup", "fall")] == true[Point("rise", "setup", "fall")]
    moved = found["hold_falling with the moves of D swapped"]
    assert moved == {HOLD: true[Point("fall", "hold", "fall")], Point("fall", "hold", "fall"): true[HOLD]}


@pytest.mark.parametrize("value, missed", [
    (-10e-12, set()),
    (-9e-12, {"halved"}),
    (-6e-12, {"halved"}),
    (-5.9e-12, {"doubled", "halved"}),
])
def test_a_value_close_to_zero_cannot_be_told_from_a_factor_of_two(value, missed):
    liberty = values()
    liberty[SETUP] = value
    found = crosscheck.uncaught(liberty, liberty)
    assert set(found) == {f"setup_rising rise_constraint {name}" for name in missed}
    for name, changed in found.items():
        assert crosscheck.harmless(liberty, changed) is (abs(changed[SETUP] - value) <= crosscheck.MARGIN)


@pytest.mark.parametrize("order", [1, -1])
def test_moves_of_d_too_close_to_tell_are_refused_in_either_order(order):
    liberty = values()
    other = Point("rise", "setup", "fall")
    liberty[other] = liberty[SETUP] + order * crosscheck.MARGIN * 0.99
    missed = crosscheck.uncaught(liberty, liberty)
    assert set(missed) == {"setup_rising with the moves of D swapped"}

    # one point that tells them apart is enough
    measured = dict(liberty)
    measured[other] = liberty[SETUP] + order * (crosscheck.MARGIN + 1.01 * crosscheck.STEP)
    liberty[other] = measured[other]
    assert crosscheck.uncaught(liberty, measured) == {}


def compared(apart, shift):
    """Comparisons of the case file with its two setups on the rising edge `apart` s apart, and a run that finds
    the setup of D rising `shift` s above its Liberty value."""
    figures = crosscheck.plan(crosscheck.Library.read(LIBRARY), crosscheck.CORNER)
    other = Point("rise", "setup", "fall")
    figures.constraints[other].value = figures.constraints[SETUP].value + apart
    results = {}
    for edge in crosscheck.EDGES:
        results[f"constraints_{edge}"] = {
            point: sweep(point, limits.value + (shift if point == SETUP else 0.0), limits.value)
            for point, limits in figures.constraints.items() if point.edge == edge}
    results["energy"] = crosscheck.energy_figures(logged_energy(), figures.energy, VDD)
    results["leakage"] = crosscheck.leakage_figures(logged_leakage(), VDD)
    return {comparison.name: comparison for comparison in crosscheck.comparisons(figures, results)}, other


def test_comparisons_refuse_the_points_of_a_mistake_they_cannot_catch():
    found, other = compared(5.5e-12, 1e-12)
    for point in (SETUP, other):
        assert not found[point.name].passed
        assert found[point.name].note == "a Liberty file with setup_rising with the moves of D swapped would pass too"
    assert sum(comparison.passed for comparison in found.values()) == len(found) - 2


def test_comparisons_note_a_mistake_within_the_margin():
    found, other = compared(4.5e-12, 1e-12)
    for point in (SETUP, other):
        assert found[point.name].passed
        assert found[point.name].note == ("setup_rising with the moves of D swapped would move it by only 4.50 ps "
                                          "and is not told apart")
    assert all(comparison.passed for comparison in found.values())


def test_rising_and_falling_values_differ_by_more_than_the_margin():
    liberty = values()
    for name, changed in crosscheck.mistakes(liberty).items():
        assert not crosscheck.harmless(liberty, changed), name
        assert any(abs(wrong - liberty[point]) > crosscheck.MARGIN for point, wrong in changed.items()), name


# setup and hold trials from waveforms

GRID = [0.0] + [EDGE + step * 1e-12 for step in range(round((STOP - EDGE) / 1e-12) + 1)]


def on_grid(times, levels):
    return [crosscheck.level_at(times, levels, min(moment, times[-1])) for moment in GRID]


def trials_and_waves(point, least, liberty, reference=200e-12, growth=0.05):
    """Trials of one point and Q waves on one time grid, for a flip-flop whose constraint is `least`."""
    trials = crosscheck.constraint_trials({point: crosscheck.Constraint(point, liberty, 0.1e-9, 0.01e-9)})
    levels = []
    for trial in trials:
        if trial.reference:
            crossing = EDGE + reference
        elif trial.offset >= least:
            crossing = EDGE + (1 + growth) * reference
        else:
            crossing = EDGE + (1 + 2 * crosscheck.DEGRADE) * reference
        levels.append(on_grid(*wave(point.value, crossing)))
    return trials, GRID, levels


def test_sweeps_find_the_least_passing_offset():
    liberty = values()
    constraints = {SETUP: crosscheck.Constraint(SETUP, liberty[SETUP], 1e-10, 1e-11)}
    trials, times, levels = trials_and_waves(SETUP, liberty[SETUP] - 2e-12, liberty[SETUP])
    result = crosscheck.sweeps(trials, times, levels, VDD, constraints, EDGE)[SETUP]
    assert result.reference == pytest.approx(200e-12)
    assert crosscheck.judge_sweep(result).measured == pytest.approx(liberty[SETUP] - 2e-12)


def test_sweeps_refuse_q_not_stored_by_the_first_edge():
    liberty = values()
    constraints = {SETUP: crosscheck.Constraint(SETUP, liberty[SETUP], 1e-10, 1e-11)}
    trials, times, levels = trials_and_waves(SETUP, liberty[SETUP], liberty[SETUP])
    levels[3] = [0.2 * VDD if moment <= EDGE + 1e-12 else level for moment, level in zip(times, levels[3])]
    with pytest.raises(CrosscheckError, match="not stored 0 by the first edge"):
        crosscheck.sweeps(trials, times, levels, VDD, constraints, EDGE)


def test_sweeps_refuse_a_reference_that_does_not_switch():
    liberty = values()
    constraints = {HOLD: crosscheck.Constraint(HOLD, liberty[HOLD], 1e-10, 1e-11)}
    trials, times, levels = trials_and_waves(HOLD, liberty[HOLD], liberty[HOLD])
    levels[0] = on_grid(*wave(HOLD.value))
    with pytest.raises(CrosscheckError, match="does not switch cleanly"):
        crosscheck.sweeps(trials, times, levels, VDD, constraints, EDGE)


def write_waves(path, times, levels):
    header = ["time"] + [f"v(q_{index})" for index in range(len(levels))]
    rows = [" ".join(f"{value:.8e}" for value in [moment] + [trace[row] for trace in levels])
            for row, moment in enumerate(times)]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def test_read_waves_gives_the_written_levels(tmp_path):
    times, levels = wave(1, EDGE + 200e-12)
    write_waves(tmp_path / "waves.txt", times, [levels, levels])
    read_times, read_levels = crosscheck.read_waves(tmp_path / "waves.txt", 2, STOP)
    assert read_times == pytest.approx(times) and read_levels[1] == pytest.approx(levels)


def test_read_waves_of_a_real_run():
    # the reference and the earliest trial of hold_rising rise_constraint, trimmed from a tt run
    times, levels = crosscheck.read_waves(CASES / "crosscheck_waves.txt", 2, STOP)
    reference, early = (crosscheck.response(times, trace, VDD, EDGE) for trace in levels)
    base = crosscheck.delay(reference, 0, EDGE)
    assert 150e-12 < base < 450e-12
    assert not crosscheck.holds(early, 0, VDD, base, EDGE)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "the run ends at 0 s"),
    (lambda lines: lines[:-40], "before"),
    (lambda lines: ["time v(q_0) v(q_2)"] + lines[1:], "the header is not"),
    (lambda lines: lines[:30] + [lines[30].replace("e", "x", 1)] + lines[31:], "line 31: unreadable row"),
    (lambda lines: lines[:30] + [" ".join(lines[30].split()[:2])] + lines[31:], "line 31: 2 values, expected 3"),
    (lambda lines: lines[:30] + [lines[29]] + lines[30:], "line 31: time does not increase"),
    (lambda lines: lines[:30] + [lines[30].rsplit(" ", 1)[0] + " nan"] + lines[31:], "expected 3 finite"),
])
def test_garbled_waves_fail(tmp_path, change, message):
    lines = (CASES / "crosscheck_waves.txt").read_text().splitlines()
    (tmp_path / "waves.txt").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.read_waves(tmp_path / "waves.txt", 2, STOP)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(CrosscheckError, match="no waveforms"):
        crosscheck.read_waves(tmp_path / "waves.txt", 2, STOP)


# energy

def logged_energy():
    # trimmed from the log of the energy run of python3 -m wanderbits.crosscheck
    return spice.read((CASES / "crosscheck_energy_stdout.txt").read_text())


def test_energy_of_the_logged_run():
    energy = crosscheck.Energy(79.722e-15, 79.437e-15, 1e-11, 6e-15)
    found_edges = crosscheck.energy_figures(logged_energy(), energy, VDD)
    assert [(item.edge, item.rising) for item in found_edges] == [
        ("rise", True), ("fall", False), ("fall", True), ("rise", False)]
    assert crosscheck.energy_total(found_edges) * 1e15 == pytest.approx(159.08, abs=0.01)
    assert crosscheck.judge_energy(energy.total, crosscheck.energy_total(found_edges)).passed


def test_energy_takes_the_load_off_where_q_rises():
    logged = {f"q_{index}": data * VDD for index, (_, data) in enumerate(crosscheck.SEQUENCE)}
    logged.update({f"charge_{index}": -10e-15 / VDD for index in range(len(crosscheck.SEQUENCE))})
    energy = crosscheck.Energy(0, 0, 1e-11, 2e-15)
    found_edges = crosscheck.energy_figures(logged, energy, VDD)
    assert [item.energy for item in found_edges if item.rising] == pytest.approx([10e-15 - 2e-15 * VDD ** 2] * 2)
    assert [item.energy for item in found_edges if not item.rising] == pytest.approx([10e-15] * 2)


@pytest.mark.parametrize("first, second", [(50e-15, 80e-15), (80e-15, 50e-15)])
def test_energy_takes_the_mean_of_both_edges_in_either_order(first, second):
    found_edges = [crosscheck.EdgeEnergy("rise", True, first), crosscheck.EdgeEnergy("fall", True, second),
                   crosscheck.EdgeEnergy("fall", False, 70e-15), crosscheck.EdgeEnergy("rise", False, 60e-15)]
    assert crosscheck.energy_total(found_edges) == pytest.approx(65e-15 + 65e-15)


@pytest.mark.parametrize("measured, passed", [(110.01, False), (109.99, True), (89.99, False), (90.01, True)])
def test_energy_just_past_the_tolerance(measured, passed):
    assert crosscheck.judge_energy(100e-15, measured * 1e-15).passed is passed


def test_energy_refuses_q_that_did_not_switch():
    logged = logged_energy()
    logged["q_2"] = 0.101 * VDD
    with pytest.raises(CrosscheckError, match="Q is at 0.182 V after edge 2, not 0"):
        crosscheck.energy_figures(logged, crosscheck.Energy(0, 0, 1e-11, 6e-15), VDD)


def test_energy_fails_on_a_missing_or_garbled_line():
    lines = (CASES / "crosscheck_energy_stdout.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("charge_4")]
    assert len(kept) == len(lines) - 1
    with pytest.raises(CrosscheckError, match="missing measurement.*charge_4"):
        crosscheck.energy_figures(spice.read("\n".join(kept)), crosscheck.Energy(0, 0, 1e-11, 6e-15), VDD)
    with pytest.raises(spice.SpiceError, match="unreadable result on line"):
        spice.read((CASES / "crosscheck_garbled_stdout.txt").read_text())


# leakage

def logged_leakage():
    # trimmed from the log of the leakage run of python3 -m wanderbits.crosscheck
    return spice.read((CASES / "crosscheck_leakage_stdout.txt").read_text(), crosscheck.LEAKAGE_NAMES)


def test_leakage_of_the_logged_run():
    result = crosscheck.leakage_figures(logged_leakage(), VDD)
    assert result.generator * 1e12 == pytest.approx(10.047, abs=1e-3)
    assert result.latch * 1e12 == pytest.approx(2.883, abs=1e-3)
    assert crosscheck.judge_leakage(12.930e-12, result.total).passed


@pytest.mark.parametrize("measured, passed", [(115.01, False), (114.99, True), (84.99, False), (85.01, True)])
def test_leakage_just_past_the_tolerance(measured, passed):
    assert crosscheck.judge_leakage(100e-12, measured * 1e-12).passed is passed


@pytest.mark.parametrize("name, level, message", [
    ("p_level", 0.101 * VDD, "not a closed latch"),
    ("pb_level", 0.899 * VDD, "not a closed latch"),
    ("q_level", 0.899 * VDD, "Q is at 1.618 V, not 1"),
    ("latch_current", 1e-12, "the latch returns"),
])
def test_leakage_refuses_a_wrong_state(name, level, message):
    logged = logged_leakage()
    logged[name] = level
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.leakage_figures(logged, VDD)


def test_leakage_fails_on_a_missing_line():
    lines = (CASES / "crosscheck_leakage_stdout.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("hold_current")]
    with pytest.raises(spice.SpiceError, match="missing measurement.*hold_current"):
        spice.read("\n".join(kept), crosscheck.LEAKAGE_NAMES)
    logged = logged_leakage()
    del logged["q_level"]
    with pytest.raises(CrosscheckError, match="missing measurement.*q_level"):
        crosscheck.leakage_figures(logged, VDD)


# decks

def stand_in(folder, cell, ports):
    path = folder / f"{cell}.spice"
    path.write_text(f"* stand-in\n.subckt {cell} {ports}\n.ends\n")
    return path


def test_constraint_deck_drives_each_trial(tmp_path):
    netlist = stand_in(tmp_path, "wb_detff_1", "CLK D VGND VNB VPB VPWR Q")
    liberty = values()
    constraints = {point: crosscheck.Constraint(point, liberty[point], 0.06e-9, 0.06e-9) for point in (SETUP, HOLD)}
    trials = [crosscheck.Trial(SETUP, crosscheck.far(0.1e-9), reference=True), crosscheck.Trial(SETUP, -100e-12),
              crosscheck.Trial(HOLD, 300e-12)]
    bench = crosscheck.deck_timing(constraints, constraints)
    assert bench.edge == pytest.approx(2.8e-9) and bench.stop == pytest.approx(5.4e-9)
    text = crosscheck.constraint_deck(trials, constraints, crosscheck.CORNER, netlist, "waves.txt", bench)
    assert "X0 clk_0 d_0 0 0 vpwr vpwr q_0 wb_detff_1" in text
    assert "Vclk_1 clk_1 0 PWL(0 1.8 3e-10 1.8 3.5e-10 0 2.75e-09 0 2.85e-09 1.8)" in text
    assert "Vd_0 d_0 0 PWL(0 0 1.7e-09 0 1.8e-09 1.8)" in text
    assert "Vd_1 d_1 0 PWL(0 0 2.85e-09 0 2.95e-09 1.8)" in text
    assert "Vclk_2 clk_2 0 PWL(0 0 3e-10 0 3.5e-10 1.8 2.75e-09 1.8 2.85e-09 0)" in text
    assert "Vd_2 d_2 0 PWL(0 1.8 1.6e-09 1.8 1.7e-09 0 3.05e-09 0 3.15e-09 1.8)" in text
    assert "Cload_2 q_2 0 6e-15" in text
    assert "tran 1p 5.4e-09 0 5e-12" in text
    assert "wrdata waves.txt v(q_0) v(q_1) v(q_2)" in text


def test_timing_starts_every_move_of_d_after_the_first_pulse():
    for clock_slew in (0.01e-9, 0.1e-9, 0.4e-9):
        for data_slew in (0.01e-9, 0.15e-9, 1.5e-9):
            clock_ramp, data_ramp = crosscheck.ramp(clock_slew), crosscheck.ramp(data_slew)
            bench = crosscheck.timing(clock_ramp, data_ramp)
            quiet = crosscheck.PREPARE + crosscheck.PREPARE_RAMP + crosscheck.OPEN
            for point in (SETUP, HOLD):
                for offset in (crosscheck.far(data_ramp), crosscheck.REACH, -crosscheck.REACH):
                    moves = crosscheck.data_points(crosscheck.Trial(point, offset), data_ramp, VDD, bench.edge)
                    assert moves[1][0] >= quiet - 1e-15
                    assert moves[-1][0] <= bench.stop - crosscheck.SETTLE


def test_constraint_deck_refuses_an_offset_beyond_its_reach(tmp_path):
    netlist = stand_in(tmp_path, "wb_detff_1", "CLK D VGND VNB VPB VPWR Q")
    constraints = {SETUP: crosscheck.Constraint(SETUP, 0.9e-9, 0.06e-9, 0.06e-9)}
    with pytest.raises(CrosscheckError, match="beyond the bench"):
        crosscheck.constraint_deck([crosscheck.Trial(SETUP, 0.81e-9)], constraints, crosscheck.CORNER, netlist, "w",
                                   BENCH)


def test_instance_follows_the_netlist_port_order(tmp_path):
    netlist = stand_in(tmp_path, "wb_detff_1", "Q VPWR VPB VNB VGND D CLK")
    line = crosscheck.instance("x", netlist, "wb_detff_1", {"CLK": "c", "D": "d", "VPB": "v", "VPWR": "v", "Q": "q"})
    assert line == "Xx q v v 0 0 d c wb_detff_1"
    with pytest.raises(CrosscheckError, match="do not fit the bench"):
        crosscheck.instance("x", netlist, "wb_detff_1", {"CLK": "c", "D": "d", "VPWR": "v", "Q": "q"})
    with pytest.raises(CrosscheckError, match="holds no subcircuit wb_pulsegen_1"):
        crosscheck.instance("x", netlist, "wb_pulsegen_1", {})
    with pytest.raises(CrosscheckError, match="no extracted netlist"):
        crosscheck.instance("x", tmp_path / "none.spice", "wb_detff_1", {})


def test_energy_deck_runs_the_sequence(tmp_path):
    netlist = stand_in(tmp_path, "wb_detff_1", "CLK D VGND VNB VPB VPWR Q")
    text = crosscheck.energy_deck(crosscheck.Energy(0, 0, 0.06e-9, 6e-15), crosscheck.CORNER, netlist)
    assert "Vclk clk 0 PWL(0 1.8 5e-10 1.8 6e-10 0 3.5e-09 0 3.6e-09 1.8 6.5e-09 1.8 6.6e-09 0" in text
    assert "Vd d 0 PWL(0 0 3e-09 0 3.05e-09 1.8 6e-09 1.8 6.05e-09 0 9e-09 0 9.05e-09 0" in text
    assert "meas tran charge_1 integ i(vpwr) from=3.5e-09 to=5.5e-09" in text
    assert "meas tran q_5 find v(q) at=1.75e-08" in text
    assert "Cload q 0 6e-15" in text


def test_leakage_deck_holds_s_and_lowers_gmin(tmp_path):
    generator = stand_in(tmp_path, "wb_pulsegen_1", "CLK VGND VNB VPB VPWR P PB")
    latch = stand_in(tmp_path, "wb_pulselatch_1", "D P PB VGND VNB VPB VPWR Q")
    text = crosscheck.leakage_deck(crosscheck.CORNER, generator, latch)
    assert ".options gmin=1e-15" in text
    assert "Vclk clk 0 1.8" in text and "Vd d 0 0" in text
    assert "Xgenerator clk 0 0 vgenerator vgenerator p pb wb_pulsegen_1" in text
    assert "Xlatch d p_latch pb_latch 0 0 vlatch vlatch q wb_pulselatch_1" in text
    assert "Vhold xlatch.s 0 0" in text
    assert "\nop\n" in text


# command

def test_main_fails_without_the_liberty_file(tmp_path, capsys):
    assert crosscheck.main(["--lib", str(tmp_path / "wb_tt_025C_1v80.lib"), "--runs", str(tmp_path)]) == 1
    assert "no Liberty file" in capsys.readouterr().err


def test_main_fails_without_the_netlists(tmp_path, capsys):
    assert crosscheck.main(["--lib", str(LIBRARY), "--netlists", str(tmp_path), "--runs", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_main_fails_on_a_liberty_file_older_than_the_netlists(tmp_path, capsys):
    library = tmp_path / "wb_tt_025C_1v80.lib"
    library.write_text(library_text())
    paths = [stand_in(tmp_path, "wb_detff_1", "CLK D VGND VNB VPB VPWR Q"),
             stand_in(tmp_path, "wb_pulsegen_1", "CLK VGND VNB VPB VPWR P PB"),
             stand_in(tmp_path, "wb_pulselatch_1", "D P PB VGND VNB VPB VPWR Q")]
    moment = 1.7e9
    os.utime(library, (moment, moment))
    for path in paths:
        os.utime(path, (moment, moment))
    assert crosscheck.newer_netlists(library, tmp_path) == []
    os.utime(paths[2], (moment + 0.01, moment + 0.01))
    assert crosscheck.newer_netlists(library, tmp_path) == ["wb_pulselatch_1"]
    assert crosscheck.main(["--lib", str(library), "--netlists", str(tmp_path), "--runs", str(tmp_path)]) == 1
    assert "is older than the extracted wb_pulselatch_1; run make characterise" in capsys.readouterr().err


def test_a_failed_run_turns_its_figures_into_misses():
    figures = crosscheck.plan(crosscheck.Library.read(LIBRARY), crosscheck.CORNER)
    error = CrosscheckError("ngspice exited with 1")
    found = crosscheck.comparisons(figures, {"constraints_rise": error, "constraints_fall": error, "energy": error,
                                             "leakage": error})
    assert [comparison.name for comparison in found][-2:] == [crosscheck.ENERGY_NAME, crosscheck.leakage_name()]
    assert len(found) == len(crosscheck.POINTS) + 2
    assert not any(comparison.passed for comparison in found)
    assert all(comparison.line().endswith("no own run (ngspice exited with 1): MISS") for comparison in found)


# the real comparison, on the views that make check builds first

class Missed(Exception):
    pass


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    library = crosscheck.LIBRARIES / f"wb_{crosscheck.CORNER.name}.lib"
    netlists = crosscheck.EXTRACTED
    missing = [str(path) for path in [library] + [netlists / f"{cell}.spice" for cell in
               (crosscheck.CELL, crosscheck.GENERATOR, crosscheck.LATCH)] if not path.is_file()]
    assert not missing, f"build them first (make characterise): {', '.join(missing)}"
    found, _, _ = crosscheck.crosscheck(library, netlists, tmp_path_factory.mktemp("crosscheck"))
    return {comparison.name: comparison for comparison in found}


REAL = [
    pytest.param("setup_rising rise_constraint"),
    pytest.param("setup_rising fall_constraint"),
    pytest.param("hold_rising rise_constraint"),
    pytest.param("hold_rising fall_constraint"),
    pytest.param("setup_falling rise_constraint"),
    pytest.param("setup_falling fall_constraint"),
    pytest.param("hold_falling rise_constraint"),
    pytest.param("hold_falling fall_constraint"),
    pytest.param(crosscheck.ENERGY_NAME),
    pytest.param(crosscheck.leakage_name()),
]


@pytest.mark.parametrize("name", REAL)
def test_real_comparison_at_tt(real, name):
    assert name in real, f"no comparison {name}; there are {', '.join(real)}"
    comparison = real[name]
    print(comparison.line())
    if comparison.error:
        pytest.fail(comparison.line())
    if not comparison.passed:
        raise Missed(comparison.line())


# arbiter

ARBITER_LIBRARY = CASES / "crosscheck_arbiter_tt.lib"
ARBITER_CASES = {name: CASES / f"crosscheck_arbiter_{name[:2]}.lib" for name in spice.CORNERS}
ARBITER_SETUP, ARBITER_HOLD = crosscheck.ARBITER_POINTS
B_RAMP, T_RAMP = crosscheck.ramp(0.01e-9), crosscheck.ramp(0.15e-9)
ARBITER_BENCH = crosscheck.arbiter_timing(B_RAMP, T_RAMP)
ARBITER_PORTS = "B T VGND VNB VPB VPWR R"


def arbiter_figures(path=ARBITER_LIBRARY, corner=crosscheck.CORNER, grid=crosscheck.ARBITER_POINT):
    return crosscheck.arbiter_plan(crosscheck.Library.read(path), corner, grid)


def arbiter_edited(old, new):
    text = ARBITER_LIBRARY.read_text()
    assert text.count(old) >= 1, old
    return crosscheck.Library(text.replace(old, new, 1), "edited")


def arbiter_values(figures):
    return {point: limits.value for point, limits in figures.constraints.items()}


def arbiter_likely(figures):
    return crosscheck.arbiter_mistakes(arbiter_values(figures), figures.transposed)


def test_arbiter_figures_of_the_case_file():
    figures = arbiter_figures()
    setup, hold = (figures.constraints[point] for point in crosscheck.ARBITER_POINTS)
    assert setup.value == pytest.approx(41.016e-12) and hold.value == pytest.approx(-30.469e-12)
    assert setup.clock_slew == pytest.approx(0.01e-9) and setup.data_slew == pytest.approx(0.15e-9)
    assert figures.transposed[ARBITER_SETUP] == pytest.approx(-14.063e-12)
    assert figures.transposed[ARBITER_HOLD] == pytest.approx(31.641e-12)
    assert crosscheck.arbiter_ramps(figures.constraints) == (pytest.approx(B_RAMP), pytest.approx(T_RAMP))
    assert ARBITER_SETUP.name == "wb_pufbit_1 T setup_rising rise_constraint"


@pytest.mark.parametrize("old, new, slews", [
    ('index_1("0.010000, 0.150000', 'index_1("0.020000, 0.150000', (0.02e-9, 0.15e-9)),
    ('index_2("0.010000, 0.150000', 'index_2("0.010000, 0.200000', (0.01e-9, 0.2e-9)),
])
def test_arbiter_point_takes_b_from_index_1_and_t_from_index_2(old, new, slews):
    figures = crosscheck.arbiter_plan(arbiter_edited(old, new), crosscheck.CORNER)
    setup = figures.constraints[ARBITER_SETUP]
    assert (setup.clock_slew, setup.data_slew) == (pytest.approx(slews[0]), pytest.approx(slews[1]))
    assert figures.constraints[ARBITER_HOLD].data_slew == pytest.approx(0.15e-9)

    # the hold table kept its index, so the two are at different slews
    with pytest.raises(CrosscheckError, match="different slews"):
        crosscheck.arbiter_ramps(figures.constraints)


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_arbiter_point_tells_every_likely_mistake_at_each_corner(corner):
    figures = arbiter_figures(ARBITER_CASES[corner], spice.CORNERS[corner])
    values, likely = arbiter_values(figures), arbiter_likely(figures)
    assert crosscheck.uncaught(values, values, likely) == {}
    for name, changed in likely.items():
        assert not crosscheck.harmless(values, changed), name


def test_other_points_leave_a_mistake_untold():
    # on the diagonal a transposed table reads the same, and hold is within the margin of zero
    figures = arbiter_figures(grid=(0, 0))
    missed = crosscheck.uncaught(arbiter_values(figures), arbiter_values(figures), arbiter_likely(figures))
    assert {"index_1 and index_2 swapped", "hold_rising doubled", "hold_rising halved"} <= set(missed)

    # the other point clear of the 1.5 ns slew has a setup of -3.5 ps at ff
    figures = arbiter_figures(ARBITER_CASES["ff_n40C_1v95"], spice.CORNERS["ff_n40C_1v95"], grid=(1, 0))
    missed = crosscheck.uncaught(arbiter_values(figures), arbiter_values(figures), arbiter_likely(figures))
    assert set(missed) == {"setup_rising doubled", "setup_rising halved"}

    # and at (1, 2) setup and hold are equal at tt
    figures = arbiter_figures(grid=(1, 2))
    missed = crosscheck.uncaught(arbiter_values(figures), arbiter_values(figures), arbiter_likely(figures))
    assert "setup and hold swapped" in missed


@pytest.mark.parametrize("order", [1, -1])
def test_arbiter_transposed_table_too_close_to_tell_in_either_order(order):
    figures = arbiter_figures()
    values = arbiter_values(figures)
    close = {point: value + order * crosscheck.MARGIN * 0.99 for point, value in values.items()}
    missed = crosscheck.uncaught(values, values, crosscheck.arbiter_mistakes(values, close))
    assert set(missed) == {"index_1 and index_2 swapped"}
    assert crosscheck.harmless(values, missed["index_1 and index_2 swapped"])

    # just past the margin and a step, the hold alone tells them apart
    apart = {**close, ARBITER_HOLD: values[ARBITER_HOLD] + order * (crosscheck.MARGIN + 1.01 * crosscheck.STEP)}
    assert crosscheck.uncaught(values, values, crosscheck.arbiter_mistakes(values, apart)) == {}


@pytest.mark.parametrize("old, new, message", [
    ('cell ("wb_pufbit_1")', 'cell ("wb_pufbit_2")', "no cell wb_pufbit_1"),
    ('pin ("T")', 'pin ("TX")', "no pin T"),
    ('timing_type : "setup_rising"', 'timing_type : "setup_falling"',
     "no timing related_pin=B timing_type=setup_rising"),
    ('related_pin : "B";\n        timing_type : "hold_rising"',
     'related_pin : "T";\n        timing_type : "hold_rising"', "no timing related_pin=B timing_type=hold_rising"),
    ('timing_type : "hold_rising"', 'timing_type : "setup_rising"', "more than one timing .*setup_rising"),
    ('timing_type : "hold_rising";\n        rise_constraint', 'timing_type : "hold_rising";\n        fall_constraint',
     "no rise_constraint"),
])
def test_arbiter_liberty_without_its_groups_fails(old, new, message):
    with pytest.raises(LibertyError, match=message):
        crosscheck.arbiter_plan(arbiter_edited(old, new), crosscheck.CORNER)


@pytest.mark.parametrize("old, new, message", [
    ('values("0.009375, 0.041016, 0.031641"', 'values("0.009375, 0.041016"', "values are not 3 x 3"),
    ('values("0.001172, -0.030469, -0.015234"', 'values("0.001172, -0.03o469, -0.015234"', "unreadable numbers"),
    ('values("0.001172, -0.030469, -0.015234"', 'values("0.001172, nan, -0.015234"', "not finite"),
    ('index_2("0.010000, 0.150000, 1.500000");', 'index_2("0.010000, 0.150000");', "values are not 3 x 2"),
    ('variable_2 : "constrained_pin_transition";', 'variable_2 : "total_output_net_capacitance";',
     "expected related_pin_transition, constrained_pin_transition"),
    ('rise_constraint ("constraint_template")', 'rise_constraint ()', "no template"),
    ('values("0.009375, 0.041016, 0.031641", \\', 'values("0.009375, 0.041016, 0.031641, \\', "unreadable text"),
    ('timing_type : "setup_rising";', 'timing_type : "setup_rising"', "expected ';' after timing_type"),
])
def test_arbiter_garbled_table_fails(old, new, message):
    with pytest.raises(LibertyError, match=message):
        crosscheck.arbiter_plan(arbiter_edited(old, new), crosscheck.CORNER)


def test_arbiter_liberty_of_another_corner_fails():
    with pytest.raises(LibertyError, match="is for 1.8 V and 25 C, not ss_100C_1v60"):
        arbiter_figures(corner=spice.CORNERS["ss_100C_1v60"])


def arbiter_sweep(point, least, liberty):
    offsets = crosscheck.offsets(liberty)
    passed = [offset >= least - 1e-16 for offset in offsets]
    return crosscheck.ArbiterSweep(point, liberty, 200e-12, offsets, [None] * len(offsets), passed)


@pytest.mark.parametrize("point", crosscheck.ARBITER_POINTS, ids=lambda point: point.kind)
def test_arbiter_comparison_just_past_the_margin(point):
    figures = arbiter_figures()
    liberty = figures.constraints[point].value
    other = [item for item in crosscheck.ARBITER_POINTS if item != point][0]

    def judged(least):
        outcome = {point: arbiter_sweep(point, least, liberty),
                   other: arbiter_sweep(other, figures.constraints[other].value, figures.constraints[other].value)}
        return {comparison.name: comparison for comparison in crosscheck.arbiter_comparisons(figures, outcome)}

    # passing only at the top, and failing there too
    top = judged(liberty + 5e-12)[point.name]
    assert top.passed and top.difference == pytest.approx(5e-12), top.line()
    beyond = judged(liberty + 5.5e-12)[point.name]
    assert not beyond.passed and "fails even at" in beyond.note and beyond.line().endswith(")")

    # failing only at the bottom, and passing there too
    bottom = judged(liberty - 4e-12)[point.name]
    assert bottom.passed and bottom.difference == pytest.approx(-4e-12)
    below = judged(liberty - 5e-12)[point.name]
    assert not below.passed and "passes already at" in below.note
    assert judged(liberty - 5e-12)[other.name].passed


def test_arbiter_comparison_refuses_what_a_mistake_would_pass():
    figures = arbiter_figures()
    values = arbiter_values(figures)
    figures.transposed = {point: value + 5.5e-12 for point, value in values.items()}
    outcome = {point: arbiter_sweep(point, value + 1e-12, value) for point, value in values.items()}
    found = crosscheck.arbiter_comparisons(figures, outcome)
    assert [comparison.passed for comparison in found] == [False, False]
    assert all(comparison.note == "a Liberty file with index_1 and index_2 swapped would pass too"
               for comparison in found)


def test_arbiter_failed_run_turns_both_into_misses():
    found = crosscheck.arbiter_comparisons(arbiter_figures(), CrosscheckError("no waveforms at waves.txt"))
    assert [comparison.name for comparison in found] == [point.name for point in crosscheck.ARBITER_POINTS]
    assert all(comparison.line().endswith("no own run (no waveforms at waves.txt): MISS") for comparison in found)


# arbiter trials from waveforms

ARBITER_GRID = [step * 1e-12 for step in range(round(ARBITER_BENCH.stop / 1e-12) + 1)]


def arbiter_wave(rise=None, peak=None, peak_at=None):
    """R on the bench's grid: low, with a 20 ps rise through half the supply at `rise` or a bump to `peak` at
    `peak_at`."""
    points = [(0.0, 0.0)]
    if rise is not None:
        points += [(rise - 10e-12, 0.0), (rise + 10e-12, VDD)]
    if peak is not None:
        points += [(peak_at - 50e-12, 0.0), (peak_at, peak), (peak_at + 50e-12, 0.0)]
    points.append((ARBITER_BENCH.stop, points[-1][1]))
    times, levels = [moment for moment, _ in points], [level for _, level in points]
    return [crosscheck.level_at(times, levels, moment) for moment in ARBITER_GRID]


def arbiter_trials_and_waves(setup_least, hold_least, reference=200e-12, late=1.2, peak=VDD):
    """Trials of the case file and R for an arbiter whose setup and hold are the given least passing offsets."""
    figures = arbiter_figures()
    trials = crosscheck.arbiter_trials(figures.constraints)
    edge = ARBITER_BENCH.edge
    levels = []
    for trial in trials:
        crossing = crosscheck.t_crossing(trial, edge)
        if trial.reference:
            levels.append(arbiter_wave(crossing + reference))
        elif trial.point == ARBITER_SETUP:
            growth = 1.05 if trial.offset >= setup_least - 1e-16 else late
            levels.append(arbiter_wave(crossing + growth * reference))
        elif trial.offset >= hold_least - 1e-16:
            levels.append(arbiter_wave())
        else:
            levels.append(arbiter_wave(peak=peak, peak_at=edge + 150e-12))
    return figures, trials, levels


def arbiter_judged(figures, trials, levels):
    return crosscheck.arbiter_sweeps(trials, ARBITER_GRID, levels, VDD, figures.constraints, ARBITER_BENCH.edge)


def test_arbiter_sweeps_find_the_least_passing_offsets():
    figures = arbiter_figures()
    setup, hold = (figures.constraints[point].value for point in crosscheck.ARBITER_POINTS)
    found = arbiter_judged(*arbiter_trials_and_waves(setup - 2e-12, hold + 3e-12))
    assert found[ARBITER_SETUP].reference == pytest.approx(200e-12, abs=0.01e-12)
    assert crosscheck.judge_sweep(found[ARBITER_SETUP]).measured == pytest.approx(setup - 2e-12)
    assert crosscheck.judge_sweep(found[ARBITER_HOLD]).measured == pytest.approx(hold + 3e-12)
    assert found[ARBITER_HOLD].peaks[0] == pytest.approx(VDD) and found[ARBITER_HOLD].peaks[-1] == 0


@pytest.mark.parametrize("late, passed", [(1.0999, True), (1.1001, False)])
def test_arbiter_setup_just_past_the_delay_limit(late, passed):
    figures = arbiter_figures()
    setup, hold = (figures.constraints[point].value for point in crosscheck.ARBITER_POINTS)
    found = arbiter_judged(*arbiter_trials_and_waves(setup + 10e-12, hold, late=late))
    assert all(found[ARBITER_SETUP].passed) is passed


@pytest.mark.parametrize("peak, passed", [(0.0999 * VDD, True), (0.1001 * VDD, False)])
def test_arbiter_hold_just_past_the_settled_level(peak, passed):
    figures = arbiter_figures()
    setup, hold = (figures.constraints[point].value for point in crosscheck.ARBITER_POINTS)
    found = arbiter_judged(*arbiter_trials_and_waves(setup, hold + 10e-12, peak=peak))
    assert all(found[ARBITER_HOLD].passed) is passed


@pytest.mark.parametrize("first, second", [(0.5, 0.05), (0.05, 0.5)])
def test_highest_takes_the_greater_peak_in_either_order(first, second):
    edge = ARBITER_BENCH.edge
    times = [0.0, edge - 100e-12, edge - 50e-12, edge, edge + 50e-12, edge + 100e-12, edge + 200e-12,
             edge + 250e-12, edge + 300e-12]
    levels = [0.0, 0.0, 1.7, 0.0, first, 0.0, second, 0.0, 0.0]
    assert crosscheck.highest(times, levels, edge) == max(first, second)

    # from inside a ramp, the level at the moment counts
    assert crosscheck.highest(times, levels, edge - 25e-12) == pytest.approx(0.85)


def test_arbiter_sweeps_refuse_r_not_low_at_the_start():
    figures, trials, levels = arbiter_trials_and_waves(0.0, 0.0)
    levels[5] = [0.5 if moment <= crosscheck.ARBITER_QUIET else level for moment, level in zip(ARBITER_GRID, levels[5])]
    with pytest.raises(CrosscheckError, match="R is at 0.500 V before T and B move"):
        arbiter_judged(figures, trials, levels)


def test_arbiter_sweeps_refuse_a_reference_that_does_not_rise():
    figures, trials, levels = arbiter_trials_and_waves(0.0, 0.0)
    assert trials[0].reference
    levels[0] = arbiter_wave()
    with pytest.raises(CrosscheckError, match="R does not rise cleanly with T far ahead"):
        arbiter_judged(figures, trials, levels)


REAL_ARBITER = ["v(r_0)", "v(r_1)", "v(r_2)", "v(r_3)", "v(r_4)"]


def real_arbiter_trials():
    """The trials kept in the case file: the setup reference, the setup 2 ps and 1 ps under its Liberty value, and
    the hold at its Liberty value and 1 ps above."""
    figures = arbiter_figures()
    setup, hold = (figures.constraints[point].value for point in crosscheck.ARBITER_POINTS)
    return figures, [crosscheck.Trial(ARBITER_SETUP, crosscheck.far(T_RAMP), reference=True),
                     crosscheck.Trial(ARBITER_SETUP, setup - 2e-12), crosscheck.Trial(ARBITER_SETUP, setup - 1e-12),
                     crosscheck.Trial(ARBITER_HOLD, hold), crosscheck.Trial(ARBITER_HOLD, hold + 1e-12)]


def test_arbiter_sweeps_of_a_real_run():
    # five of the trials of a tt run, thinned to the rows where one of them moves by 5 mV
    columns = spice.read_waves(CASES / "crosscheck_arbiter_waves.txt", REAL_ARBITER, ARBITER_BENCH.stop)
    figures, trials = real_arbiter_trials()
    found = crosscheck.arbiter_sweeps(trials, columns["time"], [columns[name] for name in REAL_ARBITER], VDD,
                                      figures.constraints, ARBITER_BENCH.edge)
    assert found[ARBITER_SETUP].reference == pytest.approx(201.6e-12, abs=0.2e-12)
    assert found[ARBITER_SETUP].passed == [False, True]
    assert found[ARBITER_HOLD].passed == [False, True]
    assert found[ARBITER_HOLD].peaks[0] > 0.9 * VDD and found[ARBITER_HOLD].peaks[1] < 0.05 * VDD


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "fewer than two time points"),
    (lambda lines: lines[:-40], "before"),
    (lambda lines: [lines[0].replace("v(r_4)", "v(r_5)")] + lines[1:], "not 'time v\\(r_0\\)"),
    (lambda lines: lines[:30] + [lines[30].replace("e", "x", 1)] + lines[31:], "unreadable line 31"),
    (lambda lines: lines[:30] + [" ".join(lines[30].split()[:4])] + lines[31:], "unreadable line 31"),
    (lambda lines: lines[:30] + [lines[29]] + lines[30:], "time does not increase on line 31"),
    (lambda lines: lines[:30] + [lines[30].rsplit(" ", 1)[0] + " nan"] + lines[31:], "unreadable line 31"),
    (lambda lines: [], "holds '', not"),
])
def test_arbiter_garbled_waves_fail(tmp_path, change, message):
    lines = (CASES / "crosscheck_arbiter_waves.txt").read_text().splitlines()
    (tmp_path / "waves.txt").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_waves(tmp_path / "waves.txt", REAL_ARBITER, ARBITER_BENCH.stop)


def fake_ngspice(folder, script):
    """A stand-in ngspice on PATH that runs `script` in the run folder instead of the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(0o755)
    return str(folder) + os.pathsep + os.environ.get("PATH", "")


@pytest.mark.parametrize("script, message", [
    ("exit 0", "no waveforms"),
    ("echo 'time v(r_0)' > waves.txt", "holds 'time v\\(r_0\\)'"),
    ("cp \"$SHORT\" waves.txt", "ends at 1e-09 s"),
    ("echo 'Error: no such vector v(r_3)'", "reported 1 error"),
    ("exit 1", "ngspice exited with 1"),
])
def test_arbiter_run_with_missing_or_garbled_output_fails(tmp_path, monkeypatch, script, message):
    netlist = stand_in(tmp_path, "wb_pufbit_1", ARBITER_PORTS)
    names = crosscheck.arbiter_names(23)
    rows = [" ".join(["time"] + names)] + [" ".join([f"{moment:g}"] + ["0"] * len(names)) for moment in (0, 1e-9)]
    (tmp_path / "short.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SHORT", str(tmp_path / "short.txt"))
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    with pytest.raises(spice.SpiceError, match=message):
        crosscheck.run_arbiter(arbiter_figures(), crosscheck.CORNER, netlist, tmp_path / "run")


def test_arbiter_crosscheck_reports_a_failed_run_as_misses(tmp_path, monkeypatch, capsys):
    library = tmp_path / "wb_tt_025C_1v80.lib"
    library.write_text(ARBITER_LIBRARY.read_text())
    netlist = stand_in(tmp_path, "wb_pufbit_1", ARBITER_PORTS)
    os.utime(netlist, (1.7e9, 1.7e9))
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0"))
    arguments = ["--arbiter", "--lib", str(library), "--netlists", str(tmp_path), "--runs", str(tmp_path / "runs")]
    assert crosscheck.main(arguments) == 1
    printed = capsys.readouterr().out
    assert "arbiter: no waveforms at" in printed
    assert printed.count("no own run (no waveforms at") == 2
    assert "crosscheck wb_pufbit_1 tt_025C_1v80: 0 of 2 comparisons pass" in printed


# arbiter deck and command

def test_arbiter_deck_drives_each_trial(tmp_path):
    netlist = stand_in(tmp_path, "wb_pufbit_1", ARBITER_PORTS)
    figures = arbiter_figures()
    trials = crosscheck.arbiter_trials(figures.constraints)
    assert len(trials) == 1 + 2 * (2 * round(crosscheck.MARGIN / crosscheck.STEP) + 1)
    bench = ARBITER_BENCH
    assert bench.edge == pytest.approx(1.45e-9, abs=1e-15)
    assert bench.stop == pytest.approx(bench.edge + 0.8e-9 + 0.125e-9 + 1e-9)
    text = crosscheck.arbiter_deck(trials, crosscheck.CORNER, netlist, "waves.txt", bench, B_RAMP, T_RAMP)
    assert f"Vb b 0 PWL(0 0 {crosscheck.number(bench.edge - B_RAMP / 2)} 0 " \
           f"{crosscheck.number(bench.edge + B_RAMP / 2)} 1.8)" in text
    assert "Vt_0 t_0 0 PWL(0 0 2e-10 0 4.5e-10 1.8)" in text

    # the first setup trial: T crosses the Liberty value less the margin ahead of B
    crossing = bench.edge - (41.016e-12 - 5e-12)
    assert f"Vt_1 t_1 0 PWL(0 0 {crosscheck.number(crossing - T_RAMP / 2)} 0 " \
           f"{crosscheck.number(crossing + T_RAMP / 2)} 1.8)" in text

    # the last hold trial: T crosses the Liberty value plus the margin after B
    crossing = bench.edge + (-30.469e-12 + 5e-12)
    assert f"Vt_22 t_22 0 PWL(0 0 {crosscheck.number(crossing - T_RAMP / 2)} 0 " \
           f"{crosscheck.number(crossing + T_RAMP / 2)} 1.8)" in text
    assert "X22 b t_22 0 0 vpwr vpwr r_22 wb_pufbit_1" in text
    assert "Cload_22 r_22 0 6e-15" in text
    assert f"tran 1p {crosscheck.number(bench.stop)} 0 1e-12" in text
    assert "wrdata waves.txt v(r_0) v(r_1)" in text and text.count("v(r_") == 23


@pytest.mark.parametrize("b_slew", [0.01e-9, 0.15e-9, 1.5e-9])
@pytest.mark.parametrize("t_slew", [0.01e-9, 0.15e-9, 1.5e-9])
def test_arbiter_timing_keeps_every_move_inside_the_run(b_slew, t_slew):
    b_ramp, t_ramp = crosscheck.ramp(b_slew), crosscheck.ramp(t_slew)
    bench = crosscheck.arbiter_timing(b_ramp, t_ramp)
    earliest, latest = crosscheck.ARBITER_QUIET - 1e-15, bench.stop - crosscheck.ARBITER_SETTLE + 1e-15
    assert bench.edge - b_ramp / 2 >= earliest and bench.edge + b_ramp / 2 <= latest
    trials = [crosscheck.Trial(ARBITER_SETUP, crosscheck.far(t_ramp), reference=True)]
    trials += [crosscheck.Trial(point, offset) for point in crosscheck.ARBITER_POINTS
               for offset in (-crosscheck.REACH, crosscheck.REACH)]
    for trial in trials:
        crossing = crosscheck.t_crossing(trial, bench.edge)
        assert crossing - t_ramp / 2 >= earliest and crossing + t_ramp / 2 <= latest


def test_arbiter_deck_refuses_an_offset_beyond_its_reach(tmp_path):
    netlist = stand_in(tmp_path, "wb_pufbit_1", ARBITER_PORTS)
    trials = [crosscheck.Trial(ARBITER_HOLD, -0.81e-9)]
    with pytest.raises(CrosscheckError, match="beyond the bench"):
        crosscheck.arbiter_deck(trials, crosscheck.CORNER, netlist, "w", ARBITER_BENCH, B_RAMP, T_RAMP)


def test_arbiter_main_fails_without_the_liberty_file_or_the_netlist(tmp_path, capsys):
    arguments = ["--arbiter", "--netlists", str(tmp_path), "--runs", str(tmp_path)]
    assert crosscheck.main(arguments + ["--lib", str(tmp_path / "wb_tt_025C_1v80.lib")]) == 1
    assert "no Liberty file" in capsys.readouterr().err
    assert crosscheck.main(arguments + ["--lib", str(ARBITER_LIBRARY)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_arbiter_main_fails_on_a_liberty_file_older_than_the_netlist(tmp_path, capsys):
    library = tmp_path / "wb_tt_025C_1v80.lib"
    library.write_text(ARBITER_LIBRARY.read_text())
    netlist = stand_in(tmp_path, "wb_pufbit_1", ARBITER_PORTS)
    os.utime(library, (1.7e9, 1.7e9))
    os.utime(netlist, (1.7e9 + 0.01, 1.7e9 + 0.01))
    arguments = ["--arbiter", "--lib", str(library), "--netlists", str(tmp_path), "--runs", str(tmp_path)]
    assert crosscheck.main(arguments) == 1
    assert "is older than the extracted wb_pufbit_1; run make characterise" in capsys.readouterr().err


@pytest.mark.parametrize("shift, code", [(1e-12, 0), (5.5e-12, 1)])
def test_arbiter_main_exits_non_zero_on_a_miss(tmp_path, monkeypatch, capsys, shift, code):
    library = tmp_path / "wb_tt_025C_1v80.lib"
    library.write_text(ARBITER_LIBRARY.read_text())
    netlist = stand_in(tmp_path, "wb_pufbit_1", ARBITER_PORTS)
    os.utime(netlist, (1.7e9, 1.7e9))

    def run(figures, corner, path, folder):
        return {point: arbiter_sweep(point, limits.value + (shift if point == ARBITER_HOLD else 0.0), limits.value)
                for point, limits in figures.constraints.items()}

    monkeypatch.setattr(crosscheck, "run_arbiter", run)
    arguments = ["--arbiter", "--lib", str(library), "--netlists", str(tmp_path), "--runs", str(tmp_path)]
    assert crosscheck.main(arguments) == code
    printed = capsys.readouterr().out
    assert "wb_pufbit_1 T setup_rising rise_constraint: Liberty 41.02 ps, own run 41.02 ps" in printed
    assert f"crosscheck wb_pufbit_1 tt_025C_1v80: {2 - code} of 2 comparisons pass" in printed
