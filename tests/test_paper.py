"""Reference paper bench tests"""

import math
import re
from pathlib import Path

import pytest

from wanderbits import crosscheck, paper, spice
from wanderbits.spice import CORNERS, SpiceError

from conftest import bench_environment

INPUTS = Path(__file__).resolve().parent / "cases"
TT = CORNERS["tt_025C_1v80"]
DETFF, RATE, CLOCK = paper.runs()
BY_NAME = {run.name: run for run in paper.runs()}
PARTS = (*paper.SUPPLIES, "load")
COUNT = len(paper.WARMUP) + paper.BITS

# the synthetic waveforms: CLK a driver delay after its source, straight edges from rail to rail
DRIVER_DELAY = 30e-12
SLOPE = 40e-12

# clock-to-Q and charges (clock, data, cell, load) of the synthetic runs, by run folder
DELAYS = {
    "detff": {"rise_rise": 410e-12, "rise_fall": 360e-12, "fall_rise": 500e-12, "fall_fall": 450e-12},
    "dfxtp_rate": {"rise_rise": 480e-12, "rise_fall": 400e-12},
    "dfxtp_clock": {"rise_rise": 460e-12, "rise_fall": 420e-12},
    "dfxtp_rate_spice": {"rise_rise": 350e-12, "rise_fall": 250e-12},
    "dfxtp_clock_spice": {"rise_rise": 346e-12, "rise_fall": 249e-12},
}
CHARGES = {
    "detff": (-0.6e-12, -0.1e-12, -2.3e-12, 0.3e-12),
    "dfxtp_rate": (-0.8e-12, -0.2e-12, -3.0e-12, 0.3e-12),
    "dfxtp_clock": (-1.0e-12, -0.2e-12, -3.8e-12, 0.3e-12),
    "dfxtp_rate_spice": (-0.5e-12, -0.1e-12, -1.4e-12, 0.3e-12),
    "dfxtp_clock_spice": (-0.5e-12, -0.1e-12, -1.4e-12, 0.3e-12),
}


def clock_way(run, index):
    return "rise" if not run.dual or index % 2 == 0 else "fall"


def changed(run, bits, first=1):
    """(index, CLK edge, Q edge) of each stored bit that differs from the one before."""
    return [(index, clock_way(run, index), "rise" if bits[index] else "fall")
            for index in range(first, len(bits)) if bits[index] != bits[index - 1]]


# synthetic waveforms

def straight(start, edges, vdd):
    """Corners of a signal from `start` with a straight edge of SLOPE centred on each (time, way)."""
    points, level = [(0.0, start)], start
    for moment, way in edges:
        after = vdd if way == "rise" else 0.0
        points += [(moment - SLOPE / 2, level), (moment + SLOPE / 2, after)]
        level = after
    return points


def level_at(points, moment):
    if moment <= points[0][0]:
        return points[0][1]
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= moment <= end:
            return before + (after - before) * (moment - start) / (end - start)
    return points[-1][1]


def clock_edges(run, count):
    edges = []
    for index in range(count):
        moment = paper.edge(run, index) + DRIVER_DELAY
        if run.dual:
            edges.append((moment, clock_way(run, index)))
        else:
            edges += [(moment, "rise"), (moment + run.slot / 2, "fall")]
    return edges


def waveforms(run, bits, delays, vdd=TT.vdd, clock=None, later=None):
    """time, v(clk), v(d) and v(q) of a run whose Q follows each changed bit after `delays` of its edges.

    later gives extra clock-to-Q by stored bit; clock replaces CLK's (time, way) edges."""
    clock = clock_edges(run, len(bits)) if clock is None else clock
    later = later or {}
    data = [(paper.data_change(run, index) + DRIVER_DELAY, way) for index, _, way in changed(run, bits)]
    output = [(paper.edge(run, index) + DRIVER_DELAY + delays[f"{edge}_{way}"] + later.get(index, 0.0), way)
              for index, edge, way in changed(run, bits)]
    signals = {
        "v(clk)": straight(0.0, clock, vdd),
        "v(d)": straight(vdd * bits[0], data, vdd),
        "v(q)": straight(vdd * bits[0], output, vdd),
    }

    # sample every corner once, rounded so that corners a float apart do not make two rows
    moments = {round(moment, 16) for points in signals.values() for moment, _ in points}
    times = sorted(moments | {round(paper.stop(run, len(bits)), 16)})
    waves = {"time": times}
    waves.update({name: [level_at(points, moment) for moment in times] for name, points in signals.items()})
    return waves


def waves_text(waves):
    names = ["time", "v(clk)", "v(d)", "v(q)"]
    lines = [" " + " ".join(f"{name:<19}" for name in names)]
    for row in zip(*(waves[name] for name in names)):
        lines.append(" " + " ".join(f"{value: .12e}" for value in row))
    return "\n".join(lines) + "\n"


def log_of(levels, charges):
    """An ngspice log of the bench's measurements, laid out as ngspice prints them."""
    lines = ["Circuit: * paper bench", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    for part, charge in zip(PARTS, charges):
        lines.append(f"{'charge_' + part:<20}=  {charge:.6e} from=  9.75000e-09 to=  2.65750e-07")
    lines += [f"{'level_' + str(index):<20}=  {level:.6e}" for index, level in enumerate(levels)]
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def fake_ngspice(garble=None, garbled="detff"):
    """ngspice in place: each run folder gets the synthetic log and waveforms of its run; one can be garbled."""
    decks = {}

    def run(text, folder):
        folder = Path(folder)
        decks[folder.name] = text
        bench_run = BY_NAME[folder.name.removesuffix("_spice")]
        bits = paper.stored_bits()
        log = log_of([TT.vdd * bit for bit in bits], CHARGES[folder.name])
        waves = waves_text(waveforms(bench_run, bits, DELAYS[folder.name]))
        if garble is not None and folder.name == garbled:
            log, waves = garble(log, waves)
        folder.mkdir(parents=True, exist_ok=True)
        if waves is not None:
            (folder / paper.WAVES).write_text(waves)
        return log

    return run, decks


def deck_of(title, body, control):
    return "\n".join([f"* {title}", body, ".control", control, ".endc", ".end", ""])


def real_values():
    # the measurements of the detff run at tt_025C_1v80 on the extracted cells, trimmed from its log
    return spice.read((INPUTS / "paper_detff_tt_stdout.txt").read_text(), paper.required(paper.stored_bits()))


# stored level

@pytest.mark.parametrize("corner", CORNERS.values(), ids=list(CORNERS))
def test_stored_wrong_just_past_half_the_supply(corner):
    vdd = corner.vdd

    # with a rail as wide as the supply, only the side of half the supply decides
    assert not paper.stored_wrong(0.5 * vdd + 1e-6, 1, vdd, rail=1.0)
    assert paper.stored_wrong(0.5 * vdd - 1e-6, 1, vdd, rail=1.0)
    assert paper.stored_wrong(0.5 * vdd, 1, vdd, rail=1.0)
    assert not paper.stored_wrong(0.5 * vdd - 1e-6, 0, vdd, rail=1.0)
    assert paper.stored_wrong(0.5 * vdd + 1e-6, 0, vdd, rail=1.0)
    assert paper.stored_wrong(0.5 * vdd, 0, vdd, rail=1.0)

    # and at the bench's own rail
    assert paper.stored_wrong(0.5 * vdd - 1e-6, 1, vdd)
    assert paper.stored_wrong(0.5 * vdd + 1e-6, 0, vdd)


@pytest.mark.parametrize("corner", CORNERS.values(), ids=list(CORNERS))
def test_stored_wrong_just_inside_and_outside_each_rail(corner):
    vdd = corner.vdd
    assert not paper.stored_wrong(0.9 * vdd + 1e-4, 1, vdd)
    assert paper.stored_wrong(0.9 * vdd - 1e-4, 1, vdd)
    assert not paper.stored_wrong(0.1 * vdd - 1e-4, 0, vdd)
    assert paper.stored_wrong(0.1 * vdd + 1e-4, 0, vdd)

    # an overshoot counts alike past the rail
    assert not paper.stored_wrong(1.1 * vdd - 1e-4, 1, vdd)
    assert paper.stored_wrong(1.1 * vdd + 1e-4, 1, vdd)
    assert not paper.stored_wrong(-0.1 * vdd + 1e-4, 0, vdd)
    assert paper.stored_wrong(-0.1 * vdd - 1e-4, 0, vdd)


@pytest.mark.parametrize("vdd, high, low", [
    pytest.param(1.8, 1.62, 0.18, id="tt_025C_1v80"),
    pytest.param(1.6, 1.44, 0.16, id="ss_100C_1v60"),
    pytest.param(1.95, 1.755, 0.195, id="ff_n40C_1v95"),
])
def test_stored_wrong_at_exactly_the_rail_limit(vdd, high, low):
    # a level exactly 10% of the supply from its rail is within the rail
    assert not paper.stored_wrong(high, 1, vdd)
    assert not paper.stored_wrong(low, 0, vdd)


@pytest.mark.parametrize("level", [math.nan, math.inf, -math.inf])
def test_stored_wrong_refuses_a_level_that_is_not_a_number(level):
    for bit in (0, 1):
        with pytest.raises(ValueError, match="is not a number"):
            paper.stored_wrong(level, bit, TT.vdd)


@pytest.mark.parametrize("bit", [2, -1, 0.5, None, "1"])
def test_stored_wrong_refuses_a_bit_that_is_not_0_or_1(bit):
    with pytest.raises(ValueError, match="a stored bit is 0 or 1"):
        paper.stored_wrong(TT.vdd, bit, TT.vdd)


# slower edge

def test_slower_takes_the_greater_delay_in_either_order():
    assert paper.slower({"rise_rise": 410e-12, "fall_rise": 500e-12}) == ("fall_rise", 500e-12)
    assert paper.slower({"fall_rise": 500e-12, "rise_rise": 410e-12}) == ("fall_rise", 500e-12)
    assert paper.slower({"rise_fall": 360.2e-12, "fall_fall": 360.1e-12}) == ("rise_fall", 360.2e-12)
    assert paper.slower({"fall_fall": 360.1e-12, "rise_fall": 360.2e-12}) == ("rise_fall", 360.2e-12)


def test_slower_fails_without_a_delay():
    with pytest.raises(SpiceError, match="no clock-to-Q delay to compare"):
        paper.slower({})


# stored bits

def test_sequence_changes_exactly_a_quarter_of_the_counted_bits():
    bits = paper.stored_bits()
    assert len(bits) == COUNT == 66
    assert len(paper.sequence()) == paper.BITS

    # count the first counted bit against the last bit of the warm-up
    assert paper.changes(bits[len(paper.WARMUP) - 1:]) == 16 == paper.ACTIVITY * paper.BITS
    assert paper.changes([paper.WARMUP[-1], *paper.sequence()]) == 16


@pytest.mark.parametrize("count", [8, 20, 100])
def test_sequence_keeps_its_activity_at_other_lengths(count):
    assert paper.changes([paper.WARMUP[-1], *paper.sequence(bits=count)]) == round(paper.ACTIVITY * count)


def test_sequence_is_the_same_on_every_call():
    assert paper.sequence() == paper.sequence()
    assert paper.stored_bits() == paper.stored_bits()
    assert paper.sequence(seed=paper.SEED + 1) != paper.sequence()


def test_stored_bits_warm_up_writes_both_levels():
    assert set(paper.WARMUP) == {0, 1}
    assert paper.stored_bits()[:len(paper.WARMUP)] == list(paper.WARMUP)
    assert set(paper.stored_bits()) == {0, 1}


def test_stored_bits_exercise_every_edge_pair_of_each_run():
    bits = paper.stored_bits()
    counted = len(paper.WARMUP)
    both = {("rise", "rise"), ("rise", "fall"), ("fall", "rise"), ("fall", "fall")}
    pairs = {run.name: {(edge, way) for _, edge, way in changed(run, bits, counted)} for run in paper.runs()}
    assert pairs == {"detff": both, "dfxtp_rate": {("rise", "rise"), ("rise", "fall")},
                     "dfxtp_clock": {("rise", "rise"), ("rise", "fall")}}

    # on the dual-edge run, changes on even indexes are written by CLK rising and on odd ones by CLK falling
    for index, edge, _ in changed(DETFF, bits, counted):
        assert edge == ("rise" if index % 2 == 0 else "fall")


# timing of a run

@pytest.mark.parametrize("run", paper.runs(), ids=lambda run: run.name)
def test_reading_lies_after_its_edge_and_before_the_next_data_change(run):
    for index in range(COUNT):
        assert paper.data_change(run, index) < paper.edge(run, index)
        assert paper.edge(run, index) < paper.reading(run, index) < paper.data_change(run, index + 1)
        assert paper.data_change(run, index + 1) - paper.reading(run, index) == pytest.approx(paper.READ_LEAD)
    assert paper.reading(run, COUNT - 1) < paper.stop(run, COUNT)


@pytest.mark.parametrize("run", paper.runs(), ids=lambda run: run.name)
def test_window_spans_exactly_the_counted_slots(run):
    first, last = paper.window(run, COUNT)
    assert last - first == pytest.approx(paper.BITS * run.slot)
    assert first == pytest.approx(paper.data_change(run, len(paper.WARMUP)) - paper.EARLY)
    assert last < paper.stop(run, COUNT)


def ramps(points, vdd=TT.vdd):
    """(middle, way) of each ramp of a PWL source, after checking its times and levels."""
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    assert {level for _, level in points} <= {0.0, vdd}
    found = []
    for (start, before), (end, after) in zip(points, points[1:]):
        if before != after:
            assert end - start == pytest.approx(paper.RAMP)
            found.append(((start + end) / 2, "rise" if after > before else "fall"))
    return found


def test_clock_source_of_the_dual_edge_run_toggles_at_every_edge():
    points = paper.clock_source(DETFF, COUNT, TT.vdd)
    assert points[0] == (0.0, TT.vdd)

    # the driver inverts, so the source falls where CLK rises
    expected = [(paper.edge(DETFF, index), "fall" if index % 2 == 0 else "rise") for index in range(COUNT)]
    assert ramps(points) == [(pytest.approx(moment), way) for moment, way in expected]


@pytest.mark.parametrize("run", [RATE, CLOCK], ids=lambda run: run.name)
def test_clock_source_of_a_single_edge_run_rises_at_each_edge(run):
    points = paper.clock_source(run, COUNT, TT.vdd)
    assert points[0] == (0.0, TT.vdd)
    expected = []
    for index in range(COUNT):
        expected += [(paper.edge(run, index), "fall"), (paper.edge(run, index) + run.slot / 2, "rise")]
    assert ramps(points) == [(pytest.approx(moment), way) for moment, way in expected]


@pytest.mark.parametrize("run", paper.runs(), ids=lambda run: run.name)
def test_data_source_holds_each_bit_across_its_edge(run):
    bits = paper.stored_bits()
    points = paper.data_source(run, bits, TT.vdd)
    expected = [(paper.data_change(run, index), "fall" if way == "rise" else "rise")
                for index, _, way in changed(run, bits)]
    assert ramps(points) == [(pytest.approx(moment), way) for moment, way in expected]
    for index, bit in enumerate(bits):
        for moment in (paper.edge(run, index) - run.slot / 4, paper.edge(run, index) + run.slot / 4):
            assert level_at(points, moment) == TT.vdd * (1 - bit)


@pytest.mark.parametrize("run", paper.runs(), ids=lambda run: run.name)
def test_control_measures_every_required_value(run):
    bits = paper.stored_bits()
    text = paper.control(run, bits, TT.vdd)
    assert sorted(re.findall(r"^meas tran (\w+) ", text, re.MULTILINE)) == sorted(paper.required(bits))
    for index in (0, COUNT - 1):
        assert f"meas tran level_{index} find v(q) at={paper.exact(paper.reading(run, index))}\n" in text
    assert text.endswith(f"wrdata {paper.WAVES} v(clk) v(d) v(q)")


def test_body_loads_q_and_clk_as_the_paper_does():
    text = paper.body(DETFF, paper.stored_bits(), TT.vdd).splitlines()
    assert "Xclock_driver clock_in 0 0 clock_supply clock_supply clk wb_inv_1" in text
    assert "Xdata_driver data_in 0 0 data_supply data_supply d wb_inv_1" in text
    assert "Cclock clk 0 3e-15" in text
    assert "Xdut clk d 0 0 cell_supply cell_supply q wb_detff_1" in text
    assert "Cload load 0 2.1e-14" in text


# crossings and waveforms

def test_crossings_interpolate_each_way():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    found = paper.crossings(times, [0.0, 1.8, 1.8, 0.0], 0.9)
    assert found == [(pytest.approx(0.5e-9), "rise"), (pytest.approx(2.5e-9), "fall")]
    assert paper.crossings(times, [0.0, 0.36, 1.8, 1.8], 0.9) == [(pytest.approx(1.375e-9), "rise")]
    assert paper.crossings(times, [1.8] * 4, 0.9) == []


SHORT = paper.Run("short", paper.FLOP, 4e-9, True)
SHORT_BITS = [*paper.WARMUP, 1, 1, 0, 1]


def test_measure_waves_finds_the_delays_of_a_short_run():
    waves = waveforms(SHORT, SHORT_BITS, DELAYS["detff"])
    delays, slews, _, _ = paper.measure_waves(SHORT, SHORT_BITS, waves, TT.vdd)
    assert delays == pytest.approx(DELAYS["detff"])
    assert slews == pytest.approx({"rise": 0.6 * SLOPE, "fall": 0.6 * SLOPE})


@pytest.mark.parametrize("run", paper.runs(), ids=lambda run: run.name)
def test_measure_waves_of_the_whole_sequence(run):
    bits = paper.stored_bits()
    waves = waveforms(run, bits, DELAYS[run.name])
    delays, slews, activity, data_activity = paper.measure_waves(run, bits, waves, TT.vdd)
    assert delays == pytest.approx(DELAYS[run.name])
    assert slews == pytest.approx({"rise": 0.6 * SLOPE, "fall": 0.6 * SLOPE} if run.dual else {"rise": 0.6 * SLOPE})
    assert activity == data_activity == 0.25


def test_measure_waves_takes_the_slowest_of_each_pair():
    # Q of one of the two CLK-rise Q-rise bits comes 20 ps late, first the earlier bit and then the later one
    bits = [*paper.WARMUP, 1, 1, 0, 1, 0, 0, 1]
    for later in ({2: 20e-12}, {8: 20e-12}):
        waves = waveforms(SHORT, bits, DELAYS["detff"], later=later)
        delays, _, _, _ = paper.measure_waves(SHORT, bits, waves, TT.vdd)
        assert delays == pytest.approx(DELAYS["detff"] | {"rise_rise": DELAYS["detff"]["rise_rise"] + 20e-12})


@pytest.mark.parametrize("run", [SHORT, paper.Run("short_single", paper.KIT, 4e-9, False)], ids=lambda run: run.name)
def test_measure_waves_fails_on_a_missing_clk_edge(run):
    # no CLK pulse at the edge of stored bit 2
    edges = [(moment, way) for moment, way in clock_edges(run, len(SHORT_BITS))
             if not paper.edge(run, 2) < moment < paper.edge(run, 2) + run.slot * 0.9]
    waves = waveforms(run, SHORT_BITS, DELAYS["detff"], clock=edges)
    near = f"{paper.edge(run, 2) * 1e9:.3f} ns"
    with pytest.raises(SpiceError, match=f"{run.name}: CLK makes no rise edge near {near}"):
        paper.measure_waves(run, SHORT_BITS, waves, TT.vdd)


def test_measure_waves_fails_on_a_clk_edge_short_of_the_rail():
    waves = waveforms(SHORT, SHORT_BITS, DELAYS["detff"])
    moment = paper.edge(SHORT, 2)
    waves["v(clk)"] = [min(level, 0.6 * TT.vdd) if abs(time - moment) < SHORT.slot / 4 else level
                       for time, level in zip(waves["time"], waves["v(clk)"])]
    with pytest.raises(SpiceError, match=r"short: CLK does not swing from 20% to 80% near 6.000 ns"):
        paper.measure_waves(SHORT, SHORT_BITS, waves, TT.vdd)


@pytest.mark.parametrize("run, bits, absent", [
    (SHORT, [*paper.WARMUP, 1, 1, 1, 1], "rise_fall, fall_rise"),
    (paper.Run("short_single", paper.KIT, 4e-9, False), [*paper.WARMUP, 0, 0, 0], "rise_rise"),
])
def test_measure_waves_fails_when_an_edge_pair_is_absent(run, bits, absent):
    waves = waveforms(run, bits, DELAYS["detff"])
    with pytest.raises(SpiceError, match=f"{run.name}: no clock-to-Q delay measured for CLK/Q {absent}$"):
        paper.measure_waves(run, bits, waves, TT.vdd)


def test_measure_waves_fails_when_q_comes_after_the_read():
    # Q rises on CLK falling only half a slot later, after the read of its bit
    bits = paper.stored_bits()
    late = dict(DELAYS["detff"], fall_rise=DETFF.slot / 2)
    waves = waveforms(DETFF, bits, late)
    with pytest.raises(SpiceError, match="detff: no clock-to-Q delay measured for CLK/Q fall_rise$"):
        paper.measure_waves(DETFF, bits, waves, TT.vdd)


# figures of one run

def test_result_of_the_logged_run():
    bits = paper.stored_bits()
    found = paper.result(DETFF, bits, real_values(), waveforms(DETFF, bits, DELAYS["detff"]), TT.vdd)
    assert (found.name, found.cell, found.slot, found.bits) == ("detff", paper.FLOP, 4e-9, 64)
    assert (found.errors, found.misses) == (0, [])

    # supplies deliver negative charge, the load takes positive charge while it charges
    assert found.energy == pytest.approx({
        "clock": 7.76863e-13 * 1.8 / 64,
        "data": 6.05613e-14 * 1.8 / 64,
        "cell": 2.84391e-12 * 1.8 / 64,
        "load": 3.18442e-13 * 1.8 / 64,
    })
    assert found.total == pytest.approx((7.76863e-13 + 6.05613e-14 + 2.84391e-12) * 1.8 / 64)
    assert found.delays == pytest.approx(DELAYS["detff"])
    assert found.activity == found.data_activity == 0.25


@pytest.mark.parametrize("name, message", [
    ("level_0", "no level read for stored bit 0$"),
    ("level_65", "no level read for stored bit 65$"),
    *[(f"charge_{part}", f"no charge_{part} measured$") for part in PARTS],
])
def test_result_fails_on_a_missing_value(name, message):
    bits = paper.stored_bits()
    values = real_values()
    del values[name]
    with pytest.raises(SpiceError, match=f"detff: {message}"):
        paper.result(DETFF, bits, values, waveforms(DETFF, bits, DELAYS["detff"]), TT.vdd)


@pytest.mark.parametrize("name, charge", [
    ("charge_cell", 0.0), ("charge_clock", 1e-15), ("charge_data", 0.0), ("charge_load", -1e-15),
])
def test_result_fails_on_a_charge_of_the_wrong_sign(name, charge):
    # a supply delivers negative current in ngspice's sense, and the load takes a positive one
    bits = paper.stored_bits()
    values = real_values() | {name: charge}
    with pytest.raises(SpiceError, match="not a positive charge"):
        paper.result(DETFF, bits, values, waveforms(DETFF, bits, DELAYS["detff"]), TT.vdd)


@pytest.mark.parametrize("index, level", [(7, 0.9), (7, 1.61), (1, 0.19)])
def test_result_counts_a_wrong_level_once(index, level):
    bits = paper.stored_bits()
    values = real_values() | {f"level_{index}": level}
    found = paper.result(DETFF, bits, values, waveforms(DETFF, bits, DELAYS["detff"]), TT.vdd)
    assert found.errors == 1
    assert found.misses == [(index, level)]


def test_result_energy_of_a_single_edge_run():
    bits = paper.stored_bits()
    values = {f"level_{index}": TT.vdd * bit for index, bit in enumerate(bits)}
    values |= {f"charge_{part}": charge for part, charge in zip(PARTS, CHARGES["dfxtp_clock"])}
    found = paper.result(CLOCK, bits, values, waveforms(CLOCK, bits, DELAYS["dfxtp_clock"]), TT.vdd)
    assert found.energy == pytest.approx({"clock": 1.0e-12 * 1.8 / 64, "data": 0.2e-12 * 1.8 / 64,
                                          "cell": 3.8e-12 * 1.8 / 64, "load": 0.3e-12 * 1.8 / 64})
    assert found.total == pytest.approx(5.0e-12 * 1.8 / 64)


# one run through ngspice's output

def test_simulate_reads_its_log_and_waveforms(tmp_path, monkeypatch):
    run, decks = fake_ngspice()
    monkeypatch.setattr(spice, "run", run)
    found = paper.simulate(DETFF, TT, tmp_path / "detff", deck_of)
    assert decks["detff"].startswith("* paper bench: wb_detff_1 at 125 MHz on both clock edges, tt_025C_1v80\n")
    assert found.errors == 0
    assert found.delays == pytest.approx(DELAYS["detff"])
    assert found.total == pytest.approx(3.0e-12 * 1.8 / 64)


def drop(text, start):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


def with_field(waves, row, column, value=None):
    """The waveforms with one field of a row replaced, or dropped when value is None."""
    lines = waves.splitlines()
    fields = lines[row].split()
    if value is None:
        del fields[column]
    else:
        fields[column] = value
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


def time_of(waves, row):
    return waves.splitlines()[row].split()[0]


def set_value(log, name, value):
    return re.sub(rf"^({name} +=  )\S+", rf"\g<1>{value}", log, count=1, flags=re.MULTILINE)


FAILED_LINES = ("Error: measure  level_7  at(AT) : out of interval\n"
                " meas tran level_7 find v(q) at=3.195e-08 failed!\n")

GARBLES = {
    "missing level": (lambda log, waves: (drop(log, "level_7 "), waves), "missing measurement.*level_7"),
    "missing charge": (lambda log, waves: (drop(log, "charge_cell "), waves), "missing measurement.*charge_cell"),
    "garbled level": (lambda log, waves: (set_value(log, "level_7", "1.80.0000e+00"), waves),
                      "unreadable result.*level_7"),
    "garbled charge": (lambda log, waves: (set_value(log, "charge_cell", "-2.3OOOOOe-12"), waves),
                       "unreadable result.*charge_cell"),
    "level not a number": (lambda log, waves: (set_value(log, "level_7", "nan"), waves), "result level_7 is nan"),
    "failed measurement": (lambda log, waves: (set_value(log, "level_7", "failed"), waves),
                           "failed measurement.*level_7"),
    "failed! line": (lambda log, waves: (drop(log, "level_7 ") + FAILED_LINES, waves), "missing measurement.*level_7"),
    "empty log": (lambda log, waves: ("", waves), "missing measurement"),
    "no waveforms": (lambda log, waves: (log, None), "no waveforms at"),
    "empty waveforms": (lambda log, waves: (log, ""), "is empty"),
    "other vectors": (lambda log, waves: (log, waves.replace("v(q)", "v(qb)", 1)),
                      r"holds 'time +v\(clk\) +v\(d\) +v\(qb\)"),
    "vector missing": (lambda log, waves: (log, waves.replace("v(d)", "", 1)), "holds"),
    "non-number in a row": (lambda log, waves: (log, with_field(waves, 5, 2, "1.8e+0#")), "unreadable line 6"),
    "short row": (lambda log, waves: (log, with_field(waves, 5, 3)), "unreadable line 6"),
    "time repeats": (lambda log, waves: (log, with_field(waves, 6, 0, time_of(waves, 5))),
                     "time does not increase on line 7"),
    "time goes back": (lambda log, waves: (log, with_field(waves, 6, 0, "1e-12")), "time does not increase on line 7"),
    "run ends early": (lambda log, waves: (log, "".join(waves.splitlines(keepends=True)[:-1])), "ends at .* before"),
}


@pytest.mark.parametrize("garble", GARBLES, ids=list(GARBLES))
def test_simulate_fails_on_missing_or_garbled_output(tmp_path, monkeypatch, garble):
    change, message = GARBLES[garble]
    run, _ = fake_ngspice(change)
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(SpiceError, match=message):
        paper.simulate(DETFF, TT, tmp_path / "detff", deck_of)


# signoff bench

def signoff_environment(tmp_path, cells=None):
    text = (INPUTS / "paper_signoff_cells.spice").read_text() if cells is None else cells
    return bench_environment(tmp_path, (INPUTS / "pulse_signoff_header.spice").read_text(), text, tmp_path / "runs")


@pytest.fixture
def no_liberty(monkeypatch):
    # The synthetic delays are not the cell's, so the comparison with its Liberty file is left out.
    monkeypatch.setattr(paper, "against_liberty", lambda figures: [])


def figures_of(output):
    return dict(line.split(" = ") for line in output.splitlines())


def test_signoff_main_prints_the_figures(tmp_path, monkeypatch, capsys, no_liberty):
    run, decks = fake_ngspice()
    monkeypatch.setattr(spice, "run", run)
    environment = signoff_environment(tmp_path)
    assert paper.signoff_main(environment) == 0
    captured = capsys.readouterr()

    # every line reads as a figure, with the rows of the specification among them
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+(\.\d+)?", line) for line in captured.out.splitlines())
    figures = figures_of(captured.out)
    assert {name: figures[name] for name in ("detff_errors", "dfxtp_errors", "energy_ratio", "delay_ratio")} == {
        "detff_errors": "0", "dfxtp_errors": "0", "energy_ratio": "0.7500", "delay_ratio": "1.0870"}
    assert figures["power_ratio_clock"] == "1.2000"
    assert {name: figures[name] for name in ("dfxtp_errors_spice", "energy_ratio_spice", "delay_ratio_spice",
                                            "power_ratio_clock_spice")} == {
        "dfxtp_errors_spice": "0", "energy_ratio_spice": "1.5000", "delay_ratio_spice": "1.4451",
        "power_ratio_clock_spice": "3.0000"}
    assert figures["detff_clk_fall_q_rise_ps"] == "500.00"
    assert figures["dfxtp_clock_spice_clk_rise_q_rise_ps"] == "346.00"

    # the extracted cells for three runs, the drivers and the kit's netlist for the kit cell's two again
    assert sorted(decks) == ["detff", "dfxtp_clock", "dfxtp_clock_spice", "dfxtp_rate", "dfxtp_rate_spice"]
    cells = Path(environment["SIGNOFF_NETLIST"]).resolve()
    drivers = (tmp_path / "runs" / "drivers.spice").resolve()
    for name, text in decks.items():
        assert (f'.include "{cells}"' in text) == (not name.endswith("_spice"))
        assert (f'.include "{drivers}"' in text) == name.endswith("_spice")
        assert ("sky130_fd_sc_hd.spice" in text) == name.endswith("_spice")
    assert "detff in" in captured.err


def test_signoff_main_lists_a_wrong_bit(tmp_path, monkeypatch, capsys, no_liberty):
    wrong = lambda log, waves: (set_value(log, "level_7", "9.000000e-01"), waves)
    run, _ = fake_ngspice(wrong)
    monkeypatch.setattr(spice, "run", run)
    assert paper.signoff_main(signoff_environment(tmp_path)) == 0
    captured = capsys.readouterr()
    assert figures_of(captured.out)["detff_errors"] == "1"
    assert figures_of(captured.out)["dfxtp_errors"] == "0"
    assert "tt_025C_1v80: detff stored bit 7 reads 0.900 V" in captured.err.splitlines()


def test_signoff_main_names_a_wrong_bit_of_the_kit_netlist_run_apart(tmp_path, monkeypatch, capsys, no_liberty):
    wrong = lambda log, waves: (set_value(log, "level_7", "9.000000e-01"), waves)
    run, _ = fake_ngspice(wrong, garbled="dfxtp_rate_spice")
    monkeypatch.setattr(spice, "run", run)
    assert paper.signoff_main(signoff_environment(tmp_path)) == 0
    captured = capsys.readouterr()
    assert figures_of(captured.out)["dfxtp_errors_spice"] == "1"
    assert "tt_025C_1v80: dfxtp_rate_spice stored bit 7 reads 0.900 V" in captured.err.splitlines()


@pytest.mark.parametrize("garble", GARBLES, ids=list(GARBLES))
def test_signoff_main_fails_on_missing_or_garbled_output(tmp_path, monkeypatch, capsys, garble):
    change, message = GARBLES[garble]
    run, _ = fake_ngspice(change, garbled="dfxtp_rate_spice")
    monkeypatch.setattr(spice, "run", run)
    assert paper.signoff_main(signoff_environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(f"paper bench failed: .*{message}", captured.err)


def test_signoff_main_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    def run(text, folder):
        raise SpiceError("ngspice exited with 1")

    monkeypatch.setattr(spice, "run", run)
    assert paper.signoff_main(signoff_environment(tmp_path)) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", spice.SIGNOFF_SETTINGS)
def test_signoff_main_fails_on_a_missing_setting(tmp_path, monkeypatch, capsys, name):
    monkeypatch.setattr(spice, "run", lambda text, folder: pytest.fail("ngspice must not run"))
    environment = signoff_environment(tmp_path)
    del environment[name]
    assert paper.signoff_main(environment) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"${name} not set" in captured.err


@pytest.mark.parametrize("cell", paper.CELLS)
def test_signoff_main_fails_when_a_cell_is_not_extracted(tmp_path, monkeypatch, capsys, cell):
    monkeypatch.setattr(spice, "run", lambda text, folder: pytest.fail("ngspice must not run"))
    text = (INPUTS / "paper_signoff_cells.spice").read_text().replace(f".subckt {cell} ", f".subckt other_{cell} ")
    assert paper.signoff_main(signoff_environment(tmp_path, text)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"holds no {cell};" in captured.err


def test_signoff_main_fails_without_the_kit_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda text, folder: pytest.fail("ngspice must not run"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert paper.signoff_main(signoff_environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no kit SPICE netlist at" in captured.err


# drivers for the kit's netlist

def inverter_lines():
    lines = (INPUTS / "paper_signoff_cells.spice").read_text().splitlines()
    first = lines.index(".subckt wb_inv_1 A VGND VNB VPB VPWR Y")
    return "\n".join(lines[first:lines.index(".ends wb_inv_1") + 1]) + "\n"


def test_subcircuit_picks_the_driver_out_of_several():
    text = (INPUTS / "paper_signoff_cells.spice").read_text()
    assert paper.subcircuit(text, paper.DRIVER) == inverter_lines()

    # a cell whose name starts with the driver's comes first
    other = ".subckt wb_inv_10 A VGND VNB VPB VPWR Y\nR1 A Y 1k\n.ends wb_inv_10\n"
    assert paper.subcircuit(other + text, paper.DRIVER) == inverter_lines()


def test_subcircuit_fails_when_the_driver_is_absent():
    text = (INPUTS / "paper_signoff_cells.spice").read_text().replace(".subckt wb_inv_1 ", ".subckt wb_inv_10 ")
    with pytest.raises(SpiceError, match="the netlist holds no .subckt wb_inv_1$"):
        paper.subcircuit(text, paper.DRIVER)


def test_drivers_only_writes_the_driver_alone(tmp_path):
    path = paper.drivers_only(INPUTS / "paper_signoff_cells.spice", tmp_path / "runs")
    assert path == tmp_path / "runs" / "drivers.spice"
    assert path.read_text() == inverter_lines()
    (tmp_path / "other.spice").write_text(".subckt wb_inv_2 A VGND VNB VPB VPWR Y\n.ends wb_inv_2\n")
    with pytest.raises(SpiceError, match="holds no .subckt wb_inv_1"):
        paper.drivers_only(tmp_path / "other.spice", tmp_path / "other")


# comparisons

def hand_result(name, slot, energy, delays, errors=0):
    """A run's figures by hand: energy in fJ by clock, data, cell and load, delays in ps."""
    return paper.Result(name, paper.FLOP if name == "detff" else paper.KIT, slot, paper.BITS, errors,
                        {part: value * 1e-15 for part, value in zip(PARTS, energy)}, 0.25, 0.25,
                        {key: value * 1e-12 for key, value in delays.items()}, {"rise": 60e-12})


FLOP_RESULT = hand_result("detff", 4e-9, (6, 1, 23, 3),
                          {"rise_rise": 410, "rise_fall": 360, "fall_rise": 500, "fall_fall": 450})
RATE_RESULT = hand_result("dfxtp_rate", 4e-9, (8, 2, 30, 3), {"rise_rise": 480, "rise_fall": 400}, errors=1)
CLOCK_RESULT = hand_result("dfxtp_clock", 8e-9, (10, 2, 38, 3), {"rise_rise": 460, "rise_fall": 420}, errors=2)


def test_figures_ratios_take_each_kit_run_as_the_paper_does():
    figures = paper.Figures("tt_025C_1v80", FLOP_RESULT, RATE_RESULT, CLOCK_RESULT)

    # 30 fJ over 40 fJ at the same data rate; 7.5 uW over 6.25 uW and 500 ps over 460 ps at the same clock
    assert figures.energy_ratio == pytest.approx(0.75)
    assert figures.power_ratio == pytest.approx(1.2)
    assert figures.delay_ratio == pytest.approx(500 / 460)

    # the kit runs the other way round: 30 over 50 fJ, 7.5 over 10 uW, 500 over 480 ps
    swapped = paper.Figures("tt_025C_1v80", FLOP_RESULT, CLOCK_RESULT, RATE_RESULT)
    assert swapped.energy_ratio == pytest.approx(0.6)
    assert swapped.power_ratio == pytest.approx(0.75)
    assert swapped.delay_ratio == pytest.approx(500 / 480)


def test_figures_delay_ratio_fails_without_delays():
    empty = hand_result("dfxtp_clock", 8e-9, (10, 2, 38, 3), {})
    with pytest.raises(SpiceError, match="no clock-to-Q delay"):
        paper.Figures("tt_025C_1v80", FLOP_RESULT, RATE_RESULT, empty).delay_ratio


def test_figure_lines_of_the_extracted_cells():
    lines = paper.figure_lines(paper.Figures("tt_025C_1v80", FLOP_RESULT, RATE_RESULT, CLOCK_RESULT))
    assert lines == [
        "detff_errors = 0",
        "dfxtp_errors = 3",
        "energy_ratio = 0.7500",
        "delay_ratio = 1.0870",
        "power_ratio_clock = 1.2000",
        "detff_energy_fj = 30.000",
        "detff_power_uw = 7.500",
        "detff_activity = 0.2500",
        "detff_clk_fall_q_fall_ps = 450.00",
        "detff_clk_fall_q_rise_ps = 500.00",
        "detff_clk_rise_q_fall_ps = 360.00",
        "detff_clk_rise_q_rise_ps = 410.00",
        "dfxtp_rate_energy_fj = 40.000",
        "dfxtp_rate_power_uw = 10.000",
        "dfxtp_rate_activity = 0.2500",
        "dfxtp_rate_clk_rise_q_fall_ps = 400.00",
        "dfxtp_rate_clk_rise_q_rise_ps = 480.00",
        "dfxtp_clock_energy_fj = 50.000",
        "dfxtp_clock_power_uw = 6.250",
        "dfxtp_clock_activity = 0.2500",
        "dfxtp_clock_clk_rise_q_fall_ps = 420.00",
        "dfxtp_clock_clk_rise_q_rise_ps = 460.00",
    ]


def test_figure_lines_of_the_kit_netlist():
    lines = paper.figure_lines(paper.Figures("tt_025C_1v80", FLOP_RESULT, RATE_RESULT, CLOCK_RESULT), "_spice")
    assert lines == [
        "dfxtp_errors_spice = 3",
        "energy_ratio_spice = 0.7500",
        "delay_ratio_spice = 1.0870",
        "power_ratio_clock_spice = 1.2000",
        "dfxtp_rate_spice_energy_fj = 40.000",
        "dfxtp_rate_spice_power_uw = 10.000",
        "dfxtp_rate_spice_activity = 0.2500",
        "dfxtp_rate_spice_clk_rise_q_fall_ps = 400.00",
        "dfxtp_rate_spice_clk_rise_q_rise_ps = 480.00",
        "dfxtp_clock_spice_energy_fj = 50.000",
        "dfxtp_clock_spice_power_uw = 6.250",
        "dfxtp_clock_spice_activity = 0.2500",
        "dfxtp_clock_spice_clk_rise_q_fall_ps = 420.00",
        "dfxtp_clock_spice_clk_rise_q_rise_ps = 460.00",
    ]


# clock-to-Q against the Liberty file

def liberty_table():
    return crosscheck.Table([0.01, 0.1, 0.4], [0.001, 0.01], [[0.2, 0.3], [0.4, 0.6], [1.0, 1.6]])


def test_interpolate_between_grid_points():
    table = liberty_table()
    assert table.interpolate(0.1, 0.001) == pytest.approx(0.4, rel=1e-12)
    assert table.interpolate(0.25, 0.0055) == pytest.approx(((0.4 + 0.6) / 2 + (1.0 + 1.6) / 2) / 2, rel=1e-12)


@pytest.mark.parametrize("first, second", [(0.009, 0.005), (0.41, 0.005), (0.1, 0.0009), (0.1, 0.011)])
def test_interpolate_refuses_a_point_outside_the_grid(first, second):
    with pytest.raises(crosscheck.LibertyError, match="lies outside the table"):
        liberty_table().interpolate(first, second)


def test_liberty_delays_read_each_edge_of_the_flip_flop():
    library = crosscheck.Library.read(paper.LIBERTY / "wb_tt_025C_1v80.lib")
    found = paper.liberty_delays(library, {"rise": 0.01e-9, "fall": 0.4e-9}, load=0.0005e-12)

    # the corners of the committed tables, CLK rising at its fastest slew and falling at its slowest
    pin = library.cell(paper.FLOP).find("pin", "Q")
    for clock, timing_type, position in (("rise", "rising_edge", 0), ("fall", "falling_edge", -1)):
        timing = pin.find("timing", related_pin="CLK", timing_type=timing_type)
        for way, name in paper.TABLES.items():
            table = library.table(timing, name, ("input_net_transition", "total_output_net_capacitance"))
            assert found[f"{clock}_{way}"] == pytest.approx(table.values[position][0] * 1e-9, rel=1e-12)
    assert found["fall_rise"] > found["rise_rise"]


def test_liberty_delays_need_both_clock_slews():
    library = crosscheck.Library.read(paper.LIBERTY / "wb_tt_025C_1v80.lib")
    with pytest.raises(SpiceError, match="no CLK fall slew"):
        paper.liberty_delays(library, {"rise": 0.1e-9})


@pytest.mark.parametrize("share, missed", [(1.0499, []), (1.0501, ["rise_rise"]), (0.9501, []), (0.9499, ["rise_rise"])])
def test_liberty_misses_just_inside_and_past_the_tolerance(share, missed):
    predicted = {"rise_rise": 400e-12, "fall_fall": 450e-12}
    measured = {"rise_rise": 400e-12 * share, "fall_fall": 450e-12}
    assert paper.liberty_misses(measured, predicted) == missed


def test_liberty_misses_catch_a_swapped_edge():
    # the committed Liberty at tt: CLK rise and fall to Q rise differ by more than the tolerance
    predicted = {"rise_rise": 407.7e-12, "fall_rise": 491.1e-12}
    swapped = {"rise_rise": 491.1e-12, "fall_rise": 407.7e-12}
    assert paper.liberty_misses(swapped, predicted) == ["fall_rise", "rise_rise"]
    assert paper.liberty_misses({key: 2 * value for key, value in predicted.items()}, predicted) == sorted(predicted)


def test_liberty_misses_need_every_measured_edge():
    with pytest.raises(SpiceError, match="no measured clock-to-Q for fall_fall"):
        paper.liberty_misses({"rise_rise": 1e-10}, {"rise_rise": 1e-10, "fall_fall": 1e-10})


def test_against_liberty_fails_without_the_file(tmp_path):
    figures = paper.Figures("tt_025C_1v80", None, None, None)
    with pytest.raises(SpiceError, match="no Liberty file"):
        paper.against_liberty(figures, tmp_path)
