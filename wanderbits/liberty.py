"""Liberty and timed Verilog views from the characterisation results"""

import argparse
import json
import re
import sys
from pathlib import Path

from . import build, characterise, lef, spice

VIEWS = spice.ROOT / "build" / "views"
SUPPLIES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


class LibertyError(ValueError):
    pass


def number(value):
    return f"{value:.6f}" if abs(value) >= 1e-3 or value == 0 else f"{value:.6e}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, first, second, values):
    lines = [f"{name} (\"{template}\") {{", f"  index_1({index(first)});"]
    if second is None:
        lines.append(f"  values({index(values)});")
    else:
        lines.append(f"  index_2({index(second)});")
        rows = ", \\\n         ".join(index(row) for row in values)
        lines.append(f"  values({rows});")
    return lines + ["}"]


def group(header, lines, depth=1):
    pad = "  " * depth
    return [f"{pad}{header} {{"] + [f"{pad}  {line}" for line in lines] + [f"{pad}}}"]


# Reading

def size(lef_path, name):
    text = Path(lef_path).read_text()
    found = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M | re.S)
    if not found:
        raise LibertyError(f"{lef_path} gives no SIZE for {name}")
    return float(found[1]), float(found[2])


def load_results(results, corner, name):
    """Merge the result files of every part of one cell at one corner."""
    cell = characterise.CELLS.get(name) or characterise.KIT[name]
    merged = {"tables": {}, "pins": {}, "leakage": {}, "constraints": {}}
    for part in cell.parts:
        path = Path(results) / corner / f"{name}.{part}.json"
        if not path.is_file():
            raise LibertyError(f"no characterisation result at {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise LibertyError(f"{path} is not readable: {error}") from None
        if data.get("cell") != name or data.get("part") != part or data.get("corner") != corner:
            raise LibertyError(f"{path} holds {data.get('cell')} {data.get('part')} at {data.get('corner')}")
        for key in merged:
            if key not in data:
                raise LibertyError(f"{path} has no section {key}")
            merged[key].update(data[key])
    return merged


# Cells

def pg_pins(ports):
    lines = []
    for port in ports:
        if port in SUPPLIES:
            body = [f'pg_type : "{SUPPLIES[port]}";', f'voltage_name : "{port}";']
            lines += group(f'pg_pin ("{port}")', body, 0)
    return lines


def related_supplies():
    return ['related_ground_pin : "VGND";', 'related_power_pin : "VPWR";']


def leakage_lines(leakage):
    lines = []
    for state, value in sorted(leakage.items()):
        if state:
            lines += group("leakage_power ()", [f"value : {number(value)};", f'when : "{state}";'], 0)
    if leakage:
        lines.append(f"cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};")
    return lines


def capacitance_lines(entry):
    rise = entry["rise_capacitance"][characterise.CAPACITANCE_SLEW]
    fall = entry["fall_capacitance"][characterise.CAPACITANCE_SLEW]
    return [f"capacitance : {number((rise + fall) / 2)};", f"rise_capacitance : {number(rise)};",
            f"fall_capacitance : {number(fall)};"]


def input_power_lines(entry, when=None):
    body = []
    if when:
        body.append(f'when : "{when}";')
    for direction in ("rise", "fall"):
        body += table(f"{direction}_power", "power_inputs", entry["index"], None, entry[f"{direction}_power"])
    return group("internal_power ()", body, 0)


def timing_lines(entry, kind, sense=None, when=None):
    """A timing group with the tables that the entry holds (an arc of one output edge has two)."""
    body = [f'related_pin : "{entry["related"]}";', f'timing_type : "{kind}";']
    if sense:
        body.append(f'timing_sense : "{sense}";')
    if when:
        body.append(f'when : "{when}";')
    names = [name for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition") if name in entry]
    if not names:
        raise LibertyError(f"the arc from {entry['related']} has no table")
    for name in names:
        body += table(name, "delay_template", entry["index_1"], entry["index_2"], entry[name])
    return group("timing ()", body, 0)


def output_power_lines(entries):
    """Internal power of an output against one related pin, averaged over the entries that hold each edge."""
    first = entries[0]
    body = [f'related_pin : "{first["related"]}";']
    for direction in ("rise", "fall"):
        name = f"{direction}_power"
        holding = [entry for entry in entries if name in entry]
        if not holding:
            continue
        values = [[sum(entry[name][i][j] for entry in holding) / len(holding) for j in range(len(first["index_2"]))]
                  for i in range(len(first["index_1"]))]
        body += table(name, "power_outputs", first["index_1"], first["index_2"], values)
    return group("internal_power ()", body, 0)


def arcs_of(tables, output):
    """The tables of one output, keyed OUTPUT:RELATED:KIND[:SENSE:WHEN], as (entry, kind, sense, when)."""
    found = []
    for key, entry in sorted(tables.items()):
        pin, related, kind, *condition = key.split(":")
        if pin == output:
            sense, when = condition if condition else (None, None)
            found.append((entry, kind, sense or None, when or None))
    return found


def output_lines(cell, tables, output, function):
    """An output pin with its function, internal power for each related pin and a timing group for each arc."""
    arcs = arcs_of(tables, output)
    if not arcs:
        raise LibertyError(f"{cell.name} has no arc onto {output}")
    lines = ['direction : "output";', f'function : "{function}";'] + output_limits(arcs[0][0]) + related_supplies()
    for related in sorted({entry["related"] for entry, *_ in arcs}):
        lines += output_power_lines([entry for entry, *_ in arcs if entry["related"] == related])
    for entry, kind, sense, when in arcs:
        lines += timing_lines(entry, kind, sense, when)
    return group(f'pin ("{output}")', lines, 0)


def input_lines(cell, pins, pin, extra=()):
    return group(f'pin ("{pin}")', ['direction : "input";'] + capacitance_lines(pins[pin])
                 + input_limits(cell, pin) + related_supplies() + list(extra), 0)


def constraint_lines(entry, kind):
    body = [f'related_pin : "{entry["related"]}";', f'timing_type : "{kind}";']
    for name in ("rise_constraint", "fall_constraint"):
        if name in entry:
            body += table(name, "constraint_template", entry["index_1"], entry["index_2"], entry[name])
    return group("timing ()", body, 0)


def output_limits(entry):
    return [f"max_capacitance : {number(max(entry['index_2']))};"]


def input_limits(cell, pin):
    return [f"max_transition : {number(max(cell.slews[pin]))};"]


def cell_lines(name, area, data, ports):
    lines = [f"area : {number(area)};"]
    lines += pg_pins(ports)
    if name not in characterise.CELLS:
        return group(f'cell ("{name}")', lines)
    cell = characterise.CELLS[name]
    lines += leakage_lines(data["leakage"])
    tables, pins, constraints = data["tables"], data["pins"], data["constraints"]

    if cell.sense:
        output = cell.output
        arc = tables[f"{output}:A:combinational"]
        function = "!A" if cell.sense == "negative_unate" else "A"
        lines += group('pin ("A")', ['direction : "input";'] + capacitance_lines(pins["A"]) + input_limits(cell, "A")
                       + related_supplies(), 0)
        lines += group(f'pin ("{output}")', ['direction : "output";', f'function : "{function}";']
                       + output_limits(arc) + related_supplies() + output_power_lines([arc])
                       + timing_lines(arc, "combinational", cell.sense), 0)

    elif cell.logic:
        for pin in sorted(cell.inputs):
            lines += input_lines(cell, pins, pin)
        for output in sorted((cell.output,) + cell.outputs):
            lines += output_lines(cell, tables, output, cell.functions[output])

    elif cell is characterise.ARBITER:
        lines += group('latch ("IQ", "IQN")', ['enable : "!B";', 'data_in : "T";', 'clear : "!T";'], 0)
        lines += input_lines(cell, pins, "B")
        lines += input_lines(cell, pins, "T", [line for kind in ("setup_rising", "hold_rising")
                                               for line in constraint_lines(constraints[kind], kind)])
        lines += output_lines(cell, tables, "R", "IQ")

    elif cell.constant is not None:
        lines += group(f'pin ("{cell.output}")', ['direction : "output";', f'function : "{cell.constant}";']
                       + related_supplies(), 0)

    elif name == "wb_pulselatch_1":
        lines += group('latch ("IQ", "IQN")', ['enable : "P";', 'data_in : "D";'], 0)
        d_pin = ['direction : "input";'] + capacitance_lines(pins["D"]) + input_limits(cell, "D") + related_supplies()
        d_pin += input_power_lines(pins["D"], "!P")
        d_pin += constraint_lines(constraints["setup_falling"], "setup_falling")
        d_pin += constraint_lines(constraints["hold_falling"], "hold_falling")
        lines += group('pin ("D")', d_pin, 0)
        lines += group('pin ("P")', ['direction : "input";', 'clock : "true";'] + capacitance_lines(pins["P"])
                       + input_limits(cell, "P") + related_supplies() + input_power_lines(pins["P"]), 0)
        lines += group('pin ("PB")', ['direction : "input";'] + capacitance_lines(
            dict(pins["PB"], index=pins["P"]["index"])) + input_limits(cell, "P") + related_supplies(), 0)
        data_arc, enable_arc = tables["Q:D:combinational"], tables["Q:P:rising_edge"]
        q_pin = ['direction : "output";', 'function : "IQ";'] + output_limits(data_arc) + related_supplies()
        q_pin += output_power_lines([data_arc]) + output_power_lines([enable_arc])
        q_pin += timing_lines(data_arc, "combinational", "positive_unate")
        q_pin += timing_lines(enable_arc, "rising_edge")
        lines += group('pin ("Q")', q_pin, 0)

    elif name == "wb_pulsegen_1":
        # P and PB have no function: each CLK edge moves them both ways, and the clock pin carries the energy
        lines += group('pin ("CLK")', ['direction : "input";', 'clock : "true";'] + capacitance_lines(pins["CLK"])
                       + input_limits(cell, "CLK") + related_supplies() + input_power_lines(pins["CLK"]), 0)
        for output in ("P", "PB"):
            rising, falling = (tables[f"{output}:CLK:{kind}"] for kind in ("rising_edge", "falling_edge"))
            pin_lines = ['direction : "output";'] + output_limits(rising) + related_supplies()
            pin_lines += timing_lines(rising, "rising_edge") + timing_lines(falling, "falling_edge")
            lines += group(f'pin ("{output}")', pin_lines, 0)

    elif name == "wb_detff_1":
        lines += group('ff ("IQ", "IQN")', ['clocked_on : "CLK";', 'clocked_on_also : "!CLK";', 'next_state : "D";'], 0)
        lines += group('pin ("CLK")', ['direction : "input";', 'clock : "true";'] + capacitance_lines(pins["CLK"])
                       + input_limits(cell, "CLK") + related_supplies() + input_power_lines(pins["CLK"]), 0)
        d_pin = ['direction : "input";'] + capacitance_lines(pins["D"]) + input_limits(cell, "D") + related_supplies()
        d_pin += input_power_lines(pins["D"])
        for kind in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
            d_pin += constraint_lines(constraints[kind], kind)
        lines += group('pin ("D")', d_pin, 0)
        rising, falling = tables["Q:CLK:rise_edge"], tables["Q:CLK:fall_edge"]
        q_pin = ['direction : "output";', 'function : "IQ";'] + output_limits(rising) + related_supplies()
        q_pin += output_power_lines([rising, falling])
        q_pin += timing_lines(rising, "rising_edge")
        q_pin += timing_lines(falling, "falling_edge")
        lines += group('pin ("Q")', q_pin, 0)
    else:
        raise LibertyError(f"no Liberty description of {name}")
    return group(f'cell ("{name}")', lines)


# Library

TEMPLATES = [
    ("lu_table_template", "delay_template", ("input_net_transition", "total_output_net_capacitance"), (5, 5)),
    ("power_lut_template", "power_outputs", ("input_transition_time", "total_output_net_capacitance"), (5, 5)),
    ("power_lut_template", "power_inputs", ("input_transition_time",), (5,)),
    ("lu_table_template", "constraint_template", ("related_pin_transition", "constrained_pin_transition"), (3, 3)),
]


def header(corner):
    name = f"wb_{corner.name}"
    lines = [
        'delay_model : "table_lookup";',
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1mA";',
        'pulling_resistance_unit : "1kohm";',
        'leakage_power_unit : "1nW";',
        'capacitive_load_unit (1, "pf");',
        f"nom_process : 1;",
        f"nom_voltage : {number(corner.vdd)};",
        f"nom_temperature : {number(corner.temp)};",
        f'default_operating_conditions : "{corner.name}";',
        f"input_threshold_pct_rise : {number(characterise.DELAY_THRESHOLD * 100)};",
        f"input_threshold_pct_fall : {number(characterise.DELAY_THRESHOLD * 100)};",
        f"output_threshold_pct_rise : {number(characterise.DELAY_THRESHOLD * 100)};",
        f"output_threshold_pct_fall : {number(characterise.DELAY_THRESHOLD * 100)};",
        f"slew_lower_threshold_pct_rise : {number(characterise.SLEW_LOWER * 100)};",
        f"slew_lower_threshold_pct_fall : {number(characterise.SLEW_LOWER * 100)};",
        f"slew_upper_threshold_pct_rise : {number(characterise.SLEW_UPPER * 100)};",
        f"slew_upper_threshold_pct_fall : {number(characterise.SLEW_UPPER * 100)};",
        "slew_derate_from_library : 1;",
        "default_input_pin_cap : 0;",
        "default_output_pin_cap : 0;",
        "default_inout_pin_cap : 0;",
        "default_fanout_load : 1;",
        "default_leakage_power_density : 0;",
        "default_cell_leakage_power : 0;",
        f"default_max_transition : {number(max(characterise.SLEWS))};",
    ]
    for supply in SUPPLIES:
        level = 0 if supply in ("VGND", "VNB") else corner.vdd
        lines.append(f"voltage_map ({supply}, {number(level)});")
    lines += group(f'operating_conditions ("{corner.name}")', [
        "process : 1;", f"voltage : {number(corner.vdd)};", f"temperature : {number(corner.temp)};",
        'tree_type : "balanced_tree";'], 0)
    for kind, template, variables, shape in TEMPLATES:
        body = [f'variable_{number + 1} : "{variable}";' for number, variable in enumerate(variables)]
        body += [f'index_{number + 1}("{", ".join(str(step + 1) for step in range(count))}");'
                 for number, count in enumerate(shape)]
        lines += group(f'{kind} ("{template}")', body, 0)
    return name, lines


def library(corner, cells, results, lef_folder):
    name, lines = header(corner)
    out = [f"/* Generated by wanderbits.liberty from the characterisation of {corner.name}; do not edit */",
           f'library ("{name}") {{', '  technology ("cmos");'] + [f"  {line}" for line in lines]
    for cell in cells:
        lef_path = Path(lef_folder) / f"{cell}.lef"
        width, height = size(lef_path, cell)
        data = load_results(results, corner.name, cell) if cell in characterise.CELLS else None
        ports = list(lef.directions((build.ROOT / "cells" / f"{cell}.v").read_text(), cell))
        out += [""] + cell_lines(cell, width * height, data, ports)
    return "\n".join(out + ["}", ""])


# Verilog with delays

def middle(values):
    return values[len(values) // 2][len(values[0]) // 2]


def specify(name, data):
    """Delays, setup and hold at the middle of each table of the typical corner."""
    tables, constraints = data["tables"], data["constraints"]

    def delays(entry):
        return f"({number(middle(entry['cell_rise']))}, {number(middle(entry['cell_fall']))})"

    def worst(kind):
        entry = constraints[kind]
        return number(max(middle(entry["rise_constraint"]), middle(entry["fall_constraint"])))

    def path(entry, output, condition):
        rise = entry.get("cell_rise", entry.get("cell_fall"))
        fall = entry.get("cell_fall", rise)
        arc = f"({entry['related']} => {output}) = ({number(middle(rise))}, {number(middle(fall))});"
        if not condition:
            return arc
        return f"if ({condition.replace('&', ' & ')}) {arc}"

    cell = characterise.CELLS[name]
    if cell.sense:
        lines = [f"(A => {cell.output}) = {delays(tables[f'{cell.output}:A:combinational'])};"]
    elif cell.logic or cell is characterise.ARBITER:
        # The arbiter gets no $setuphold, since a close race is its purpose and a simulator would flag each one.
        lines = []
        for output in sorted((cell.output,) + cell.outputs):
            for entry, kind, sense, when in arcs_of(tables, output):
                if kind == "falling_edge":
                    opening = number(middle(entry["cell_rise"]))
                    lines.append(f"(negedge {entry['related']} => ({output} +: {when})) = ({opening}, {opening});")
                elif kind == "clear":
                    # while B is low the combinational path serves T's fall
                    lines.append(path(entry, output, "B"))
                else:
                    lines.append(path(entry, output, when))
    elif name == "wb_pulselatch_1":
        lines = [
            f"(D => Q) = {delays(tables['Q:D:combinational'])};",
            f"(posedge P => (Q +: D)) = {delays(tables['Q:P:rising_edge'])};",
            f"$setuphold(negedge P, D, {worst('setup_falling')}, {worst('hold_falling')});",
        ]
    elif name == "wb_pulsegen_1":
        # each path gives both ends of a pulse: P's rise and PB's fall start it
        lines = [f"({edge} CLK => ({output} : CLK)) = {delays(tables[f'{output}:CLK:{kind}'])};"
                 for edge, kind in (("posedge", "rising_edge"), ("negedge", "falling_edge")) for output in ("P", "PB")]
    elif name == "wb_detff_1":
        lines = [
            f"(posedge CLK => (Q +: D)) = {delays(tables['Q:CLK:rise_edge'])};",
            f"(negedge CLK => (Q +: D)) = {delays(tables['Q:CLK:fall_edge'])};",
            f"$setuphold(posedge CLK, D, {worst('setup_rising')}, {worst('hold_rising')});",
            f"$setuphold(negedge CLK, D, {worst('setup_falling')}, {worst('hold_falling')});",
        ]
    else:
        return []
    return ["    specify"] + [f"        {line}" for line in lines] + ["    endspecify"]


HOLD = re.compile(r"^(\s*parameter real HOLD = )[^;]*;", re.M)


def pulse_hold(data):
    """The time that the generator's model holds P after a CLK edge: midway between the last start and the first
    end of a pulse on P and PB at the middle table points.

    Icarus drops an output pulse that ends before its path delay has passed, so the model must hold P past every
    start; the path delays, and not the hold, then place both ends."""
    tables = data["tables"]
    starts, ends = [], []
    for kind in ("rising_edge", "falling_edge"):
        starts += [middle(tables[f"P:CLK:{kind}"]["cell_rise"]), middle(tables[f"PB:CLK:{kind}"]["cell_fall"])]
        ends += [middle(tables[f"P:CLK:{kind}"]["cell_fall"]), middle(tables[f"PB:CLK:{kind}"]["cell_rise"])]
    if max(starts) >= min(ends):
        raise LibertyError(f"wb_pulsegen_1 starts a pulse at {max(starts):.4f} ns, after one ends at {min(ends):.4f} ns")
    return (max(starts) + min(ends)) / 2


def timed_verilog(name, model_text, data, corner):
    """The cell's model with a specify block taken from the Liberty tables of `corner`."""
    header = f"// Generated by wanderbits.liberty from the model in cells/ and the Liberty of {corner}; do not edit"
    lines = specify(name, data) if data is not None else []
    if not lines:
        return header + "\n" + model_text
    if name == "wb_pulsegen_1":
        model_text, count = HOLD.subn(lambda found: f"{found[1]}{number(pulse_hold(data))};", model_text)
        if count != 1:
            raise LibertyError(f"the model of {name} has {count} HOLD parameters")
    ends = [index for index, line in enumerate(model_text.splitlines()) if line.strip() == "endmodule"]
    if len(ends) != 1:
        raise LibertyError(f"the model of {name} has {len(ends)} endmodule lines")
    text = model_text.splitlines()
    text[ends[0]:ends[0]] = lines
    return "\n".join([header] + text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wanderbits.liberty")
    parser.add_argument("view", choices=["lib", "verilog"])
    parser.add_argument("--corner", choices=list(spice.CORNERS), default="tt_025C_1v80")
    parser.add_argument("--results", default=str(characterise.RESULTS))
    parser.add_argument("--lef", default=str(VIEWS / "lef"))
    parser.add_argument("--out", default=str(VIEWS))
    args = parser.parse_args(argv)
    corner = spice.CORNERS[args.corner]
    try:
        if args.view == "lib":
            path = Path(args.out) / "lib" / f"wb_{corner.name}.lib"
            text = library(corner, build.CELLS, args.results, args.lef)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"wrote {path}")
        else:
            for cell in build.CELLS:
                data = load_results(args.results, corner.name, cell) if cell in characterise.CELLS else None
                model = (build.ROOT / "cells" / f"{cell}.v").read_text()
                path = Path(args.out) / "verilog" / f"{cell}.v"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(timed_verilog(cell, model, data, corner.name))
            print(f"wrote {len(build.CELLS)} models to {Path(args.out) / 'verilog'}")
    except (LibertyError, lef.LefError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
