"""Characteriser tests"""

import hashlib
import json
from pathlib import Path

import pytest

from wanderbits import characterise as ch
from wanderbits import spice
from wanderbits.characterise import CharacteriseError
from wanderbits.spice import CORNERS

TT = CORNERS["tt_025C_1v80"]
VDD = TT.vdd


def runs_of(cell, part):
    return ch.plan(ch.CELLS[cell], part, VDD)


def edge_values(run, delay=50e-12, slew=30e-12, final=None, energy=10e-15):
    """Measurements of one edge run with the given delay, 20-80% slew and supply energy."""
    meta = run.meta
    rising = meta["direction"] == "rise"
    half = meta["start"] + ch.DELAY_THRESHOLD * meta["ramp"] + delay
    low, high = (half - slew / 2, half + slew / 2) if rising else (half + slew / 2, half - slew / 2)
    load_energy = meta["load"] * VDD ** 2 if rising else 0
    return {
        f"{run.key}_half": half,
        f"{run.key}_low": low,
        f"{run.key}_high": high,
        f"{run.key}_charge": -(energy + load_energy) / VDD,
        f"{run.key}_final": (VDD if rising else 0) if final is None else final,
    }


def bisection(run, needed):
    """The points of a search as the control section runs it, for a cell that passes from `needed` up."""
    low, high = run.meta["span"]
    values = {}
    for step in range(ch.SEARCH_STEPS + 2):
        middle = {0: high, 1: low}.get(step, (low + high) / 2)
        passed = middle >= needed
        values[f"{run.key}_offset_{step}"] = middle * 1e12
        values[f"{run.key}_pass_{step}"] = 1.0 if passed else 0.0
        if step >= 1:
            high, low = (middle, low) if passed else (high, middle)
    return values


# settled outputs and the edge reader

@pytest.mark.parametrize("value", [0, 1])
def test_characterise_settled_just_inside_and_outside(value):
    inside = (1 - ch.SETTLED) * VDD + 1e-6 if value else ch.SETTLED * VDD - 1e-6
    outside = (1 - ch.SETTLED) * VDD - 1e-6 if value else ch.SETTLED * VDD + 1e-6
    assert ch.settled(inside, VDD, value)
    assert not ch.settled(outside, VDD, value)


def test_characterise_edge_reads_delay_slew_and_energy():
    run = next(run for run in runs_of("wb_inv_1", "arcs") if run.kind == "edge" and run.meta["direction"] == "rise")
    delay, slew, energy = ch.read_edge(run, edge_values(run, delay=42e-12, slew=25e-12, energy=7e-15))
    assert delay == pytest.approx(42e-12, abs=1e-16)
    assert slew == pytest.approx(25e-12, abs=1e-16)
    assert energy == pytest.approx(7e-15, rel=1e-9)


def test_characterise_edge_fails_when_output_ends_short_of_rail():
    run = next(run for run in runs_of("wb_inv_1", "arcs") if run.kind == "edge" and run.meta["direction"] == "rise")
    values = edge_values(run, final=(1 - ch.SETTLED) * VDD - 1e-3)
    with pytest.raises(CharacteriseError, match="ends at"):
        ch.read_edge(run, values)


def test_characterise_edge_fails_on_slew_crossings_out_of_order():
    run = next(run for run in runs_of("wb_inv_1", "arcs") if run.kind == "edge" and run.meta["direction"] == "fall")
    values = edge_values(run)
    values[f"{run.key}_low"], values[f"{run.key}_high"] = values[f"{run.key}_high"], values[f"{run.key}_low"]
    with pytest.raises(CharacteriseError, match="out of order"):
        ch.read_edge(run, values)


def test_characterise_edge_fails_on_missing_measurement():
    run = next(run for run in runs_of("wb_inv_1", "arcs") if run.kind == "edge")
    values = edge_values(run)
    del values[f"{run.key}_high"]
    with pytest.raises(CharacteriseError, match="missing"):
        ch.read_edge(run, values)


# leakage

def test_characterise_leakage_refuses_current_into_the_supply():
    run = next(run for run in runs_of("wb_inv_1", "arcs") if run.kind == "leakage")
    output = VDD if run.meta["output"] else 0
    power = ch.read_leakage(run, {f"{run.key}_current": -1e-12, f"{run.key}_final": output})
    assert power == pytest.approx(VDD * 1e-12)
    with pytest.raises(CharacteriseError, match="returns"):
        ch.read_leakage(run, {f"{run.key}_current": 1e-12, f"{run.key}_final": output})


@pytest.mark.parametrize("power", [4.6e-17, -1.25e-17])
def test_characterise_leakage_below_the_resolution_is_its_bound(power):
    [run] = runs_of("wb_tielo_1", "leakage")
    values = {f"{run.key}_current": -power / VDD, f"{run.key}_final": 0.0}
    assert ch.read_leakage(run, values) == ch.LEAKAGE_RESOLUTION


def test_characterise_leakage_just_past_the_resolution():
    [run] = runs_of("wb_tiehi_1", "leakage")
    above = 1.01 * ch.LEAKAGE_RESOLUTION
    assert ch.read_leakage(run, {f"{run.key}_current": -above / VDD, f"{run.key}_final": VDD}) == pytest.approx(above)
    with pytest.raises(ch.CharacteriseError, match="returns"):
        ch.read_leakage(run, {f"{run.key}_current": above / VDD, f"{run.key}_final": VDD})


def test_characterise_leakage_holds_the_storage_node_opposite_q():
    for run in runs_of("wb_detff_1", "arcs"):
        if run.kind == "leakage":
            assert run.params["hold"] == 1
            assert run.params["held"] == 1 - run.meta["output"]
            assert ("&Q" in run.meta["state"]) == (run.meta["output"] == 1)


def test_characterise_leakage_of_an_open_latch_holds_nothing():
    runs = [run for run in runs_of("wb_pulselatch_1", "arcs") if run.kind == "leakage"]
    assert {run.params.get("hold", 0) for run in runs if "&P&" in run.meta["state"]} == {0}
    assert {run.params.get("hold", 0) for run in runs if "&!P&" in run.meta["state"]} == {1}


# constraint search

@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("share", [0.1, 0.5, 0.6173, 0.9])
def test_characterise_search_finds_least_passing(kind, share):
    run = next(run for run in runs_of("wb_pulselatch_1", "constraints") if run.meta["constraint"].startswith(kind))
    low, high = run.meta["span"]
    needed = low + share * (high - low)
    found = ch.read_search(run, bisection(run, needed))
    assert needed <= found < needed + (high - low) / 2 ** ch.SEARCH_STEPS + ch.ROUNDING


def test_characterise_search_spans_suit_the_constraint():
    for cell, parts, kind in (("wb_detff_1", ("setup_fall", "hold_fall"), "flop"),
                              ("wb_pulselatch_1", ("constraints",), "latch")):
        for part in parts:
            for run in runs_of(cell, part):
                expected = ch.SEARCH_RANGES[f"{kind} {run.meta['constraint'].split('_')[0]}"]
                assert tuple(run.meta["span"]) == expected


def test_characterise_search_order_of_points_does_not_matter():
    points = [(1e-9, True), (-1e-9, False), (0.0, True), (-0.5e-9, False)]
    span, steps = (-1e-9, 1e-9), 2
    assert ch.least_passing(points, span, steps) == 0.0
    shuffled = points[:2] + points[2:][::-1]
    assert ch.least_passing(shuffled, span, steps) == 0.0


def test_characterise_search_refuses_a_gap_just_past_resolution():
    span, steps = (-1e-9, 1e-9), 2
    step = (span[1] - span[0]) / 2 ** steps
    closed = [(1e-9, True), (-1e-9, False), (0.0, True), (-step, False)]
    assert ch.least_passing(closed, span, steps) == 0.0
    wide = [(1e-9, True), (-1e-9, False), (0.0, True), (-step + 2 * ch.ROUNDING, False)][:3]
    with pytest.raises(CharacteriseError, match="did not close"):
        ch.least_passing(wide, span, steps)


def test_characterise_search_refuses_non_monotonic_points():
    points = [(1e-9, True), (-1e-9, False), (0.0, False), (-0.5e-9, True)]
    with pytest.raises(CharacteriseError, match="but fails"):
        ch.least_passing(points, (-1e-9, 1e-9), 2)


@pytest.mark.parametrize("points, match", [
    ([(1e-9, False), (-1e-9, False)], "fails even"),
    ([(1e-9, True), (-1e-9, True)], "passes even"),
    ([(0.5e-9, True), (-1e-9, False)], "ends of its range"),
])
def test_characterise_search_refuses_a_bad_bracket(points, match):
    with pytest.raises(CharacteriseError, match=match):
        ch.least_passing(points, (-1e-9, 1e-9), 2)


def test_characterise_search_refuses_a_garbled_pass():
    run = next(run for run in runs_of("wb_pulselatch_1", "constraints") if run.kind == "search")
    values = bisection(run, 0.1e-9)
    values[f"{run.key}_pass_3"] = 0.5
    with pytest.raises(CharacteriseError, match="not a pass or a fail"):
        ch.read_search(run, values)


def test_characterise_hold_is_named_by_the_leaving_transition():
    for run in runs_of("wb_detff_1", "hold_rise"):
        if run.meta["constraint"] == "hold_rising":
            value = run.params["d_v1"]
            assert run.meta["direction"] == ("fall" if value == 1 else "rise")
            assert run.params["d_v2"] == 1 - value


# stimulus

def test_characterise_waveform_refuses_overlapping_events():
    assert ch.waveform("a", 0, [(1e-9, 0.1e-9, 1), (1.1e-9 + 1e-15, 0.1e-9, 0)], 3e-9)["a_t2"] > 1.1e-9
    with pytest.raises(CharacteriseError, match="overlap"):
        ch.waveform("a", 0, [(1e-9, 0.1e-9, 1), (1.1e-9 - 1e-15, 0.1e-9, 0)], 3e-9)


def test_characterise_ramp_spans_the_slew_thresholds():
    assert ch.ramp(60e-12) * (ch.SLEW_UPPER - ch.SLEW_LOWER) == pytest.approx(60e-12)


def test_characterise_plans_have_unique_keys():
    for name, cell in ch.CELLS.items():
        for part in cell.parts:
            keys = [run.key for run in ch.plan(cell, part, VDD)]
            assert len(keys) == len(set(keys)), f"{name} {part}"


# whole results

def test_characterise_results_refuse_a_missing_point():
    cell = ch.CELLS["wb_inv_1"]
    runs = [run for run in ch.plan(cell, "arcs", VDD) if run.kind == "edge"]
    values = {}
    for run in runs:
        values.update(edge_values(run))
    result = ch.results(cell, "arcs", runs, values)
    assert len(result["tables"]["Y:A:combinational"]["cell_rise"]) == len(ch.SLEWS)
    with pytest.raises(CharacteriseError, match="missing"):
        ch.results(cell, "arcs", runs[:-1] + [runs[-1]], {key: value for key, value in values.items()
                                                          if not key.startswith(runs[-1].key)})


def test_characterise_garbled_ngspice_output_fails(tmp_path):
    text = "y_rise_0_0_half = 1.2e-9\ny_rise_0_0_low = garbage\n"
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.read(text)


def test_characterise_unknown_cell_part_or_corner_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no characterisation plan"):
        ch.characterise("nokit_inv_1", "arcs", "tt_025C_1v80", tmp_path, tmp_path)
    with pytest.raises(CharacteriseError, match="no part"):
        ch.characterise("wb_inv_1", "constraints", "tt_025C_1v80", tmp_path, tmp_path)
    with pytest.raises(CharacteriseError, match="unknown corner"):
        ch.characterise("wb_inv_1", "arcs", "nokit_corner", tmp_path, tmp_path)
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        ch.characterise("wb_inv_1", "arcs", "tt_025C_1v80", tmp_path, tmp_path)


def test_characterise_every_run_sets_the_holding_switch():
    cell = ch.CELLS["wb_pulselatch_1"]
    runs = ch.switched(cell, ch.plan(cell, "arcs", VDD))
    opened = [run for run in runs if run.kind != "leakage" or "&P&" in run.meta["state"]]
    closed = [run for run in runs if run.kind == "leakage" and "&!P&" in run.meta["state"]]
    assert opened and all(run.params["hold"] == 0 for run in opened)
    assert closed and all(run.params["hold"] == 1 for run in closed)


def test_characterise_searches_load_the_output_with_the_constraint_load():
    for cell, part in (("wb_pulselatch_1", "constraints"), ("wb_detff_1", "hold_fall")):
        loads = {run.params["load"] for run in runs_of(cell, part)}
        assert loads == {ch.CONSTRAINT_LOAD * 1e-12}


# one-input gates and ties

@pytest.mark.parametrize("name, inverting", [("wb_inv_4", True), ("wb_buf_1", False), ("wb_buf_4", False)])
def test_characterise_gate_edges_follow_the_sense(name, inverting):
    cell = ch.CELLS[name]
    for run in runs_of(name, "arcs"):
        if run.kind != "edge":
            continue
        rising_output = run.meta["direction"] == "rise"
        # the input starts at the level from which it moves to give this output edge
        assert run.params["a_v0"] == (1 if rising_output == inverting else 0)
        assert run.params["a_v1"] == 1 - run.params["a_v0"]
        assert run.meta["table"] == f"{cell.output}:A:combinational"


def test_characterise_loads_grow_with_drive():
    assert ch.CELLS["wb_inv_1"].loads == ch.LOADS
    assert ch.CELLS["wb_inv_4"].loads == tuple(round(4 * load, 6) for load in ch.LOADS)
    assert max(ch.CELLS["wb_buf_4"].loads) == pytest.approx(0.24)
    loads = {run.meta["load"] for run in runs_of("wb_inv_2", "arcs") if run.kind == "edge"}
    assert max(loads) == pytest.approx(0.12e-12)


@pytest.mark.parametrize("name, level", [("wb_tiehi_1", 1), ("wb_tielo_1", 0)])
def test_characterise_tie_leakage_at_its_constant(name, level):
    [run] = runs_of(name, "leakage")
    assert run.kind == "leakage" and run.meta["output"] == level and run.meta["state"] == ""


# the kit's flip-flop beside wb_detff_1

KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"
CASES = Path(__file__).resolve().parent / "cases"


def kit_runs(part):
    return ch.plan(ch.KIT[KIT_FLOP], part, VDD)


def test_characterise_detff_plans_are_unchanged():
    # written from the plans before the kit's flip-flop joined the characteriser
    expected = json.loads((CASES / "characterise_detff_plans.json").read_text())
    cell = ch.CELLS["wb_detff_1"]
    assert set(expected) == set(cell.parts)
    for part in cell.parts:
        runs = ch.switched(cell, ch.plan(cell, part, VDD))
        control = "\n".join(line for run in runs for line in run.control())
        print(part, len(runs), "runs")
        assert [run.key for run in runs] == expected[part]["keys"]
        assert hashlib.sha256(control.encode()).hexdigest() == expected[part]["control_sha256"]


def test_characterise_kit_flop_takes_the_rising_edge_only():
    cell = ch.KIT[KIT_FLOP]
    assert cell.parts == ("setup_rise", "hold_rise", "leakage")
    for part in ("setup_fall", "hold_fall", "arcs"):
        with pytest.raises(CharacteriseError, match="no plan"):
            kit_runs(part)
    for part in ("setup_rise", "hold_rise"):
        ours, kit = runs_of("wb_detff_1", part), kit_runs(part)
        assert [run.key for run in kit] == [run.key for run in ours]
        assert [run.meta["index"] for run in kit] == [run.meta["index"] for run in ours]
        assert {run.meta["constraint"] for run in kit} == {part.replace("_rise", "_rising")}
        assert {(run.params["clk_v0"], run.params["clk_v3"]) for run in kit} == {(0, 1)}
        assert len(kit) == 18

    # setup is searched as wb_detff_1's; hold over a range of the same width, moved down
    assert [run.control() for run in kit_runs("setup_rise")] == [run.control() for run in runs_of("wb_detff_1",
                                                                                                   "setup_rise")]
    low, high = ch.SEARCH_RANGES["flop hold"]
    spans = {tuple(run.meta["span"]) for run in kit_runs("hold_rise")}
    assert spans == {ch.KIT_SEARCH_RANGES[f"{KIT_FLOP} hold"]}
    [(kit_low, kit_high)] = spans
    assert kit_low < low and kit_high - kit_low == pytest.approx(high - low)


def test_characterise_kit_flop_leakage_names_each_state():
    runs = kit_runs("leakage")
    ours = [run for run in runs_of("wb_detff_1", "arcs") if run.kind == "leakage"]
    assert [run.key for run in runs] == [run.key for run in ours]
    assert len({run.meta["state"] for run in runs}) == 8
    for run in runs:
        state = run.meta["state"].split("&")
        assert run.kind == "leakage" and "hold" not in run.params
        assert run.params["stored"] == run.meta["output"]
        # the master holds Q while CLK is high and passes D while it is low
        assert run.params["master"] == (run.params["stored"] if run.params["clk_v0"] else run.params["d_v0"])
        assert state[2] == ("Q" if run.meta["output"] else "!Q")
        assert state[0] == ("CLK" if run.params["clk_v0"] else "!CLK")
        assert state[1] == ("D" if run.params["d_v0"] else "!D")


def test_characterise_kit_flop_steers_both_latches_only_in_leakage_runs():
    cell = ch.KIT[KIT_FLOP]
    text = ch.body(cell, "dfxtp.spice", "leakage")
    assert (".nodeset v(xdut.a_1059_315)={(1 - stored)*vdd} v(xdut.a_466_413)={(1 - master)*vdd} "
            "v(xdut.a_634_159)={master*vdd} v(xdut.a_891_413)={stored*vdd}") in text
    assert " master=0 stored=0" in text
    for part in ("setup_rise", "hold_rise"):
        assert "nodeset" not in ch.body(cell, "dfxtp.spice", part)
    assert "nodeset" not in ch.body(ch.CELLS["wb_detff_1"], "detff.spice", "leakage")


def test_characterise_kit_flop_refuses_a_netlist_without_the_steered_nodes(tmp_path):
    netlist = tmp_path / f"{KIT_FLOP}.spice"
    netlist.write_text(f".subckt {KIT_FLOP} CLK D VGND VNB VPB VPWR Q\nX0 Q a_1059_315 VGND VNB nfet\n"
                       "X1 a_634_159 a_466_413 VGND VNB nfet\nX2 a_891_4130 a_1059_315 VGND VNB nfet\n.ends\n")
    with pytest.raises(CharacteriseError, match="has no node a_891_413 to steer"):
        ch.deck(ch.KIT[KIT_FLOP], "leakage", TT, netlist)


def test_characterise_kit_flop_reads_its_leakage_log():
    # the operating points that ngspice printed for the leakage part at tt_025C_1v80
    cell = ch.KIT[KIT_FLOP]
    runs = kit_runs("leakage")
    values = spice.read((CASES / "characterise_dfxtp_leakage_stdout.txt").read_text())
    result = ch.results(cell, "leakage", runs, values)
    print(result["leakage"])
    assert set(result["leakage"]) == {run.meta["state"] for run in runs}
    assert all(0.001 < value < 0.1 for value in result["leakage"].values())  # nW


@pytest.mark.parametrize("stored", [0, 1])
def test_characterise_kit_flop_refuses_a_state_that_lost_q(stored):
    run = next(run for run in kit_runs("leakage") if run.meta["output"] == stored)
    kept = VDD if stored else 0.0
    assert ch.read_leakage(run, {f"{run.key}_current": -1e-11, f"{run.key}_final": kept}) > 0
    with pytest.raises(CharacteriseError, match="ends at"):
        ch.read_leakage(run, {f"{run.key}_current": -1e-11, f"{run.key}_final": VDD - kept})


# race cells: arcs from the logic, side states and shared energy

def test_characterise_race_stage_arcs_come_from_its_logic():
    arcs = {(output, related, sense, when) for output, related, sense, when, *_ in ch.logic_arcs(ch.CELLS["wb_racestage_1"])}
    print(f"{len(arcs)} arcs of the race stage")
    assert arcs == {
        ("YT", "T", "negative_unate", "!C"), ("YT", "B", "negative_unate", "C"),
        ("YB", "B", "negative_unate", "!C"), ("YB", "T", "negative_unate", "C"),
        ("YT", "C", "positive_unate", "T&!B"), ("YT", "C", "negative_unate", "!T&B"),
        ("YB", "C", "positive_unate", "!T&B"), ("YB", "C", "negative_unate", "T&!B"),
    }


def test_characterise_launch_arcs_have_no_condition():
    arcs = [(output, related, sense, when) for output, related, sense, when, *_ in ch.logic_arcs(ch.CELLS["wb_launch_1"])]
    assert arcs == [("XT", "A", "positive_unate", ""), ("XB", "A", "positive_unate", "")]


def test_characterise_when_refuses_side_states_that_are_no_condition():
    assert ch.when([(0, 1), (0, 0)], ["B", "C"]) == "!B"
    with pytest.raises(CharacteriseError, match="no single condition"):
        ch.when([(0, 1), (1, 0)], ["B", "C"])


def test_characterise_race_stage_runs_every_side_state():
    runs = [run for run in runs_of("wb_racestage_1", "arcs") if run.kind == "edge"]
    tables = {}
    for run in runs:
        tables.setdefault(run.meta["table"], set()).add(run.key.split("_")[3])
    print(f"{len(runs)} edge runs over {len(tables)} arcs")
    assert set(tables) == {"YT:T:combinational:negative_unate:!C", "YT:B:combinational:negative_unate:C",
                           "YB:B:combinational:negative_unate:!C", "YB:T:combinational:negative_unate:C"}
    assert all(len(states) == 2 for states in tables.values())
    assert len(runs) == 4 * 2 * 2 * len(ch.SLEWS) * len(ch.LOADS)


@pytest.mark.parametrize("slower", [0, 1])
def test_characterise_side_states_keep_the_slower(slower):
    runs = [run for run in runs_of("wb_racestage_1", "arcs") if run.kind == "edge"
            and run.meta["table"] == "YT:T:combinational:negative_unate:!C"]
    values = {}
    for run in runs:
        side = run.key.split("_")[3]
        late = (side == "00") == bool(slower)
        values.update(edge_values(run, delay=60e-12 if late else 50e-12))
    result = ch.results(ch.CELLS["wb_racestage_1"], "arcs", runs, values)
    table = result["tables"]["YT:T:combinational:negative_unate:!C"]
    assert table["when"] == "!C" and table["sense"] == "negative_unate"
    assert all(abs(value - 0.06) < 1e-9 for row in table["cell_rise"] for value in row)


def test_characterise_outputs_that_switch_together_share_the_energy():
    [run] = [run for run in runs_of("wb_racestage_1", "select")
             if run.key == "yt_c_rise_10_0_0"]
    assert run.meta["switching"] == 2 and run.meta["rising"] == 1
    loads = run.meta["load"] * VDD ** 2
    values = edge_values(run, energy=10e-15)
    # two outputs switch, one of them rising: the supply gives 10 fJ and one load's charge
    values[f"{run.key}_charge"] = -(10e-15 + loads) / VDD
    _, _, energy = ch.read_edge(run, values)
    assert abs(energy - 5e-15) < 1e-20


def test_characterise_arbiter_pins_keep_both_nand_outputs_still():
    runs = [run for run in runs_of("wb_pufbit_1", "arcs") if run.kind == "pin"]
    kept = {run.meta["pin"]: run.meta["output"] for run in runs}
    assert kept == {"T": 0, "B": 1}


def test_characterise_arbiter_leakage_steers_the_held_decision():
    runs = runs_of("wb_pufbit_1", "leakage")
    states = {run.meta["state"]: (run.params["stored"], run.meta["output"]) for run in runs}
    assert states["B&T&R"] == (1, 1) and states["B&T&!R"] == (0, 0)
    assert len(states) == 5


def test_characterise_arbiter_refuses_a_netlist_without_its_nand_outputs(tmp_path):
    netlist = tmp_path / "wb_pufbit_1.spice"
    netlist.write_text(".subckt wb_pufbit_1 B T VGND VNB VPB VPWR R\n.ends\n")
    with pytest.raises(CharacteriseError, match="no node nb, nt"):
        ch.deck(ch.CELLS["wb_pufbit_1"], "leakage", TT, netlist)


def test_characterise_arbiter_constraints_race_t_against_b_rising():
    runs = runs_of("wb_pufbit_1", "constraints")
    assert {run.meta["constraint"] for run in runs} == {"setup_rising", "hold_rising"}
    assert {run.meta["direction"] for run in runs} == {"rise"}
    values = {}
    for run in runs:
        values.update(bisection(run, 5e-12 if run.meta["constraint"] == "setup_rising" else -3e-12))
    result = ch.results(ch.CELLS["wb_pufbit_1"], "constraints", runs, values)
    setup = result["constraints"]["setup_rising"]
    assert setup["related"] == "B" and setup["index_2"] == list(ch.constraint_slews(ch.CELLS["wb_pufbit_1"], "T"))
    assert "fall_constraint" not in setup
    assert all(abs(value * 1e-9 - 5e-12) < 2e-12 for row in setup["rise_constraint"] for value in row)


# pulse generator

def pulse_values(run, start=(120e-12, 20e-12), end=(500e-12, 70e-12), lag=40e-12, finals=(0.0, VDD)):
    """Measurements of one pulse run: P starts and ends at (delay, 20-80% slew) from the edge's half way point,
    and PB moves `lag` after each end of P, with a slew 10 ps shorter."""
    meta = run.meta
    edge = meta["start"] + ch.DELAY_THRESHOLD * meta["ramp"]
    values = {}
    for output, shift, shorter, directions in (("p", 0, 0, ("rise", "fall")), ("pb", lag, 10e-12, ("fall", "rise"))):
        for (delay, slew), direction in zip((start, end), directions):
            half = edge + delay + shift
            slew -= shorter
            low, high = (half - slew / 2, half + slew / 2) if direction == "rise" else (half + slew / 2, half - slew / 2)
            values.update({f"{run.key}_{output}_{direction}_half": half, f"{run.key}_{output}_{direction}_low": low,
                           f"{run.key}_{output}_{direction}_high": high})
    values.update({f"{run.key}_p_final": finals[0], f"{run.key}_pb_final": finals[1]})
    return values


def test_characterise_generator_arcs_cover_the_grid_on_both_edges():
    cell = ch.CELLS["wb_pulsegen_1"]
    runs = runs_of("wb_pulsegen_1", "arcs")
    assert len(runs) == len(cell.slews["CLK"]) * len(cell.loads) * 2
    assert {run.meta["kind"] for run in runs} == {"rising_edge", "falling_edge"}
    assert sorted({run.params["load"] for run in runs}) == pytest.approx([load * 1e-12 for load in cell.loads])
    assert max(cell.loads) == 0.0025


def test_characterise_generator_loads_p_and_pb_alike():
    run = runs_of("wb_pulsegen_1", "arcs")[0]
    text = ch.body(ch.CELLS["wb_pulsegen_1"], "cell.spice", "arcs")
    assert "Xdut clk 0 0 vpwr vpwr out out_pb wb_pulsegen_1" in text
    assert "Cload out 0 {load}" in text and "Cload_pb out_pb 0 {load}" in text
    assert any("v(out_pb)" in line for line in run.lines)


def test_characterise_pulse_reads_both_ends_of_p_and_pb():
    run = runs_of("wb_pulsegen_1", "arcs")[0]
    ends = ch.read_pulse(run, pulse_values(run))
    assert ends[("P", "rise")] == pytest.approx((120e-12, 20e-12), abs=1e-16)
    assert ends[("P", "fall")] == pytest.approx((500e-12, 70e-12), abs=1e-16)
    assert ends[("PB", "fall")] == pytest.approx((160e-12, 10e-12), abs=1e-16)
    assert ends[("PB", "rise")] == pytest.approx((540e-12, 60e-12), abs=1e-16)


@pytest.mark.parametrize("finals", [(ch.SETTLED * VDD + 1e-3, VDD), (0.0, (1 - ch.SETTLED) * VDD - 1e-3)])
def test_characterise_pulse_fails_when_an_output_does_not_come_back(finals):
    run = runs_of("wb_pulsegen_1", "arcs")[0]
    with pytest.raises(CharacteriseError, match="ends at"):
        ch.read_pulse(run, pulse_values(run, finals=finals))
    inside = (ch.SETTLED * VDD - 1e-3, (1 - ch.SETTLED) * VDD + 1e-3)
    ch.read_pulse(run, pulse_values(run, finals=inside))


@pytest.mark.parametrize("name", ["p_fall_high", "pb_rise_low"])
def test_characterise_pulse_fails_on_crossings_out_of_order(name):
    run = runs_of("wb_pulsegen_1", "arcs")[0]
    values = pulse_values(run)
    values[f"{run.key}_{name}"] = run.meta["start"]
    with pytest.raises(CharacteriseError, match="no single whole pulse"):
        ch.read_pulse(run, values)


def test_characterise_pulse_fails_on_a_missing_measurement():
    run = runs_of("wb_pulsegen_1", "arcs")[0]
    values = pulse_values(run)
    del values[f"{run.key}_pb_fall_half"]
    with pytest.raises(CharacteriseError, match="missing"):
        ch.read_pulse(run, values)


def test_characterise_generator_tables_name_the_edge_and_each_end():
    cell = ch.CELLS["wb_pulsegen_1"]
    runs = runs_of("wb_pulsegen_1", "arcs")
    values = {}
    for run in runs:
        late = 100e-12 if run.meta["kind"] == "falling_edge" else 0
        values.update(pulse_values(run, start=(120e-12 + late, 20e-12), end=(500e-12 + late, 70e-12)))
    tables = ch.results(cell, "arcs", runs, values)["tables"]
    assert set(tables) == {f"{output}:CLK:{kind}" for output in ("P", "PB") for kind in ("rising_edge", "falling_edge")}
    assert tables["P:CLK:falling_edge"]["cell_rise"][2][2] == pytest.approx(0.22)
    assert tables["PB:CLK:rising_edge"]["cell_fall"][0][4] == pytest.approx(0.16)
    assert tables["PB:CLK:rising_edge"]["cell_rise"][4][0] == pytest.approx(0.54)
    assert tables["P:CLK:rising_edge"]["index_2"] == list(ch.GENERATOR_LOADS)
