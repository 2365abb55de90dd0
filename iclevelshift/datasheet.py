import argparse
import csv
import re
import sys
from pathlib import Path

from iclevelshift import delay, files, levels, liberty, spice
from iclevelshift.cells import CELLS_TOML, load_cell, shown_path
from iclevelshift.delay import DelayError
from iclevelshift.levels import LevelError
from iclevelshift.kit import STDCELL_LEF, STDCELL_LIBERTY, STDCELL_LIBERTY_DIR, KitError, kit_root
from iclevelshift.liberty import LibertyError
from iclevelshift.spice import SpiceError
from iclevelshift.template import load_template

CONFIG = Path("signoff/iclevelshiftcells.toml")
BUILD = Path("build")
SLEW_NS = 0.1
LOAD_PF = 0.01
SEQUENCING_VDDH_V = 3.3
CORNER_ORDER = ("slow", "typ", "fast")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIME_UNITS = {"1ns": 1.0, "1ps": 0.001}
LEAKAGE_UNITS = {"1pW": 0.001, "1nW": 1.0, "1uW": 1000.0}
CAPACITANCE_UNITS = {"pf": 1000.0, "ff": 1.0}
NATIVE = {"ns": 1.0, "fF": 1000.0, "nW": 0.001, "pJ": 1.0}   # ns, pF, pW and pJ
STRESS_PAIRS = ("gs", "gd", "gb")
BOUND = re.compile(r"^protected node (\S+) in (\S+): (-?[\d.]+) V, first-order bound (-?[\d.]+) V, "
                   r"extended bound (-?[\d.]+) V$")
FIGURE = re.compile(r"^(\w+) = (-?[\d.eE+-]+)$")
BINDING = re.compile(r"^vddh_max binding device: (\S+) (gs|gd|gb) (-?[\d.]+) V to first order$")
SIMULATED = re.compile(r"^worst device at vddh_max: (\S+) (gs|gd|gb) (-?[\d.]+) V in (\S+)$")


class DatasheetError(RuntimeError):
    pass


# INPUTS

def ordered_corners(config):
    corners = {corner["name"]: corner for corner in spice.load_corners(config)}
    ordered = []
    for prefix in CORNER_ORDER:
        named = [name for name in corners if name.startswith(prefix + "_")]
        if len(named) != 1:
            raise DatasheetError(f"{config}: expected one {prefix} corner, found {len(named)}")
        ordered.append(corners[named[0]])
    return ordered


def spec_rows(config):
    """The [[spec]] rows of the configuration and its include, by figure: a list of (name, min, max, stretch)."""
    try:
        tables = levels.spec_rows(config)
    except LevelError as problem:
        raise DatasheetError(str(problem)) from problem
    rows = {}
    for row in tables:
        if "figure" not in row or "name" not in row:
            raise DatasheetError(f"{shown_path(config)}: a spec row without a name or figure")
        rows.setdefault(row["figure"], []).append(
            (row["name"], row.get("min"), row.get("max"), bool(row.get("stretch", False))))
    return rows


def limit_text(rows):
    """The binding limits of a figure's rows, as "at most 1.0"; stretch rows are left out."""
    texts = []
    for _, low, high, stretch in rows:
        if stretch:
            continue
        if low is not None:
            texts.append(f"at least {low:g}")
        if high is not None:
            texts.append(f"at most {high:g}")
    return ", ".join(texts)


def lef_size(path, macro):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"LEF not found: {shown_path(path)}")
    match = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", path.read_text(), re.M | re.S)
    if not match:
        raise DatasheetError(f"{shown_path(path)}: no macro {macro}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise DatasheetError(f"{shown_path(path)}: macro {macro} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def liberty_cell(path, name):
    """The cell group and the library's units as factors to ns, fF, nW and pJ."""
    top = liberty.read(path)
    found = top.find("cell", name)
    if len(found) != 1:
        raise DatasheetError(f"{shown_path(path)}: expected one cell {name}, found {len(found)}")
    return found[0], units(top, path)


def units(top, path):
    def pick(value, table, what):
        if value not in table:
            raise DatasheetError(f"{shown_path(path)}: {what} {value!r} is not one the datasheet reads")
        return table[value]

    time = pick(top.attributes.get("time_unit"), TIME_UNITS, "time_unit")
    leakage = pick(top.attributes.get("leakage_power_unit"), LEAKAGE_UNITS, "leakage_power_unit")
    voltage = pick(top.attributes.get("voltage_unit"), {"1V": 1.0}, "voltage_unit")
    load = top.attributes.get("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 1 or len(load[0]) != 2:
        raise DatasheetError(f"{shown_path(path)}: no capacitive_load_unit")
    scale = float(load[0][0]) * pick(load[0][1].lower(), CAPACITANCE_UNITS, "capacitive_load_unit")
    # Internal energy is in the capacitance unit times the voltage unit squared.
    return {"ns": time, "fF": scale, "nW": leakage, "pJ": scale * voltage ** 2 / 1000.0}


def read_stress(folder):
    table_path = folder / "stress_devices.csv"
    text_path = folder / "stress.txt"
    for path in (table_path, text_path):
        if not path.is_file():
            raise DatasheetError(f"stress table not found: {shown_path(path)}")
    with open(table_path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{shown_path(table_path)}: no device rows")
    figures, bounds = {}, []
    for line in text_path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        for key, pattern, prefix in (("vddh_max_binding", BINDING, "vddh_max binding device:"),
                                     ("vddh_max_worst", SIMULATED, "worst device at vddh_max:")):
            if line.startswith(prefix):
                match = pattern.match(line)
                if not match:
                    raise DatasheetError(f"{shown_path(text_path)}: cannot read {line!r}")
                figures[key] = match.groups()
        if line.startswith("protected node"):
            match = BOUND.match(line)
            if not match:
                raise DatasheetError(f"{shown_path(text_path)}: cannot read {line!r}")
            bounds.append((match.group(1), match.group(2), *map(float, match.groups()[2:])))
    if "headroom_v" not in figures:
        raise DatasheetError(f"{shown_path(text_path)}: no headroom_v")
    if any(row.get("seq_worst_v") for row in rows) and "seq_headroom_v" not in figures:
        raise DatasheetError(f"{shown_path(text_path)}: no seq_headroom_v beside the sequencing runs")
    return rows, figures, bounds


# TABLES

def table_at(table, slew, load):
    """A Liberty table at (slew, load), bilinear between its grid points and exact on them."""
    try:
        return liberty.table_lookup(table, slew, load)
    except LibertyError as error:
        raise DatasheetError(str(error)) from None


def lookup_point(unit, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    return slew_ns / unit["ns"], load_pf * 1000.0 / unit["fF"]


def timing_rows(cell_group, unit=NATIVE):
    slew, load = lookup_point(unit)
    rows = []
    for pin in cell_group.find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            if related is None:
                raise DatasheetError(f"pin {pin.arguments[0]}: timing without related_pin")
            values = {kind: table_at(timing.find(kind)[0], slew, load) * unit["ns"] if timing.find(kind) else None
                      for kind in TIMING_TABLES}
            rows.append((f"{related} to {pin.arguments[0]}", values))
    if not rows:
        raise DatasheetError(f"cell {cell_group.arguments[0]}: no timing arcs")
    return rows


def energy_rows(cell_group, unit=NATIVE, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    slew, load = lookup_point(unit, slew_ns, load_pf)
    energies = {}
    for pin in cell_group.find("pin"):
        for power in pin.find("internal_power"):
            related = power.attributes.get("related_pin", "")
            rail = power.attributes.get("related_pg_pin", "all")
            for kind in ("rise_power", "fall_power"):
                tables = power.find(kind)
                if tables and related:
                    key = (f"{related} to {pin.arguments[0]}", rail)
                    if kind in energies.get(key, {}):
                        raise DatasheetError(f"cell {cell_group.arguments[0]}: {key[0]} has state-dependent "
                                             f"{kind} on {rail}, which the datasheet does not reduce to one figure")
                    energies.setdefault(key, {})[kind] = table_at(tables[0], slew, load) * unit["pJ"]
    return energies


def leakage_nw(cell_group, unit=NATIVE):
    value = cell_group.attributes.get("cell_leakage_power")
    if value is None:
        raise DatasheetError(f"cell {cell_group.arguments[0]}: no cell_leakage_power")
    return float(value) * unit["nW"]


def check_inputs(cell_group, cell):
    """Every input of the cell table has a capacitance and an arc in the Liberty."""
    related = {timing.attributes.get("related_pin") for pin in cell_group.find("pin") for timing in pin.find("timing")}
    for pin_name, pin in cell["pins"].items():
        if pin["direction"] != "input":
            continue
        group = cell_group.find("pin", pin_name)
        if not group or "capacitance" not in group[0].attributes:
            raise DatasheetError(f"cell {cell_group.arguments[0]}: input {pin_name} has no capacitance")
        if pin_name not in related:
            raise DatasheetError(f"cell {cell_group.arguments[0]}: input {pin_name} has no timing arc")


def worst_stress(rows):
    """Worst |V| of each device type and terminal pair, in the operating and the sequencing runs."""
    worst = {}
    for row in rows:
        key = row["model"]
        entry = worst.setdefault(key, {"rating": float(row["rating_v"])})
        if row.get("worst_v", "") == "":
            raise DatasheetError(f"device {row.get('device')}: no worst_v for {row.get('pair')}")
        for prefix, column in (("", "worst_v"), ("seq_", "seq_worst_v")):
            if row[column] == "":
                continue
            name = prefix + row["pair"]
            entry[name] = max(entry.get(name, float("-inf")), float(row[column]))
    return worst


# TEXT

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(" --- " for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def datasheet(name, cells_path, config, build, kit):
    cell = load_cell(name, ("function", "supplies", "pins", "nearest", "rows"), cells_path, DatasheetError)
    corners = ordered_corners(config)
    nearest = cell["nearest"]
    supplies = cell["supplies"]
    levels = {pin["level"] for pin in cell["pins"].values()}
    rails = [rail for rail in supplies if supplies[rail] != "ground"]
    rails += sorted(level for level in levels if level not in rails)
    our_libs = {corner["name"]: build / "lib" / f"iclevelshiftcells_{corner['name']}.lib" for corner in corners}
    kit_libs = {}
    for corner in corners:
        if corner["name"] not in STDCELL_LIBERTY:
            raise DatasheetError(f"corner {corner['name']} has no kit Liberty beside it")
        kit_libs[corner["name"]] = kit / STDCELL_LIBERTY_DIR / STDCELL_LIBERTY[corner["name"]]
    ours = {corner: liberty_cell(path, name) for corner, path in our_libs.items()}
    theirs = {corner: liberty_cell(path, nearest) for corner, path in kit_libs.items()}
    for group, _ in ours.values():
        check_inputs(group, cell)
    typical = corners[1]["name"]
    stress = {corner["name"]: read_stress(build / "stress" / corner["name"] / name) for corner in corners}

    command = f"python -m iclevelshift.datasheet {name}"
    lines = [f"<!-- Generated by `{command}` from the files named below; do not edit. -->", "", f"# {name}", ""]
    lines += [f"X = {cell['function']}, {cell['rows']} row{'s' if cell['rows'] > 1 else ''} tall. "
              f"The nearest sg13g2_stdcell cell is {nearest}.", ""]
    lines += [f"![{name} layout](../../build/datasheets/{name}.png)", "",
              f"The picture is rendered by KLayout from build/gds/{name}.gds when the datasheet is built, "
              "and is not committed.", ""]

    # LIMITS
    known = cell.get("known_limits", [])
    if not isinstance(known, list) or not all(isinstance(item, str) for item in known):
        raise DatasheetError(f"{shown_path(cells_path)}: {name}: known_limits must be a list of strings")
    if known:
        lines += ["## Known limits", ""] + [f"- {item}" for item in known] + [""]

    # PINS
    lines += ["## Pins", "", f"Capacitance from {shown_path(our_libs[typical])} (`make lib`).", ""]
    pin_rows = []
    for pin_name, pin in cell["pins"].items():
        group, unit = ours[typical]
        found = group.find("pin", pin_name)
        capacitance = found[0].attributes.get("capacitance") if found else None
        pin_rows.append((pin_name, pin["direction"], pin["level"],
                         number(float(capacitance) * unit["fF"], 2) if capacitance else ""))
    lines += table(("pin", "direction", "level", "capacitance at typ (fF)"), pin_rows) + [""]

    # SUPPLIES
    lines += ["## Supplies", "", f"Voltages of the corners in {config}.", ""]
    supply_rows = []
    for rail in rails:
        volts = [spice.rail_voltages(corner, {rail: "power"})[rail] for corner in corners]
        use = "pin" if rail in supplies else "input level only, no pin"
        supply_rows.append((rail, use, *(f"{value:g}" for value in volts)))
    lines += table(("supply", "in the cell", *(corner["name"] for corner in corners)), supply_rows) + [""]
    if "VDDH" in rails:
        lines += [f"VDDH may stay up, at {SEQUENCING_VDDH_V:g} V or less, while VDD is off or ramping. Above "
                  f"{SEQUENCING_VDDH_V:g} V, VDD must be up first, because the VDD-gated protection is inactive "
                  "while VDD is off.", ""]
    else:
        lines += [f"{name} has no VDDH pin or input and follows the VDD domain.", ""]

    # AREA
    our_size = lef_size(build / "lef" / f"{name}.lef", name)
    kit_lef = kit / STDCELL_LEF
    kit_size = lef_size(kit_lef, nearest)
    lines += ["## Area", "", f"From build/lef/{name}.lef (`make lef`) and the kit's {kit_lef.name}.", ""]
    lines += table(("cell", "width (um)", "height (um)", "area (um2)"), [
        (cell_name, f"{width:.2f}", f"{height:.2f}", f"{width * height:.3f}")
        for cell_name, (width, height) in ((name, our_size), (nearest, kit_size))]) + [""]

    # TIMING
    lines += ["## Delay and slew", "",
              f"At an input slew of {SLEW_NS:g} ns and a load of {LOAD_PF * 1000:g} fF, from our Liberty "
              f"(build/lib, `make lib`) and the kit's at the same VDD and temperature. The kit's tables are "
              "interpolated between their grid points; ours have this point on their grid.", ""]
    timing = []
    for corner in corners:
        for cell_name, (group, unit) in ((name, ours[corner["name"]]), (nearest, theirs[corner["name"]])):
            for arc, values in timing_rows(group, unit):
                timing.append((corner["name"], cell_name, arc, *(number(values[kind]) for kind in TIMING_TABLES)))
    lines += table(("corner", "cell", "arc", "rise delay (ns)", "fall delay (ns)", "rise slew (ns)",
                    "fall slew (ns)"), timing) + [""]

    # POWER
    lines += ["## Leakage and switching energy", "",
              "Leakage is the Liberty's cell_leakage_power, the mean over the input states. Energy is the "
              "internal energy of one output edge at the point above, per rail.", ""]
    leakage = [(corner["name"], cell_name, number(leakage_nw(group, unit)))
               for corner in corners
               for cell_name, (group, unit) in ((name, ours[corner["name"]]), (nearest, theirs[corner["name"]]))]
    lines += table(("corner", "cell", "leakage (nW)"), leakage) + [""]
    energy = []
    for corner in corners:
        for cell_name, (group, unit) in ((name, ours[corner["name"]]), (nearest, theirs[corner["name"]])):
            for (arc, rail), values in energy_rows(group, unit).items():
                energy.append((corner["name"], cell_name, arc, rail, number(values.get("rise_power"), 4),
                               number(values.get("fall_power"), 4)))
    lines += table(("corner", "cell", "arc", "rail", "rising output (pJ)", "falling output (pJ)"), energy) + [""]

    # DELAY BENCH
    lines += delay_lines(name, nearest, config, build, typical)

    # STRESS
    lines += ["## Gate stress", "",
              f"Worst |Vgs|, |Vgd| and |Vgb| of each device type over the operating runs (both supplies up) and "
              f"the sequencing runs, from build/stress/CORNER/{name}/stress_devices.csv "
              f"(`python -m iclevelshift.stress {name} --corner CORNER`).", ""]
    stress_rows = []
    for corner in corners:
        rows, figures, _ = stress[corner["name"]]
        for model, entry in sorted(worst_stress(rows).items()):
            stress_rows.append((corner["name"], model, f"{entry['rating']:g}",
                                *(number(entry.get(pair)) for pair in STRESS_PAIRS),
                                number(max((entry[key] for key in entry if key.startswith("seq_")), default=None))))
    lines += table(("corner", "device type", "rating (V)", r"\|Vgs\| (V)", r"\|Vgd\| (V)", r"\|Vgb\| (V)",
                    "sequencing worst (V)"), stress_rows) + [""]
    summary = []
    for corner in corners:
        _, figures, _ = stress[corner["name"]]
        summary.append((corner["name"], number(figures["headroom_v"], 4),
                        number(figures.get("seq_headroom_v"), 4), number(figures.get("bound_error_v"), 4)))
    lines += table(("corner", "headroom (V)", "sequencing headroom (V)", "bound error (V)"), summary) + [""]
    lines += ["The sequencing headroom binds at the typical and slow corners only, because VDDH is specified up to "
              f"{SEQUENCING_VDDH_V:g} V while VDD is off.", ""]
    bound_rows = []
    for corner in corners:
        for node, run, level, first, extended in stress[corner["name"]][2]:
            row = (corner["name"], node, run, f"{level:.4f}", f"{first:.4f}", f"{extended:.4f}")
            if row not in bound_rows:
                bound_rows.append(row)
    if bound_rows:
        lines += ["Protected nodes against their bounds (doc/stress.rst):", ""]
        lines += table(("corner", "node", "state", "DC level (V)", "first-order bound (V)", "extended bound (V)"),
                       bound_rows) + [""]

    # HIGHEST VDDH
    if "VDDH" in supplies:
        limits = []
        for corner in corners:
            rows, figures, _ = stress[corner["name"]]
            where = f"build/stress/{corner['name']}/{name}/stress.txt"
            needed = ("vddh_max_v", "vddh_max_binding", "vddh_max_simulated_worst_v", "vddh_max_worst")
            missing = [key for key in needed if key not in figures]
            if missing:
                raise DatasheetError(f"{where}: no {', '.join(missing)}")
            models = {row["device"]: row["model"] for row in rows}
            device, pair, first = figures["vddh_max_binding"]
            worst_device, worst_pair, _, _ = figures["vddh_max_worst"]
            if device not in models or worst_device not in models:
                raise DatasheetError(f"{where}: a vddh_max device is not in stress_devices.csv")
            limits.append((corner["name"], number(figures["vddh_max_v"], 3), f"{models[device]} {pair}",
                           number(figures["vddh_max_simulated_worst_v"], 4), f"{models[worst_device]} {worst_pair}"))
        lines += ["Highest VDDH with VDD up, to first order from the thresholds of the protection devices, and the "
                  "worst stress of the operating runs simulated at that VDDH (doc/stress.rst):", ""]
        lines += table(("corner", "VDDH max (V)", "binding device", "simulated worst there (V)", "worst device"),
                       limits) + [""]

    # TEMPLATE
    lines += template_lines(name, our_size[0])
    return "\n".join(lines).rstrip("\n") + "\n"


# (figure, words, unit, the kit cell's figure and what it measures where it differs)
DELAY_FIGURES = [
    ("worst_10f_ns", "worst delay, 10 fF", "ns", "kit_worst_10f_ns", ""),
    ("worst_100f_ns", "worst delay, 100 fF", "ns", "kit_worst_100f_ns", ""),
    ("history_pct", "delay 10 ns after the opposite edge, change", "%", "kit_history_pct", ""),
    ("iddh_static_na", "static VDDH current, larger state", "nA", "kit_idd_static_na", "VDD current"),
    ("energy_pj", "VDDH energy of a 50 MHz cycle, 10 fF", "pJ", "kit_energy_pj", "VDD energy"),
]


def delay_lines(name, nearest, config, build, corner):
    path = build / "delay" / corner / name / delay.FIGURES_FILE
    try:
        values = delay.read_figures(path, name)
    except DelayError as problem:
        raise DatasheetError(str(problem)) from problem
    limits = spec_rows(config)
    lines = ["## Delay bench", "",
             f"At {corner}: benches/delay_{name}.sp, the deck that signoff runs, here run on the extracted "
             f"netlist by `python -m iclevelshift.delay {name}` ({shown_path(path)}). A VDD-level input comes "
             "from sg13g2_buf_1 on a 0.1 ns ramp, a VDDH-level input from a 0.1 ns ramp; the worst delay is the "
             f"slowest rise or fall from any input, from each pin's own rail. {nearest} takes the same inputs "
             "and loads in the same bench, from the kit's SPICE netlist, which has no wiring capacitance. Edges "
             "start from the DC operating point. The limits are the specification's rows at this corner.", ""]
    rows = []
    for figure, words, unit, kit_figure, kit_words in DELAY_FIGURES:
        if figure not in values:
            continue
        kit = number(values[kit_figure], 4 if unit == "pJ" else 3)
        if kit_words:
            kit += f" ({kit_words})"
        rows.append((f"{words} ({unit})", number(values[figure], 4 if unit == "pJ" else 3), kit,
                     limit_text(limits.get(f"delay_{name}.{figure}", []))))
    lines += table(("figure", name, nearest, "limit"), rows) + [""]
    return lines


def template_lines(name, width):
    row = load_template()
    lines = ["## Row template", "",
             "As iclevelshift.template read them from the kit's rule table (sg13g2_tech_default.json) and the "
             "DigiBnd checks of its sg13g2_maximal.drc deck.", ""]
    lines += table(("item", "value (um)"), [
        ("NWell enclosure of thick PMOS (NW.c1.dig)", f"{row.thick_pmos_enclosure:g}"),
        ("NWell space to thick NMOS (NW.d1.dig)", f"{row.thick_nmos_space:g}"),
        ("NWell enclosure of thick tie (NW.e1.dig)", f"{row.thick_tie_enclosure:g}"),
        ("NWell space, different nets (NW.b1)", f"{row.well_space:g}"),
        ("ThickGateOx space (TGO.e)", f"{row.thick_oxide_space:g}"),
        ("pSD edge past a PMOS gate (pSD.i1)", f"{row.rules['pSD_i1']:g}"),
        ("pSD edge short of an NMOS gate (pSD.j1)", f"{row.rules['pSD_j1']:g}"),
        ("PMOS to NMOS gate on one poly line", f"{row.gate_gap:g}"),
    ]) + [""]
    tracks = ", ".join(f"{x:g}" for x in row.pin_tracks(width))
    lines += [f"Pin tracks of {name} (x, um): {tracks}.", ""]
    return lines


# PICTURE

def render(gds, png):
    import klayout.lay as lay

    lyp = kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    with files.replacing(png) as temporary:
        view.save_image(str(temporary), 900, 700)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iclevelshift.datasheet",
                                     description="One datasheet page for each cell from the built views.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out-dir", type=Path, default=BUILD / "datasheets")
    parser.add_argument("--build-dir", type=Path, default=BUILD)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--cells-toml", type=Path, default=CELLS_TOML)
    parser.add_argument("--no-picture", action="store_true")
    args = parser.parse_args(argv)

    try:
        kit = kit_root()
        args.out_dir.mkdir(parents=True, exist_ok=True)
        for name in args.cells:
            text = datasheet(name, args.cells_toml, args.config, args.build_dir, kit)
            files.write_text(args.out_dir / f"{name}.md", text)
            if not args.no_picture:
                render(args.build_dir / "gds" / f"{name}.gds", args.out_dir / f"{name}.png")
            print(f"wrote {shown_path(args.out_dir / f'{name}.md')}")
    except (DatasheetError, LibertyError, SpiceError, KitError, OSError) as problem:
        print(f"datasheet: error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
