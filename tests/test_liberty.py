"""Liberty and timed Verilog writer tests"""

import json

import pytest

from wanderbits import build, characterise, liberty
from wanderbits.liberty import LibertyError
from wanderbits.spice import CORNERS

TT = CORNERS["tt_025C_1v80"]


def square(rows, columns, value):
    return [[value + 0.001 * (row * columns + column) for column in range(columns)] for row in range(rows)]


def timing(cell, related, kind, value):
    entry = {"related": related, "kind": kind, "index_1": list(cell.slews[related]),
             "index_2": list(cell.loads)}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        entry[name] = square(5, 5, value)
    return entry


def pin(cell, name):
    index = list(cell.slews.get(name, cell.slews[next(iter(cell.slews))]))
    return {"index": index, "rise_capacitance": [0.002] * 5, "fall_capacitance": [0.0021] * 5,
            "rise_power": [0.001] * 5, "fall_power": [0.002] * 5}


def pulse_tables(starts=(0.12, 0.24), ends=(0.5, 0.64), lag=0.04):
    """Pulse tables of the generator: P starts and ends as given on the (rising, falling) edge, PB `lag` later."""
    cell = characterise.CELLS["wb_pulsegen_1"]
    tables = {}
    for kind, start, end in zip(("rising_edge", "falling_edge"), starts, ends):
        for output, delays in (("P", {"cell_rise": start, "cell_fall": end}),
                               ("PB", {"cell_fall": start + lag, "cell_rise": end + lag})):
            entry = timing(cell, "CLK", kind, 0.05)
            entry.update({name: square(5, 5, value) for name, value in delays.items()})
            tables[f"{output}:CLK:{kind}"] = {key: value for key, value in entry.items() if "power" not in key}
    return tables


def constraint(cell, related, rise, fall):
    return {"related": related, "index_1": list(characterise.constraint_slews(cell, related)),
            "index_2": list(characterise.constraint_slews(cell, "D")),
            "rise_constraint": square(3, 3, rise), "fall_constraint": square(3, 3, fall)}


def results(name):
    """Result sections of one cell, as the characteriser writes them, with made-up figures."""
    cell = characterise.CELLS[name]
    tables, pins, constraints = {}, {}, {}
    if cell.sense:
        tables[f"{cell.output}:A:combinational"] = timing(cell, "A", "combinational", 0.05)
        pins["A"] = pin(cell, "A")
        leakage = {"A": 0.003, "!A": 0.001}
    elif cell.constant is not None:
        leakage = {"": 0.004}
    elif name == "wb_pulsegen_1":
        tables.update(pulse_tables())
        pins["CLK"] = pin(cell, "CLK")
        leakage = {"CLK": 0.02, "!CLK": 0.01}
    elif name == "wb_pulselatch_1":
        tables["Q:D:combinational"] = timing(cell, "D", "combinational", 0.1)
        tables["Q:P:rising_edge"] = timing(cell, "P", "rising_edge", 0.08)
        pins.update(D=pin(cell, "D"), P=pin(cell, "P"), PB=pin(cell, "PB"))
        constraints["setup_falling"] = constraint(cell, "P", 0.07, 0.1)
        constraints["hold_falling"] = constraint(cell, "P", -0.05, -0.08)
        leakage = {"!D&!P&!Q": 0.01, "D&P&Q": 0.02}
    elif cell.logic:
        for output, related, sense, when, *_ in characterise.logic_arcs(cell):
            tables[f"{output}:{related}:combinational:{sense}:{when}"] = timing(cell, related, "combinational", 0.1)
        pins.update({name: pin(cell, name) for name in cell.inputs})
        leakage = {"&".join(characterise.literal(name, 0) for name in sorted(cell.inputs)): 0.01}
    elif cell is characterise.ARBITER:
        tables["R:T:combinational:positive_unate:!B"] = timing(cell, "T", "combinational", 0.15)
        tables["R:T:clear:positive_unate:"] = {key: value for key, value in timing(cell, "T", "clear", 0.2).items()
                                                if not key.startswith(("cell_rise", "rise_"))}
        tables["R:B:falling_edge::T"] = {key: value for key, value in timing(cell, "B", "falling_edge", 0.25).items()
                                          if not key.startswith(("cell_fall", "fall_"))}
        pins.update(T=pin(cell, "T"), B=pin(cell, "B"))
        for kind, value in (("setup_rising", 0.01), ("hold_rising", 0.002)):
            constraints[kind] = {"related": "B", "index_1": list(characterise.constraint_slews(cell, "B")),
                                 "index_2": list(characterise.constraint_slews(cell, "T")),
                                 "rise_constraint": square(3, 3, value)}
        leakage = {"B&T&R": 0.01, "B&T&!R": 0.012}
    else:
        tables["Q:CLK:rise_edge"] = timing(cell, "CLK", "rising_edge", 0.2)
        tables["Q:CLK:fall_edge"] = timing(cell, "CLK", "falling_edge", 0.3)
        pins.update(CLK=pin(cell, "CLK"), D=pin(cell, "D"))
        for edge, shift in (("rising", 0.0), ("falling", 0.1)):
            constraints[f"setup_{edge}"] = constraint(cell, "CLK", -0.07 + shift, -0.02 + shift)
            constraints[f"hold_{edge}"] = constraint(cell, "CLK", 0.3 + shift, 0.25 + shift)
        leakage = {"CLK&D&Q": 0.02, "!CLK&!D&!Q": 0.01}
    return {"tables": tables, "pins": pins, "leakage": leakage, "constraints": constraints}


def write_results(folder, corner=TT.name, skip=()):
    for name, cell in characterise.CELLS.items():
        sections = results(name)
        for number, part in enumerate(cell.parts):
            if (name, part) in skip:
                continue
            # the first part carries every section, the others empty ones, as the merge allows
            data = sections if number == 0 else {key: {} for key in sections}
            data = dict(data, cell=name, part=part, corner=corner)
            path = folder / corner / f"{name}.{part}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data))


# reading results

def test_liberty_merges_the_parts_of_a_cell(tmp_path):
    write_results(tmp_path)
    merged = liberty.load_results(tmp_path, TT.name, "wb_detff_1")
    assert set(merged["constraints"]) == {"setup_rising", "hold_rising", "setup_falling", "hold_falling"}


def test_liberty_refuses_a_missing_part(tmp_path):
    write_results(tmp_path, skip={("wb_detff_1", "hold_fall")})
    with pytest.raises(LibertyError, match="no characterisation result"):
        liberty.load_results(tmp_path, TT.name, "wb_detff_1")


def test_liberty_refuses_a_result_of_another_corner(tmp_path):
    write_results(tmp_path)
    path = tmp_path / TT.name / "wb_inv_1.arcs.json"
    data = json.loads(path.read_text())
    path.write_text(json.dumps(dict(data, corner="ss_100C_1v60")))
    with pytest.raises(LibertyError, match="holds wb_inv_1 arcs at ss_100C_1v60"):
        liberty.load_results(tmp_path, TT.name, "wb_inv_1")


def test_liberty_refuses_garbled_or_incomplete_results(tmp_path):
    write_results(tmp_path)
    path = tmp_path / TT.name / "wb_inv_1.arcs.json"
    data = json.loads(path.read_text())
    del data["leakage"]
    path.write_text(json.dumps(data))
    with pytest.raises(LibertyError, match="no section leakage"):
        liberty.load_results(tmp_path, TT.name, "wb_inv_1")
    path.write_text('{"cell": "wb_inv_1", "tables": ')
    with pytest.raises(LibertyError, match="not readable"):
        liberty.load_results(tmp_path, TT.name, "wb_inv_1")


def test_liberty_size_needs_the_macro(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO wb_inv_1\n  CLASS CORE ;\n  SIZE 1.440 BY 3.330 ;\nEND wb_inv_1\n")
    assert liberty.size(path, "wb_inv_1") == (1.44, 3.33)
    with pytest.raises(LibertyError, match="no SIZE"):
        liberty.size(path, "wb_buf_1")


# the library

def test_liberty_library_holds_every_cell(tmp_path):
    write_results(tmp_path)
    text = liberty.library(TT, build.CELLS, tmp_path, build.ROOT / "lef")
    for name in build.CELLS:
        assert f'cell ("{name}")' in text
    assert text.count("{") == text.count("}")
    assert 'clocked_on_also : "!CLK";' in text
    assert 'timing_type : "falling_edge";' in text and 'timing_type : "hold_falling";' in text
    assert 'enable : "P";' in text


@pytest.mark.parametrize("name, function, sense", [("wb_inv_2", "!A", "negative_unate"),
                                                   ("wb_buf_4", "A", "positive_unate")])
def test_liberty_gate_function_and_sense(name, function, sense):
    cell = characterise.CELLS[name]
    text = "\n".join(liberty.cell_lines(name, 1.0, results(name), list(cell.ports)))
    assert f'pin ("{cell.output}")' in text
    assert f'function : "{function}";' in text and f'timing_sense : "{sense}";' in text


def test_liberty_tie_has_a_constant_and_no_state():
    text = "\n".join(liberty.cell_lines("wb_tielo_1", 1.0, results("wb_tielo_1"),
                                         list(characterise.CELLS["wb_tielo_1"].ports)))
    assert 'pin ("LO")' in text and 'function : "0";' in text
    assert "cell_leakage_power : 0.004000;" in text
    assert "when" not in text and "timing ()" not in text


def test_liberty_leakage_mean_of_states():
    lines = liberty.leakage_lines({"A": 0.003, "!A": 0.001})
    assert "cell_leakage_power : 0.002000;" in lines


def test_liberty_capacitance_takes_the_configured_slew():
    entry = {"rise_capacitance": [0.001, 0.002, 0.009], "fall_capacitance": [0.003, 0.004, 0.009]}
    lines = liberty.capacitance_lines(entry)
    assert f"rise_capacitance : {liberty.number(entry['rise_capacitance'][characterise.CAPACITANCE_SLEW])};" in lines


def test_liberty_clock_edges_are_averaged_for_power():
    cell = characterise.CELLS["wb_detff_1"]
    first, second = timing(cell, "CLK", "rising_edge", 0.2), timing(cell, "CLK", "falling_edge", 0.4)
    lines = liberty.output_power_lines([first, second])
    expected = liberty.number((first["rise_power"][0][0] + second["rise_power"][0][0]) / 2)
    assert any(line.strip().startswith(f'values("{expected}') for line in lines)


# timed Verilog

@pytest.mark.parametrize("rise, fall", [(0.1, 0.3), (0.3, 0.1)])
def test_liberty_specify_takes_the_larger_constraint(rise, fall):
    data = results("wb_pulselatch_1")
    data["constraints"]["setup_falling"] = constraint(characterise.CELLS["wb_pulselatch_1"], "P", rise, fall)
    text = "\n".join(liberty.specify("wb_pulselatch_1", data))
    largest = max(liberty.middle(square(3, 3, rise)), liberty.middle(square(3, 3, fall)))
    assert f"$setuphold(negedge P, D, {liberty.number(largest)}," in text


def test_liberty_specify_keeps_both_clock_edges_apart():
    text = "\n".join(liberty.specify("wb_detff_1", results("wb_detff_1")))
    rising = liberty.number(liberty.middle(square(5, 5, 0.2)))
    falling = liberty.number(liberty.middle(square(5, 5, 0.3)))
    assert f"(posedge CLK => (Q +: D)) = ({rising}, {rising});" in text
    assert f"(negedge CLK => (Q +: D)) = ({falling}, {falling});" in text


def test_liberty_timed_model_inserts_before_endmodule():
    model = (build.ROOT / "cells" / "wb_inv_1.v").read_text()
    text = liberty.timed_verilog("wb_inv_1", model, results("wb_inv_1"), TT.name)
    assert text.startswith("// Generated by wanderbits.liberty")
    assert text.index("specify") < text.index("endmodule")
    assert liberty.timed_verilog("wb_tap_1", "module wb_tap_1;\nendmodule\n", None, TT.name).count("specify") == 0
    with pytest.raises(LibertyError, match="2 endmodule"):
        liberty.timed_verilog("wb_inv_1", model + model, results("wb_inv_1"), TT.name)


def test_liberty_race_stage_arcs_carry_their_conditions():
    text = "\n".join(liberty.cell_lines("wb_racestage_1", 10.0, results("wb_racestage_1"),
                                       ["B", "C", "T", "VGND", "VNB", "VPB", "VPWR", "YB", "YT"]))
    print(text.count("timing ()"), "timing groups")
    assert text.count("timing ()") == 8
    assert 'function : "!((C&B)|(!C&T))";' in text and 'function : "!((C&T)|(!C&B))";' in text
    for when in ("!C", "C", "T&!B", "!T&B"):
        assert text.count(f'when : "{when}";') == 2


def test_liberty_arbiter_is_a_latch_with_a_clear_arc():
    text = "\n".join(liberty.cell_lines("wb_pufbit_1", 10.0, results("wb_pufbit_1"),
                                       ["B", "T", "VGND", "VNB", "VPB", "VPWR", "R"]))
    assert 'enable : "!B";' in text and 'data_in : "T";' in text and 'clear : "!T";' in text
    clear = text.split('timing_type : "clear";')[1].split("timing ()")[0]
    assert "cell_fall" in clear and "cell_rise" not in clear
    opening = text.split('timing_type : "falling_edge";')[1].split("timing ()")[0]
    assert "cell_rise" in opening and "cell_fall" not in opening
    t_pin = text.split('pin ("T")')[1].split('pin ("R")')[0]
    assert 'timing_type : "setup_rising";' in t_pin and 'timing_type : "hold_rising";' in t_pin
    assert "rise_constraint" in t_pin and "fall_constraint" not in t_pin


def test_liberty_refuses_an_arc_without_tables():
    entry = {"related": "T", "index_1": [0.1], "index_2": [0.01]}
    with pytest.raises(LibertyError, match="no table"):
        liberty.timing_lines(entry, "clear", "positive_unate")


# pulse generator

def generator_model():
    return (build.ROOT / "cells" / "wb_pulsegen_1.v").read_text()


def test_liberty_generator_times_both_ends_of_each_pulse():
    cell = characterise.CELLS["wb_pulsegen_1"]
    text = "\n".join(liberty.cell_lines("wb_pulsegen_1", 25.0, results("wb_pulsegen_1"), list(cell.ports)))
    for output in ("P", "PB"):
        body = text.split(f'pin ("{output}")')[1].split("pin (")[0]
        assert "function" not in body and "internal_power" not in body
        assert f"max_capacitance : {liberty.number(max(characterise.GENERATOR_LOADS))};" in body
        for kind in ("rising_edge", "falling_edge"):
            arc = body.split(f'timing_type : "{kind}";')[1].split("timing ()")[0]
            assert all(f'{table} ("delay_template")' in arc
                       for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    assert text.split('pin ("CLK")')[1].count("internal_power") == 1


def test_liberty_generator_specify_gives_start_and_end_of_each_pulse():
    text = "\n".join(liberty.specify("wb_pulsegen_1", results("wb_pulsegen_1")))
    middle = lambda value: liberty.number(liberty.middle(square(5, 5, value)))
    assert f"(posedge CLK => (P : CLK)) = ({middle(0.12)}, {middle(0.5)});" in text
    assert f"(negedge CLK => (P : CLK)) = ({middle(0.24)}, {middle(0.64)});" in text
    # PB falls first, and a path gives its rise before its fall
    assert f"(posedge CLK => (PB : CLK)) = ({middle(0.54)}, {middle(0.16)});" in text


@pytest.mark.parametrize("starts, ends, latest, earliest", [((0.12, 0.24), (0.5, 0.64), 0.28, 0.5),
                                                            ((0.3, 0.1), (0.7, 0.45), 0.34, 0.45)])
def test_liberty_generator_hold_lies_midway_between_the_last_start_and_the_first_end(starts, ends, latest, earliest):
    data = results("wb_pulsegen_1")
    data["tables"] = pulse_tables(starts, ends)
    hold = liberty.pulse_hold(data)
    shift = liberty.middle(square(5, 5, 0))
    assert hold == pytest.approx((latest + earliest) / 2 + shift)
    text = liberty.timed_verilog("wb_pulsegen_1", generator_model(), data, TT.name)
    assert f"parameter real HOLD = {liberty.number(hold)};" in text
    assert text.count("parameter real HOLD") == 1


def test_liberty_generator_hold_refuses_a_start_after_an_end():
    data = results("wb_pulsegen_1")
    data["tables"] = pulse_tables(starts=(0.12, 0.46), ends=(0.5, 0.64))
    with pytest.raises(LibertyError, match="starts a pulse at .* after one ends"):
        liberty.pulse_hold(data)


@pytest.mark.parametrize("times", [0, 2])
def test_liberty_generator_model_needs_one_hold(times):
    model = generator_model()
    line = next(line for line in model.splitlines() if "parameter real HOLD" in line)
    changed = model.replace(line, "\n".join([line] * times))
    with pytest.raises(LibertyError, match=f"has {times} HOLD parameters"):
        liberty.timed_verilog("wb_pulsegen_1", changed, results("wb_pulsegen_1"), TT.name)
