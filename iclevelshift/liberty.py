import argparse
import json
import re
import sys
from pathlib import Path

from iclevelshift import cells, characterise, files, logic, spice
from iclevelshift.cells import CELLS_TOML

LIBRARY = "iclevelshiftcells"
WAVEFORM_POINTS = (0.0, 0.2, 0.5, 0.8, 1.0)


class LibertyError(RuntimeError):
    pass


# NUMBERS

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(kind, template, slews, loads, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f"{pad}  index_1 ({index(slews)});",
             f"{pad}  index_2 ({index(loads)});",
             f"{pad}  values ( \\"]
    for number_of_row, row in enumerate(rows):
        end = ", \\" if number_of_row < len(rows) - 1 else " \\"
        lines.append(f"{pad}    {index(row)}{end}")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


# CELL AREA FROM THE LEF

def lef_area(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"LEF not found: {path}")
    sizes = re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if len(sizes) != 1:
        raise LibertyError(f"{path}: expected one SIZE line, found {len(sizes)}")
    return round(float(sizes[0][0]) * float(sizes[0][1]), 6)


# WRITER

def liberty_function(cell_table):
    return cell_table["function"].replace("~", "!")


def when_text(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def check_data(data, corner, cell):
    for key in ("cell", "corner", "volts", "thresholds", "leakage", "arcs", "capacitance"):
        if key not in data:
            raise LibertyError(f"{cell} at {corner}: characterisation data has no {key}")
    if data["cell"] != cell or data["corner"] != corner:
        raise LibertyError(f"characterisation data of {data['cell']} at {data['corner']} "
                           f"given for {cell} at {corner}")


def cell_lines(name, table, data, area, rails, corner, ranges):
    check_data(data, corner, name)
    cell = characterise.Cell(name, table, "cells.toml")
    lines = [f"  cell ({name}) {{", f"    area : {number(area)};"]

    # isolation and level shifting
    isolation = table.get("isolation")
    if isolation:
        lines.append("    is_isolation_cell : true;")
    shifted = [pin for pin in cell.inputs if cell.levels[pin] != cell.levels[cell.output]]
    if shifted:
        out_volts = rails[cell.levels[cell.output]]
        in_volts = rails[cell.levels[shifted[0]]]
        lines.append("    is_level_shifter : true;")
        lines.append(f"    level_shifter_type : {'LH' if out_volts > in_volts else 'HL'};")

    # leakage
    states = data["leakage"]
    if len(states) != 2 ** len(cell.inputs):
        raise LibertyError(f"{name}: expected {2 ** len(cell.inputs)} leakage states, found {len(states)}")
    totals = [sum(state["power_pw"].values()) for state in states]
    lines.append(f"    cell_leakage_power : {number(sum(totals) / len(totals))};")
    for state in states:
        for supply, power in state["power_pw"].items():
            lines += ["    leakage_power () {",
                      f'      when : "{when_text(state["state"])}";',
                      f"      related_pg_pin : {supply};",
                      f"      value : {number(power)};",
                      "    }"]

    # supplies
    for supply, kind in cell.supplies.items():
        pg_type = "primary_ground" if kind == "ground" else "primary_power"
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};",
                  f"      pg_type : {pg_type};", "    }"]

    arcs = {arc["pin"]: arc for arc in data["arcs"]}
    slews = max((arc["slews"] for arc in arcs.values()), key=lambda axis: axis[-1], default=[])
    loads = max((arc["loads"] for arc in arcs.values()), key=lambda axis: axis[-1], default=[])

    # inputs
    for pin in cell.inputs:
        capacitance = data["capacitance"].get(pin)
        if not capacitance:
            raise LibertyError(f"{name}: no capacitance for {pin}")
        rise, fall = capacitance["rise"], capacitance["fall"]
        # an input on a rail the cell has no pin for is related to the output's supply, and says its own level
        level = cell.levels[pin]
        own = level if level in cell.supplies else cell.levels[cell.output]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      related_power_pin : {own};",
                  f"      related_ground_pin : {cell.ground};"]
        if own != level:
            lines.append(f"      input_signal_level : {level};")
        lines += [
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};"]
        if slews:
            lines.append(f"      max_transition : {number(slews[-1])};")
        lines += ['      driver_waveform_rise : "ramp";', '      driver_waveform_fall : "ramp";']
        if isolation and pin == isolation["enable"]:
            lines.append("      isolation_cell_enable_pin : true;")
        if isolation and pin == isolation["data"]:
            lines.append("      isolation_cell_data_pin : true;")
        if pin in shifted:
            low, high = ranges[cell.levels[pin]]
            lines += ["      level_shifter_data_pin : true;",
                      f"      input_voltage_range ({number(low)}, {number(high)});"]
        lines.append("    }")

    # output
    output = cell.output
    powers = " + ".join(f"!{supply}" for supply in cell.powers)
    lines += [f"    pin ({output}) {{", "      direction : output;",
              f'      function : "{liberty_function(table)}";',
              f'      power_down_function : "{powers} + {cell.ground}";',
              f"      related_power_pin : {cell.levels[output]};",
              f"      related_ground_pin : {cell.ground};"]
    if loads:
        lines.append(f"      max_capacitance : {number(loads[-1])};")
    if shifted:
        low, high = ranges[cell.levels[output]]
        lines.append(f"      output_voltage_range ({number(low)}, {number(high)});")
    for pin in cell.inputs:
        arc = arcs.get(pin)
        if not arc:
            continue
        lines += ["      timing () {", f'        related_pin : "{pin}";',
                  f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
        for kind in characterise.TIMING:
            lines += table_lines(kind, "delay_template", arc["slews"], arc["loads"], arc[kind], 8)
        lines.append("      }")
    for pin in cell.inputs:
        arc = arcs.get(pin)
        if not arc:
            continue
        for supply, energy in arc["energy"].items():
            lines += ["      internal_power () {", f'        related_pin : "{pin}";',
                      f"        related_pg_pin : {supply};"]
            for edge in ("rise", "fall"):
                lines += table_lines(f"{edge}_power", "energy_template", arc["slews"], arc["loads"],
                                     energy[edge], 8)
            lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def library_text(corner, cell_entries, command, corners=None):
    """cell_entries: (name, cells.toml table, characterisation data, area) for each cell. The voltage
    ranges of level-shifter pins span the rails over corners (default: this corner alone)."""
    name = f"{LIBRARY}_{corner['name']}"
    supplies = {}
    for _, table, _, _ in cell_entries:
        supplies.update(table["supplies"])
        supplies.update({pin["level"]: "power" for pin in table["pins"].values() if pin.get("level")})
    rails = spice.rail_voltages(corner, supplies)
    spans = [spice.rail_voltages(other, supplies) for other in (corners or [corner])]
    ranges = {rail: (min(span[rail] for span in spans), max(span[rail] for span in spans)) for rail in rails}
    thresholds = None
    slews = None
    for cell, _, data, _ in cell_entries:
        if thresholds is None:
            thresholds = data["thresholds"]
        elif data["thresholds"] != thresholds:
            raise LibertyError(f"{cell}: thresholds differ from the other cells")
        for arc in data["arcs"]:
            if slews is None or arc["slews"][-1] > slews[-1]:
                slews = arc["slews"]
    if thresholds is None:
        raise LibertyError("no cells")
    slews = slews or list(characterise.SLEWS_NS)
    delay = number(thresholds["delay"] * 100)
    low = number(thresholds["slew_low"] * 100)
    high = number(thresholds["slew_high"] * 100)
    span = thresholds["slew_high"] - thresholds["slew_low"]

    lines = [
        f"/* Generated by: {command}; do not edit */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner['temp'])};",
        f"  nom_voltage : {number(corner['vdd'])};",
    ]
    for supply in sorted(rails, key=lambda pin: (rails[pin] == 0, pin)):
        lines.append(f"  voltage_map ({supply}, {number(rails[supply])});")
    lines += [
        f"  operating_conditions ({corner['name']}) {{",
        "    process : 1;",
        f"    temperature : {number(corner['temp'])};",
        f"    voltage : {number(corner['vdd'])};",
        "  }",
        f"  default_operating_conditions : {corner['name']};",
        f"  input_threshold_pct_rise : {delay};",
        f"  input_threshold_pct_fall : {delay};",
        f"  output_threshold_pct_rise : {delay};",
        f"  output_threshold_pct_fall : {delay};",
        f"  slew_lower_threshold_pct_rise : {low};",
        f"  slew_lower_threshold_pct_fall : {low};",
        f"  slew_upper_threshold_pct_rise : {high};",
        f"  slew_upper_threshold_pct_fall : {high};",
        "  slew_derate_from_library : 1;",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        "  }",
        "  lu_table_template (ramp_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : normalized_voltage;",
        "  }",
        # a straight ramp reaches each share of the swing in proportion, its 20 % to 80 % time being the slew
        "  normalized_driver_waveform (ramp_template) {",
        '    driver_waveform_name : "ramp";',
        f"    index_1 ({index(slews)});",
        f"    index_2 ({index(WAVEFORM_POINTS)});",
        "    values ( \\",
    ]
    for row, slew in enumerate(slews):
        end = ", \\" if row < len(slews) - 1 else " \\"
        lines.append(f"      {index([share * slew / span for share in WAVEFORM_POINTS])}{end}")
    lines += ["    );", "  }"]
    for cell, table, data, area in cell_entries:
        lines += cell_lines(cell, table, data, area, rails, corner["name"], ranges)
    lines += ["}", ""]
    return "\n".join(lines)


# READER

TOKENS = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    def find(self, kind, argument=None):
        found = [group for group in self.groups
                 if group.kind == kind and (argument is None or group.arguments[:1] == [argument])]
        return found

    def one(self, kind, argument=None):
        found = self.find(kind, argument)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({', '.join(self.arguments)}): expected one {kind} "
                               f"{argument or ''}, found {len(found)}")
        return found[0]


def tokens(text):
    position = 0
    result = []
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match:
            raise LibertyError(f"cannot read {text[position:position + 20]!r}")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        result.append(token)
    return result


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top group of a Liberty file: simple and complex attributes, and nested groups."""
    items = tokens(text)
    position = 0

    def peek():
        if position >= len(items):
            raise LibertyError("file ends early")
        return items[position]

    def take(expected=None):
        nonlocal position
        token = peek()
        if expected and token != expected:
            raise LibertyError(f"expected {expected!r}, found {token!r}")
        position += 1
        return token

    def arguments():
        take("(")
        values = []
        while peek() != ")":
            token = take()
            if token != ",":
                values.append(unquote(token))
        take(")")
        return values

    def group_body(group):
        take("{")
        while True:
            if peek() == "}":
                take("}")
                return group
            name = take()
            if peek() == ":":
                take(":")
                group.attributes[name] = unquote(take())
                take(";")
            elif peek() == "(":
                values = arguments()
                if position < len(items) and items[position] == "{":
                    group.groups.append(group_body(Group(name, values)))
                else:
                    take(";")
                    group.attributes.setdefault(name, []).append(values)
            else:
                raise LibertyError(f"unexpected {items[position]!r} after {name}")

    kind = take()
    top = group_body(Group(kind, arguments()))
    if position != len(items):
        raise LibertyError(f"text after the library group: {items[position]!r}")
    return top


def floats(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text!r}") from None


def table_numbers(table):
    """Slews, loads and rows of values of a timing table."""
    try:
        slews = floats(table.attributes["index_1"][0][0])
        loads = floats(table.attributes["index_2"][0][0])
        rows = [floats(row) for row in table.attributes["values"][0]]
    except (KeyError, IndexError):
        raise LibertyError(f"{table.kind}: needs index_1, index_2 and values") from None
    return slews, loads, rows


def table_value(table, slew, load):
    """The entry of a timing table at one of its grid points."""
    slews, loads, rows = table_numbers(table)
    if slew not in slews or load not in loads:
        raise LibertyError(f"({slew}, {load}) is not a grid point of {table.kind}")
    return rows[slews.index(slew)][loads.index(load)]


def table_lookup(table, slew, load):
    """Bilinear look-up of a timing table inside its grid, as a static timing analyser reads it."""
    slews, loads, rows = table_numbers(table)
    try:
        return characterise.bilinear(slews, loads, rows, slew, load)
    except characterise.CharacterisationError as error:
        raise LibertyError(f"{table.kind}: {error}") from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty not found: {path}")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iclevelshift.liberty",
                                     description="Write one corner's Liberty from the characterisation data.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--config", default="signoff/iclevelshiftcells.toml")
    parser.add_argument("--char-dir", default="build/char")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--out-dir", default="build/lib")
    parser.add_argument("--cells-toml", default=str(CELLS_TOML))
    args = parser.parse_args(argv)

    command = f"python -m iclevelshift.liberty {' '.join(args.cells)} --corner {args.corner}"
    try:
        corners = {corner["name"]: corner for corner in spice.load_corners(args.config)}
        if args.corner not in corners:
            raise LibertyError(f"{args.config}: no corner {args.corner}")
        entries = []
        for name in args.cells:
            table = cells.load_cell(name, ("function", "ports", "supplies", "pins"), args.cells_toml, LibertyError)
            data_path = Path(args.char_dir) / args.corner / f"{name}.json"
            if not data_path.is_file():
                raise LibertyError(f"characterisation data not found: {data_path}")
            try:
                data = json.loads(data_path.read_text())
            except json.JSONDecodeError as problem:
                raise LibertyError(f"{data_path}: {problem}") from None
            check_data(data, args.corner, name)
            entries.append((name, table, data, lef_area(Path(args.lef_dir) / f"{name}.lef")))
        text = library_text(corners[args.corner], entries, command, list(corners.values()))
        path = Path(args.out_dir) / f"{LIBRARY}_{args.corner}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        files.write_text(path, text)
    except (LibertyError, spice.SpiceError, characterise.CharacterisationError, logic.FunctionError) as error:
        print(f"liberty: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
