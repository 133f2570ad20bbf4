"""Energy study tests"""

import bisect
import json
import re

import pytest

from wanderbits import energy, paper, spice
from wanderbits.spice import CORNERS, SpiceError

TT = CORNERS["tt_025C_1v80"]
VDD = TT.vdd
ELEMENT = re.compile(r"^(\S+) (.*)$", re.MULTILINE)


def close(value):
    # energies are near 1e-14 J, below pytest.approx's default absolute tolerance of 1e-12
    return pytest.approx(value, rel=1e-9, abs=0)


def elements(text):
    """Instance lines of a deck body by name, as lists of their words."""
    return {name: rest.split() for name, rest in ELEMENT.findall(text) if not name.startswith("*")}


# deck

def test_body_holds_one_supply_for_each_part():
    text = energy.body(energy.shared_run(3), energy.sequences(3), VDD)
    supplies = re.findall(r"^V(\S+)_supply (\S+) 0 \{vdd\}$", text, re.MULTILINE)
    assert supplies == [(name, f"{name}_supply") for name in ("clock", "data", "generator", "latch")]
    parts = elements(text)
    assert parts["Xclock_driver"][-3:] == ["clock_supply", "clk", paper.DRIVER]
    assert parts["Xgenerator"] == ["clk", "0", "0", "generator_supply", "generator_supply", "p", "pb",
                                   energy.GENERATOR]
    assert parts["Cclock"] == ["clk", "0", "3e-15"]


def test_body_gives_every_latch_its_own_driver_and_load():
    latches = 3
    parts = elements(energy.body(energy.shared_run(latches), energy.sequences(latches), VDD))
    for index in range(latches):
        assert parts[f"Xdata_driver_{index}"] == [f"data_in_{index}", "0", "0", "data_supply", "data_supply",
                                                  f"d_{index}", paper.DRIVER]
        assert parts[f"Xlatch_{index}"] == [f"d_{index}", "p", "pb", "0", "0", "latch_supply", "latch_supply",
                                            f"q_{index}", energy.LATCH]
        assert parts[f"Vload_{index}"] == [f"q_{index}", f"load_{index}", "0"]
        assert parts[f"Cload_{index}"] == [f"load_{index}", "0", "2.1e-14"]
    assert sum(1 for name in parts if name.startswith("Xlatch_")) == latches
    assert sum(1 for name in parts if name.startswith("Cload_")) == latches
    assert sum(1 for name in parts if name.startswith("Xdata_driver_")) == latches

    # P and PB join the generator and latches directly, with nothing else on them
    on_pulse = [name for name, words in parts.items() if {"p", "pb"} & set(words)]
    assert sorted(on_pulse) == ["Xgenerator"] + [f"Xlatch_{index}" for index in range(latches)]


def test_every_latch_plays_its_own_sequence():
    bits = energy.sequences(3)
    assert bits[0] == paper.stored_bits()
    assert bits[1] == paper.stored_bits(seed=paper.SEED + 1)
    assert bits[1] != bits[0] and bits[2] != bits[1]
    text = energy.body(energy.shared_run(3), bits, VDD)
    run = energy.shared_run(3)
    for index in range(3):
        assert f"Vdata_in_{index} data_in_{index} 0 {paper.pwl(paper.data_source(run, bits[index], VDD))}\n" in text


def test_control_measures_every_supply_load_and_level():
    bits = energy.sequences(2)
    text = energy.control(energy.shared_run(2), bits, VDD)
    for supply in energy.SUPPLIES:
        assert f"meas tran charge_{supply} integ i(v{supply}_supply) " in text
    for index in range(2):
        assert f"meas tran charge_load_{index} integ load_in_{index} " in text
    assert text.count("meas tran level_") == 2 * len(bits[0])
    assert f"meas tran level_1_{len(bits[1]) - 1} find v(q_1) " in text
    assert text.endswith("wrdata waves.txt v(clk) v(p) v(pb) v(d_0) v(q_0) v(d_1) v(q_1)")


def test_title_counts_the_latches():
    assert energy.title(energy.shared_run(4), "tt_025C_1v80").startswith(
        "energy bench: wb_pulsegen_1 driving 4 wb_pulselatch_1 at 125 MHz")


# split

def charges(latches, clock=-1e-12, data=-0.2e-12, generator=-3e-12, latch=-0.9e-12, load=0.25e-12):
    values = {"charge_clock": clock, "charge_data": data, "charge_generator": generator, "charge_latch": latch}
    values.update({f"charge_load_{index}": load for index in range(latches)})
    return values


def test_split_takes_the_loads_from_the_latch_supply():
    energy_of = energy.split(charges(2), 2.0, 2, 64)
    stored = 2 * 64
    assert energy_of["clock"] == close(1e-12 * 2.0 / stored)
    assert energy_of["data"] == close(0.2e-12 * 2.0 / stored)
    assert energy_of["generator"] == close(3e-12 * 2.0 / stored)
    assert energy_of["load"] == close(0.5e-12 * 2.0 / stored)
    assert energy_of["latch"] == close(0.4e-12 * 2.0 / stored)


@pytest.mark.parametrize("latches", [1, 3])
def test_energy_a_stored_bit_divides_by_every_stored_bit(latches):
    values = charges(latches, clock=-2.4e-12, data=-0.6e-12, generator=-4.8e-12, latch=-1.2e-12, load=0.1e-12)
    energy_of = energy.split(values, 1.5, latches, 64)
    total = sum(energy_of[part] for part in energy.PARTS)
    assert total == close((2.4 + 0.6 + 4.8 + 1.2) * 1e-12 * 1.5 / (latches * 64))
    assert energy_of["latch"] == close((1.2e-12 - latches * 0.1e-12) * 1.5 / (latches * 64))


def test_energy_of_three_latches_is_not_that_of_one_or_two():
    values = charges(3)
    one, three = energy.split(values, VDD, 1, 64), energy.split(values, VDD, 3, 64)
    assert one["clock"] == close(3 * three["clock"])
    assert energy.split(values, VDD, 2, 64)["clock"] == close(1.5 * three["clock"])


def test_split_refuses_a_missing_load():
    values = charges(2)
    del values["charge_load_1"]
    with pytest.raises(SpiceError, match="charge_load_1"):
        energy.split(values, VDD, 2, 64)


# stored bits

def levels(bits, vdd=VDD, wrong=None):
    values = {f"level_{index}_{bit}": vdd * level for index, stored in enumerate(bits) for bit, level in
              enumerate(stored)}
    values.update(wrong or {})
    return values


def test_errors_are_counted_for_each_latch():
    bits = [[1, 0, 1, 1], [1, 0, 0, 0], [1, 0, 1, 0]]
    found = energy.misses(levels(bits, wrong={"level_1_2": 1.2, "level_2_3": 0.3, "level_2_0": 1.7}), bits, VDD)
    assert [(index, bit) for index, bit, _ in found] == [(1, 2), (2, 3)]
    assert energy.errors_by_latch(found, 3) == [0, 1, 1]


def test_a_level_off_its_rail_is_an_error():
    bits = [[1, 0], [1, 0]]
    found = energy.misses(levels(bits, wrong={"level_0_0": 0.9 * VDD - 0.01}), bits, VDD)
    assert energy.errors_by_latch(found, 2) == [1, 0]
    assert not energy.misses(levels(bits, wrong={"level_0_0": 0.9 * VDD + 0.01}), bits, VDD)


def test_a_missing_level_is_refused():
    bits = [[1, 0], [1, 0]]
    values = levels(bits)
    del values["level_1_1"]
    with pytest.raises(SpiceError, match="stored bit 1 of latch 1"):
        energy.misses(values, bits, VDD)


# waveforms of a whole run without ngspice

PULSE_START, PULSE_END, WRITE = 40e-12, 390e-12, 300e-12
EDGE_RAMP = 20e-12


def steps(moments, targets, start):
    """Points of a waveform that ramps to each target centred on its moment."""
    points, level = [(0.0, start)], start
    for moment, target in zip(moments, targets):
        if target != level:
            points += [(moment - EDGE_RAMP / 2, level), (moment + EDGE_RAMP / 2, target)]
            level = target
    return points


def at(points, moment):
    times = [time for time, _ in points]
    place = bisect.bisect_right(times, moment)
    if place == 0:
        return points[0][1]
    if place == len(points):
        return points[-1][1]
    (before, low), (after, high) = points[place - 1], points[place]
    return low + (high - low) * (moment - before) / (after - before)


def fake_waves(run, bits, write=WRITE, skip_pulse=None):
    """Ideal pins: CLK edges, P pulses after them, D from half a slot before, Q a write time after."""
    count = len(bits[0])
    edges = [paper.edge(run, index) for index in range(count)]
    clock = steps(edges, [VDD * ((index + 1) % 2) for index in range(count)], 0.0)
    pulse = [(0.0, 0.0)]
    for index, moment in enumerate(edges):
        if index != skip_pulse:
            pulse += [(moment + PULSE_START, 0.0), (moment + PULSE_START + EDGE_RAMP, VDD),
                      (moment + PULSE_END, VDD), (moment + PULSE_END + EDGE_RAMP, 0.0)]
    waves = {"v(clk)": clock, "v(p)": pulse, "v(pb)": [(time, VDD - level) for time, level in pulse]}
    for index, stored in enumerate(bits):
        targets = [VDD * bit for bit in stored]
        waves[f"v(d_{index})"] = steps([paper.data_change(run, bit) for bit in range(count)], targets, targets[0])
        waves[f"v(q_{index})"] = steps([moment + write for moment in edges], targets, targets[0])
    end = paper.stop(run, count) + 1e-9
    times = sorted({time for points in waves.values() for time, _ in points} | {end})
    return times, waves


def wave_text(times, waves, names):
    lines = [" ".join(["time", *names])]
    for moment in times:
        lines.append(" ".join(f"{value:.12g}" for value in [moment, *(at(waves[name], moment) for name in names)]))
    return "\n".join(lines) + "\n"


SHARED_CHARGES = {"clock": -1e-12, "data": -0.1e-12, "generator": -3e-12, "latch": -0.5e-12, "load": 0.2e-12}


class FakeNgspice:
    """Stands in for spice.run: writes ideal waveforms and a log for the deck it is given."""

    def __init__(self, wrong=None, drop=None, write=WRITE, fail=None):
        self.wrong = wrong or {}
        self.drop = drop
        self.write = write
        self.fail = fail
        self.decks = {}

    def __call__(self, text, folder):
        title = text.splitlines()[0]
        if self.fail and self.fail in title:
            raise SpiceError(f"ngspice exited with 1 in {folder}: Error: singular matrix")
        found = re.search(r"driving (\d+) ", title)
        latches = int(found.group(1)) if found else 0
        self.decks[latches] = text
        if latches:
            run, bits = energy.shared_run(latches), energy.sequences(latches)
            names = energy.wave_names(latches)
            values = {f"charge_{supply}": SHARED_CHARGES[supply] * latches for supply in energy.SUPPLIES}
            values["charge_clock"] = SHARED_CHARGES["clock"]
            values.update({f"charge_load_{index}": SHARED_CHARGES["load"] for index in range(latches)})
            values.update(levels(bits, wrong=self.wrong.get(latches)))
            times, waves = fake_waves(run, bits, self.write)
        else:
            run, stored = energy.detff_run(), paper.stored_bits()
            names = ["v(clk)", "v(d)", "v(q)"]
            values = {"charge_clock": -1e-12, "charge_data": -0.1e-12, "charge_cell": -4e-12, "charge_load": 0.2e-12}
            values.update({f"level_{bit}": VDD * level for bit, level in enumerate(stored)})
            times, waves = fake_waves(run, [stored])
            waves["v(d)"], waves["v(q)"] = waves["v(d_0)"], waves["v(q_0)"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / energy.WAVES).write_text(wave_text(times, waves, names))
        lines = [f"{name:<20}=  {value:.6e}" for name, value in values.items() if name != self.drop]
        return "\n".join(lines) + "\n"


def decks(corner, extracted):
    make = lambda title, body, control: f"* {title}\n{body}\n.control\n{control}\n.endc\n.end\n"
    return make, make


@pytest.fixture
def fake(monkeypatch):
    def install(**options):
        ngspice = FakeNgspice(**options)
        monkeypatch.setattr(spice, "run", ngspice)
        monkeypatch.setattr(energy, "deck_makers", decks)
        return ngspice
    return install


def test_simulate_reads_a_shared_run(fake, tmp_path):
    fake()
    result = energy.simulate(energy.shared_run(2), TT, tmp_path / "shared_2", decks(TT, None)[0])
    assert result.errors == [0, 0] and result.late == 0 and not result.misses
    assert result.width == pytest.approx(PULSE_END - PULSE_START, abs=1e-12)
    assert result.delay == pytest.approx(WRITE, abs=1e-12)
    stored = 2 * 64
    assert result.energy["clock"] == close(1e-12 * VDD / stored)
    assert result.energy["latch"] == close((1e-12 - 0.4e-12) * VDD / stored)
    assert result.total == close((1e-12 + 0.2e-12 + 6e-12 + 1e-12) * VDD / stored)


def test_simulate_counts_wrong_bits_of_each_latch(fake, tmp_path):
    fake(wrong={2: {"level_1_7": 0.5, "level_1_9": 0.4 * VDD}})
    result = energy.simulate(energy.shared_run(2), TT, tmp_path / "shared_2", decks(TT, None)[0])
    assert result.errors == [0, 2]
    assert [(index, bit) for index, bit, _ in result.misses] == [(1, 7), (1, 9)]


@pytest.mark.parametrize("name", ["charge_generator", "charge_load_1", "level_1_65"])
def test_simulate_refuses_a_missing_measurement(fake, tmp_path, name):
    fake(drop=name)
    with pytest.raises(SpiceError, match=f"missing measurement.*{name}"):
        energy.simulate(energy.shared_run(2), TT, tmp_path / "shared_2", decks(TT, None)[0])


def test_simulate_refuses_a_failed_measurement(monkeypatch, tmp_path):
    log = FakeNgspice()
    failed = lambda text, folder: log(text, folder) + (
        " meas tran charge_latch integ i(vlatch_supply) from=9.75e-09 to=2.6575e-07 failed!\n"
        "charge_latch = failed\n"
    )
    monkeypatch.setattr(spice, "run", failed)
    with pytest.raises(SpiceError, match="failed measurement.*charge_latch"):
        energy.simulate(energy.shared_run(1), TT, tmp_path / "shared_1", decks(TT, None)[0])


def test_simulate_refuses_missing_waveforms(monkeypatch, tmp_path):
    log = FakeNgspice()

    def no_waves(text, folder):
        output = log(text, folder)
        (folder / energy.WAVES).unlink()
        return output

    monkeypatch.setattr(spice, "run", no_waves)
    with pytest.raises(SpiceError, match="no waveforms"):
        energy.simulate(energy.shared_run(1), TT, tmp_path / "shared_1", decks(TT, None)[0])


def test_a_missing_pulse_is_refused():
    run = energy.shared_run(1)
    times, waves = fake_waves(run, energy.sequences(1), skip_pulse=5)
    pulse = [at(waves["v(p)"], moment) for moment in times]
    with pytest.raises(SpiceError, match="P makes no pulse"):
        energy.pulse_widths(run, times, pulse, 66, VDD)
    assert len(energy.pulse_widths(run, times, pulse, 5, VDD)) == 5


def test_a_write_after_the_read_is_late():
    run = energy.shared_run(1)
    stored = energy.sequences(1)[0]
    times, waves = fake_waves(run, [stored], write=run.slot / 2)
    clock = [at(waves["v(clk)"], moment) for moment in times]
    output = [at(waves["v(q_0)"], moment) for moment in times]
    delays, late = energy.write_delays(run, times, clock, output, stored, VDD)
    assert not delays
    assert late == paper.changes(stored)


# the study and its report

def test_study_runs_every_fanout_and_the_one_cell_flop(fake, tmp_path):
    ngspice = fake()
    figures = energy.study(TT, tmp_path, tmp_path, jobs=1, note=lambda text: None)
    assert sorted(ngspice.decks) == [0, 1, 2, 4]
    assert [result.latches for result in figures.shared] == [1, 2, 4]
    assert figures.split is figures.shared[0]
    assert figures.detff.total == close((1e-12 + 0.1e-12 + 4e-12) * VDD / 64)
    assert figures.difference == close(figures.split.total - figures.detff.total)
    assert ngspice.decks[4].count(f" {energy.LATCH}\n") == 4
    for name in ("shared_1", "shared_2", "shared_4", "detff"):
        assert (tmp_path / TT.name / name / energy.WAVES).is_file()


def test_split_is_the_run_of_one_latch_in_either_order():
    one = energy.Shared("shared_1", 1, 64, dict.fromkeys(energy.PARTS, 1e-15), [0], 4e-10, 5e-10, 0)
    four = energy.Shared("shared_4", 4, 64, dict.fromkeys(energy.PARTS, 2e-15), [0] * 4, 4e-10, 5e-10, 0)
    for shared in ([one, four], [four, one]):
        assert energy.Figures("tt", None, shared).split is one
    with pytest.raises(SpiceError, match="one latch"):
        energy.Figures("tt", None, [four]).split


def test_main_prints_the_table_and_writes_the_figures(fake, tmp_path, capsys):
    fake(wrong={4: {"level_2_30": 0.95}})
    out = tmp_path / "energy"
    assert energy.main(["--runs", str(tmp_path / "runs"), "--out", str(out), "--jobs", "2"]) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert "no wire between generator and latches" in lines[0]
    assert "N x 64" in lines[0]
    rows = {line.split()[0]: line.split() for line in lines[2:5]}
    assert sorted(rows) == ["1", "2", "4"]
    assert rows["4"][-5:] == ["1", "(0", "0", "1", "0)"]
    assert rows["2"][-3:] == ["0", "(0", "0)"]
    assert float(rows["2"][1]) == pytest.approx((1e-12 + 0.2e-12 + 6e-12 + 1e-12) * VDD / 128 * 1e15, abs=0.01)
    assert any(line.strip().startswith("difference") for line in lines)
    assert "shared_4 latch 2 stored bit 30 reads 0.950 V" in captured.err

    data = json.loads((out / "tt_025C_1v80.json").read_text())
    assert data["split"]["run"] == "shared_1"
    assert [item["latches"] for item in data["shared"]] == [1, 2, 4]
    assert data["shared"][2]["errors"] == [0, 0, 1, 0]
    assert data["split"]["difference"] == close(data["split"]["total"] - data["split"]["detff"]["total"])


def test_main_exits_non_zero_on_a_failed_run(fake, tmp_path, capsys):
    fake(fail="driving 2 ")
    assert energy.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out"), "--jobs", "1"]) == 1
    assert "energy study failed: ngspice exited with 1" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_main_exits_non_zero_on_a_missing_measurement(fake, tmp_path, capsys):
    fake(drop="charge_cell")
    assert energy.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out"), "--jobs", "1"]) == 1
    assert "missing measurement(s): charge_cell" in capsys.readouterr().err


def test_missing_extracted_netlist_is_refused(tmp_path):
    for name in energy.CELLS[:-1]:
        (tmp_path / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")
    with pytest.raises(SpiceError, match=f"no extracted netlist at .*{paper.FLOP}.spice"):
        energy.deck_makers(TT, tmp_path)


def test_jobs_below_one_are_refused():
    with pytest.raises(SystemExit):
        energy.main(["--jobs", "0"])
