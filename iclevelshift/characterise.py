import argparse
import json
import sys
from pathlib import Path

from iclevelshift import cells, files, logic, spice
from iclevelshift.cells import CELLS_TOML
from iclevelshift.kit import KitError
from iclevelshift.spice import SpiceError

# GRID
# Slews are 20 % to 80 % of the pin's own rail, in ns; loads are in pF for drive 1 and scale with drive.
SLEWS_NS = (0.01, 0.04, 0.1, 0.3, 1.0)
LOADS_PF = (0.001, 0.004, 0.01, 0.03, 0.1)
NOMINAL = (2, 2)  # grid point of the capacitance runs and of the Verilog delays

DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLED = 0.02  # share of the rail the output must reach by the end of each half
QUIET = 0.01    # supply current at the end of each half, as a share of its peak during the edge
LONGER = 3      # times a run is repeated with its half period doubled before the output is taken as stuck

# A timing table must re-simulate within 5 % or 2 ps of ngspice anywhere inside its grid. The probes between
# grid points are held to PROBE_MARGIN of that, because a point between two probes can miss by a little more.
LOOKUP_SHARE = 0.05
LOOKUP_NS = 0.002
PROBE_MARGIN = 0.8
ROUNDS = 4      # rounds of splitting table cells before a table that still misses a probe stops the run

TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6 gmin=1e-15"   # gmin as in the sign-off


class CharacterisationError(RuntimeError):
    pass


class Unsettled(CharacterisationError):
    pass


# CELL

class Cell:
    def __init__(self, name, table, where):
        self.name = name
        self.ports = list(table["ports"])
        self.supplies = dict(table["supplies"])
        self.drive = table.get("drive", 1)
        self.settle = table.get("settle_ns", 1.0)   # first guess; edge_runs doubles it where needed
        self.isolation = table.get("isolation")
        pins = table["pins"]
        self.inputs = [port for port in self.ports if pins.get(port, {}).get("direction") == "input"]
        outputs = [port for port in self.ports if pins.get(port, {}).get("direction") == "output"]
        if len(outputs) != 1:
            raise CharacterisationError(f"{where}: {name}: expected one output, found {len(outputs)}")
        self.output = outputs[0]
        self.levels = {}
        for pin in self.inputs + outputs:
            level = pins[pin].get("level")
            # a level may be a rail the cell has no pin for, as VDDH for a down-shifter's input
            if not level or self.supplies.get(level) == "ground":
                raise CharacterisationError(f"{where}: {name}: pin {pin} needs a power rail as level")
            self.levels[pin] = level
        grounds = [pin for pin, kind in self.supplies.items() if kind == "ground"]
        if len(grounds) != 1:
            raise CharacterisationError(f"{where}: {name}: expected one ground supply")
        self.ground = grounds[0]
        self.powers = [pin for pin, kind in self.supplies.items() if kind == "power"]
        self.rails = {**self.supplies, **{level: "power" for level in self.levels.values()}}
        self.function = table["function"]
        try:
            self.tree = logic.parse(self.function, self.inputs)
        except logic.FunctionError as error:
            raise CharacterisationError(f"{where}: {name}: {error}") from None

    def value(self, state):
        return logic.evaluate(self.tree, state)

    def loads(self):
        return tuple(load * self.drive for load in LOADS_PF)


def load_cell(name, cells_path=CELLS_TOML):
    table = cells.load_cell(name, ("function", "ports", "supplies", "pins"), cells_path, CharacterisationError)
    return Cell(name, table, cells.shown_path(cells_path))


# DECKS

def state_text(state):
    return "_".join(f"{pin}{state[pin]}" for pin in sorted(state)) or "none"


def instance(cell):
    return f"xdut {' '.join(cell.ports)} {cell.name}"


def sources(cell, volts):
    return [f"v{pin} {pin} 0 {volts[pin]}" for pin in cell.supplies]


def half_period(ramp, load, cell):
    """Time for one input edge and the output to settle, in ns."""
    return ramp + cell.settle + 0.06 * load * 1000 / cell.drive


def output_edge(cell, state, pin, input_edge):
    """Direction of the output when pin makes input_edge with the other inputs at state."""
    high = cell.value({**state, pin: 1})
    rises = (high == 1) == (input_edge == "rise")
    return "rise" if rises else "fall"


def edge_deck(cell, corner, netlist, volts, pin, state, slew, load, input_edge, timing=True, stretch=1):
    """One edge of input pin from its settled DC state, with the other inputs held at state."""
    in_rail = volts[cell.levels[pin]]
    out_rail = volts[cell.levels[cell.output]]
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    half = half_period(ramp, load, cell) * stretch
    start = 0.02
    stop = start + half + 0.02
    # 5 ps or a tenth of the ramp, loosened on windows past 10 ns, where every edge is slow
    step = min(max(0.005, half / 2000), max(ramp / 10, 0.001))
    direction = output_edge(cell, state, pin, input_edge)
    before, after = (0.0, in_rail) if input_edge == "rise" else (in_rail, 0.0)
    output = cell.output.lower()

    lines = [
        f"* {cell.name} {pin} {input_edge} at {slew} ns and {load} pF, {state_text(state)}",
        spice.header(corner),
        f'.include "{netlist}"',
        OPTIONS,
        instance(cell),
        *sources(cell, volts),
    ]
    for other, value in state.items():
        lines.append(f"v{other} {other} 0 {volts[cell.levels[other]] * value}")
    points = [(0, before), (start * 1e-9, before), ((start + ramp) * 1e-9, after)]
    lines.append(f"v{pin} {pin} 0 {spice.pwl(points)}")
    lines.append(f"cload {cell.output} 0 {load}p")
    lines.append(f".tran {step / 5:.6g}n {stop:.6g}n 0 {step:.6g}n")

    names = []

    def measure(name, text):
        lines.append(f".meas tran {name} {text}")
        names.append(name)

    window = f"from={start:.6g}n to={start + half:.6g}n"
    measure("q_in_1", f"integ i(v{pin.lower()}) {window}")
    if timing:
        measure("in1", f"when v({pin.lower()})={in_rail * DELAY_THRESHOLD:.6g} {input_edge}=1 td={start:.6g}n")
        for label, share in (("mid", DELAY_THRESHOLD), ("low", SLEW_LOW), ("high", SLEW_HIGH)):
            measure(f"out1_{label}", f"when v({output})={out_rail * share:.6g} {direction}=1 td={start:.6g}n")
        measure("end1", f"find v({output}) at={start + half:.6g}n")
        tail = f"from={start + 0.98 * half:.6g}n to={start + half:.6g}n"
        for supply in cell.powers:
            source = f"i(v{supply.lower()})"
            measure(f"q_{supply.lower()}_1", f"integ {source} {window}")
            measure(f"top_{supply.lower()}_1", f"max {source} {window}")
            measure(f"bottom_{supply.lower()}_1", f"min {source} {window}")
            measure(f"tail_{supply.lower()}_1", f"avg {source} {tail}")
    lines.append(".end")
    return "\n".join(lines) + "\n", names, {"first": direction, "half": half, "in_rail": in_rail,
                                             "out_rail": out_rail, "input_edge": input_edge}


def leakage_deck(cell, corner, netlist, volts, state):
    lines = [
        f"* {cell.name} leakage, {state_text(state)}",
        spice.header(corner),
        f'.include "{netlist}"',
        OPTIONS,
        instance(cell),
        *sources(cell, volts),
    ]
    for pin, value in state.items():
        lines.append(f"v{pin} {pin} 0 {volts[cell.levels[pin]] * value}")
    lines.append(".tran 10p 2n")
    names = []
    for source in cell.powers + cell.inputs:
        name = f"i_{source.lower()}"
        lines.append(f".meas tran {name} avg i(v{source.lower()}) from=1n to=2n")
        names.append(name)
    lines.append(".end")
    return "\n".join(lines) + "\n", names


# FIGURES

def leakage_power(cell, volts, state, values, inputs=True):
    """Static power in pW from each supply, with what a high input draws (gate leakage mostly) booked
    to the rail of its driver. An input on a rail the cell has no pin for is left out, as the cell cannot
    name that rail in its leakage."""
    power = {supply: -values[f"i_{supply.lower()}"] * volts[supply] * 1e12 for supply in cell.powers}
    for pin in cell.inputs if inputs else ():
        rail = cell.levels[pin]
        if rail in power:
            power[rail] += -values[f"i_{pin.lower()}"] * volts[rail] * state[pin] * 1e12
    return power


def edge_figures(values, info, load, volts, cell, leakage_after):
    """Delays and slews in ns and energies in pJ of both output edges."""
    figures = {}
    direction = {1: info["first"], 2: "fall" if info["first"] == "rise" else "rise"}
    for index in (index for index in (1, 2) if f"in{index}" in values):
        rising = direction[index] == "rise"
        low, high = values[f"out{index}_low"], values[f"out{index}_high"]
        delay = (values[f"out{index}_mid"] - values[f"in{index}"]) * 1e9
        slew = ((high - low) if rising else (low - high)) * 1e9
        if slew <= 0:
            raise CharacterisationError(f"output edge {index} crosses its thresholds out of order")
        target = info["out_rail"] if rising else 0.0
        if abs(values[f"end{index}"] - target) > SETTLED * info["out_rail"]:
            raise Unsettled(f"output has not settled by the end of edge {index} "
                            f"({values[f'end{index}']:.4g} V against {target:.4g} V)")
        for supply in cell.powers:
            # the source current is negative while it delivers, so static current adds to it
            name = supply.lower()
            static = leakage_after[index][supply] * 1e-12 / volts[supply]
            peak = max(abs(values[f"top_{name}_{index}"]), abs(values[f"bottom_{name}_{index}"]))
            moving = values[f"tail_{name}_{index}"] + static
            if abs(moving) > QUIET * peak:
                raise Unsettled(f"{supply} still carries {moving:.3g} A beyond its leakage at the end of "
                                f"edge {index}, against a peak of {peak:.3g} A")
        energy = {}
        window = info["half"] * 1e-9
        for supply in cell.powers:
            # the source current is negative while it delivers charge
            joules = -values[f"q_{supply.lower()}_{index}"] * volts[supply]
            joules -= leakage_after[index][supply] * 1e-12 * window
            if rising and supply == cell.levels[cell.output]:
                joules -= load * 1e-12 * volts[supply] ** 2
            energy[supply] = joules * 1e12
        figures["rise" if rising else "fall"] = {"delay": delay, "slew": slew, "energy": energy}
    return figures


def input_charge(values, input_edge):
    """Charge into the input on its rise, or back out on its fall, in pC; positive for a load."""
    sign = -1 if input_edge == "rise" else 1
    return sign * values["q_in_1"] * 1e12


def slowest(candidates, edge):
    """The candidate whose edge has the largest delay; the first one on a tie."""
    if not candidates:
        raise CharacterisationError("no side state to choose from")
    best = None
    for candidate in candidates:
        if best is None or candidate[edge]["delay"] > best[edge]["delay"]:
            best = candidate
    return best


def largest(values):
    if not values:
        raise CharacterisationError("no value to choose from")
    return max(values)


# TABLES

def misses(measured, looked_up, margin=1.0):
    """True when the two differ by more than margin times both LOOKUP_SHARE of the smaller and LOOKUP_NS."""
    limit = margin * max(LOOKUP_SHARE * min(abs(measured), abs(looked_up)), LOOKUP_NS)
    return abs(measured - looked_up) > limit


def interval(axis, point):
    """Index of the first point of the axis interval that holds point."""
    if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise CharacterisationError(f"axis {axis} is not a rising list of two or more points")
    if not axis[0] <= point <= axis[-1]:
        raise CharacterisationError(f"{point:g} lies outside the axis {axis}")
    for index in range(len(axis) - 2):
        if point <= axis[index + 1]:
            return index
    return len(axis) - 2


def bilinear(slews, loads, rows, slew, load):
    """Look-up of a table (rows by slew, columns by load) inside its grid, as a static timing analyser reads it."""
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CharacterisationError(f"table is not {len(slews)} rows of {len(loads)}")
    row = interval(slews, slew)
    column = interval(loads, load)
    slew_share = (slew - slews[row]) / (slews[row + 1] - slews[row])
    load_share = (load - loads[column]) / (loads[column + 1] - loads[column])
    near = rows[row][column] + load_share * (rows[row][column + 1] - rows[row][column])
    far = rows[row + 1][column] + load_share * (rows[row + 1][column + 1] - rows[row + 1][column])
    return near + slew_share * (far - near)


def midpoints(axis):
    return [round((axis[index] + axis[index + 1]) / 2, 6) for index in range(len(axis) - 1)]


def probe_points(slews, loads):
    """The midpoint of every edge and the centre of every cell of the grid."""
    middle_slews, middle_loads = midpoints(slews), midpoints(loads)
    return ([(slew, load) for slew in middle_slews for load in loads]
            + [(slew, load) for slew in slews for load in middle_loads]
            + [(slew, load) for slew in middle_slews for load in middle_loads])


def on_line(low, high, value_low, value_high, point):
    return value_low + (point - low) / (high - low) * (value_high - value_low)


def splits(slews, loads, rows, probes):
    """Slews and loads to add to the grid where the table's look-up misses a probe by more than PROBE_MARGIN
    of the limit. An edge probe adds its own axis. A centre adds the one axis that alone would bring its look-up
    within the limit, the one already being added or else the closer, and both where neither would."""
    new_slews, new_loads = set(), set()
    centres = []
    for (slew, load), measured in probes.items():
        if not misses(measured, bilinear(slews, loads, rows, slew, load), PROBE_MARGIN):
            continue
        if slew in slews:
            new_loads.add(load)
        elif load in loads:
            new_slews.add(slew)
        else:
            centres.append((slew, load, measured))

    for slew, load, measured in centres:
        row, column = interval(slews, slew), interval(loads, load)
        sides = [(slews[row], load), (slews[row + 1], load), (slew, loads[column]), (slew, loads[column + 1])]
        if any(side not in probes for side in sides):
            raise CharacterisationError(f"centre probe ({slew}, {load}) comes without the probes of its edges")
        # the look-up at the centre once its load, or its slew, is on the grid
        with_load = on_line(slews[row], slews[row + 1], probes[sides[0]], probes[sides[1]], slew)
        with_slew = on_line(loads[column], loads[column + 1], probes[sides[2]], probes[sides[3]], load)
        choices = []
        if not misses(measured, with_load, PROBE_MARGIN):
            choices.append((load in new_loads, -abs(measured - with_load), "load"))
        if not misses(measured, with_slew, PROBE_MARGIN):
            choices.append((slew in new_slews, -abs(measured - with_slew), "slew"))
        if not choices:
            new_slews.add(slew)
            new_loads.add(load)
        elif max(choices)[2] == "load":
            new_loads.add(load)
        else:
            new_slews.add(slew)
    return new_slews, new_loads


# CHARACTERISATION OF ONE CELL AT ONE CORNER

class Characteriser:
    def __init__(self, cell, corner, netlist, run_dir, workers):
        self.cell = cell
        self.corner = corner
        self.netlist = Path(netlist).resolve()
        if not self.netlist.is_file():
            raise CharacterisationError(f"netlist not found: {netlist}")
        self.run_dir = Path(run_dir)
        self.workers = workers
        self.volts = spice.rail_voltages(corner, cell.rails)
        self.leakage = {}

    def run(self, jobs, late=False):
        try:
            return spice.run_all(jobs, self.workers, late)
        except SpiceError as error:
            raise CharacterisationError(str(error)) from None

    def measure_leakage(self):
        jobs = {}
        for state in logic.input_states(self.cell.inputs):
            deck, names = leakage_deck(self.cell, self.corner, self.netlist, self.volts, state)
            jobs[state_text(state)] = (self.run_dir / f"leakage_{state_text(state)}", deck, names)
        results = self.run(jobs)
        table = []
        for state in logic.input_states(self.cell.inputs):
            values = results[state_text(state)]
            power = leakage_power(self.cell, self.volts, state, values)

            # the edge runs integrate the supply currents alone, so only those are taken off their energy
            self.leakage[state_text(state)] = leakage_power(self.cell, self.volts, state, values, inputs=False)
            table.append({"state": state, "power_pw": power})
        return table

    def edge_runs(self, pin, states, points):
        """Run each edge of pin from its settled state for every side state and (slew, load) point.

        A run whose output or supply current has not settled by the end of its window is run again with
        the window doubled, at most LONGER times."""
        pending = {(state_text(state), slew, load, edge): (state, slew, load, edge)
                   for state, _ in states for slew, load in points for edge in ("rise", "fall")}
        figures = {}
        attempt = 0
        while pending:
            jobs = {}
            infos = {}
            for key, (state, slew, load, edge) in pending.items():
                deck, names, info = edge_deck(self.cell, self.corner, self.netlist, self.volts,
                                              pin, state, slew, load, edge, stretch=2 ** attempt)
                folder = f"edge_{pin}_{edge}_{state_text(state)}_{slew * 1000:g}ps_{load * 1000:g}fF"
                jobs[key] = (self.run_dir / folder, deck, names)
                infos[key] = info
            results = self.run(jobs, late=True)

            unsettled = {}
            for key, (state, slew, load, edge) in pending.items():
                after = {1: self.leakage[state_text({**state, pin: 1 if edge == "rise" else 0})]}
                try:
                    if isinstance(results[key], spice.MeasureFailed):
                        # an output that has not crossed its thresholds within the window
                        raise Unsettled(str(results[key]))
                    found = edge_figures(results[key], infos[key], load, self.volts, self.cell, after)
                except Unsettled as error:
                    if attempt == LONGER:
                        raise CharacterisationError(f"{jobs[key][0]}: {error}") from None
                    unsettled[key] = (state, slew, load, edge)
                    continue
                except CharacterisationError as error:
                    raise CharacterisationError(f"{jobs[key][0]}: {error}") from None
                figures.setdefault(key[:3], {}).update(found)
            pending = unsettled
            attempt += 1
        return figures

    def arc(self, pin):
        states = logic.sensitising_states(self.cell.tree, self.cell.inputs, pin)
        if not states:
            return None
        senses = {high for _, high in states}
        if len(senses) != 1:
            raise CharacterisationError(f"{self.cell.name}: {pin} is not unate")
        sense = "positive_unate" if senses.pop() == 1 else "negative_unate"

        slews = list(SLEWS_NS)
        loads = list(self.cell.loads())
        figures = self.edge_runs(pin, states, [(slew, load) for slew in slews for load in loads])
        added_slews, added_loads = set(), set()

        # probe between the grid points, split the table cells whose look-up misses, and probe the new cells
        for split in range(ROUNDS + 1):
            probes = probe_points(slews, loads)
            figures.update(self.edge_runs(pin, states, [point for point in probes
                                                        if not self.measured(figures, states, point)]))
            tables = self.tables(states, figures, slews, loads)
            probed = self.tables(states, figures, None, None, probes)
            new_slews, new_loads = set(), set()
            for name in TIMING:
                found_slews, found_loads = splits(slews, loads, tables[name], probed[name])
                new_slews |= found_slews
                new_loads |= found_loads
            if not new_slews and not new_loads:
                break
            if split == ROUNDS:
                raise CharacterisationError(
                    f"{self.cell.name} {pin}: the tables still miss ngspice between grid points after {ROUNDS} "
                    f"splits, at slews {sorted(new_slews)} ns and loads {sorted(new_loads)} pF")
            added_slews |= new_slews
            added_loads |= new_loads
            slews = sorted(set(slews) | new_slews)
            loads = sorted(set(loads) | new_loads)
            figures.update(self.edge_runs(pin, states, [(slew, load) for slew in slews for load in loads
                                                        if not self.measured(figures, states, (slew, load))]))
        return {"pin": pin, "sense": sense, "states": [state for state, _ in states],
                "slews": slews, "loads": loads, "added_slews": sorted(added_slews),
                "added_loads": sorted(added_loads), **tables}

    @staticmethod
    def measured(figures, states, point):
        return all((state_text(state), *point) in figures for state, _ in states)

    def tables(self, states, figures, slews, loads, points=None):
        """Tables of the slowest state at each point: lists of rows when slews and loads are given,
        else dicts keyed by point."""
        if points is None:
            points = [(slew, load) for slew in slews for load in loads]
        chosen = {}
        for slew, load in points:
            candidates = [figures[(state_text(state), slew, load)] for state, _ in states]
            chosen[(slew, load)] = {edge: slowest(candidates, edge)[edge] for edge in ("rise", "fall")}

        def pick(edge, what, supply=None):
            def value(point):
                figure = chosen[point][edge][what]
                return figure[supply] if supply else figure
            if slews is None:
                return {point: value(point) for point in points}
            return [[value((slew, load)) for load in loads] for slew in slews]

        result = {
            "cell_rise": pick("rise", "delay"), "rise_transition": pick("rise", "slew"),
            "cell_fall": pick("fall", "delay"), "fall_transition": pick("fall", "slew"),
        }
        if slews is not None:
            result["energy"] = {supply: {"rise": pick("rise", "energy", supply),
                                         "fall": pick("fall", "energy", supply)}
                                for supply in self.cell.powers}
        return result

    def capacitance(self, pin):
        """Charge over swing of pin in every state of the other inputs, the largest of each edge."""
        others = [name for name in self.cell.inputs if name != pin]
        point = (SLEWS_NS[NOMINAL[0]], self.cell.loads()[NOMINAL[1]])
        jobs = {}
        for state in logic.input_states(others):
            for edge in ("rise", "fall"):
                deck, names, _ = edge_deck(self.cell, self.corner, self.netlist, self.volts, pin, state,
                                           *point, edge, timing=False)
                folder = f"capacitance_{pin}_{edge}_{state_text(state)}"
                jobs[(state_text(state), edge)] = (self.run_dir / folder, deck, names)
        results = self.run(jobs)
        swing = self.volts[self.cell.levels[pin]]
        edges = {}
        for edge in ("rise", "fall"):
            values = [input_charge(found, edge) / swing for (state, which), found in results.items() if which == edge]
            if min(values) <= 0:
                raise CharacterisationError(f"{self.cell.name}: {pin} {edge} capacitance is not positive")
            edges[edge] = largest(values)
        return edges

    def characterise(self):
        leakage = self.measure_leakage()
        arcs = [arc for arc in (self.arc(pin) for pin in self.cell.inputs) if arc]
        capacitance = {pin: self.capacitance(pin) for pin in self.cell.inputs}
        return {
            "cell": self.cell.name, "corner": self.corner["name"], "volts": self.volts,
            "thresholds": {"delay": DELAY_THRESHOLD, "slew_low": SLEW_LOW, "slew_high": SLEW_HIGH},
            "nominal": {"slew": SLEWS_NS[NOMINAL[0]], "load": self.cell.loads()[NOMINAL[1]]},
            "leakage": leakage, "arcs": arcs, "capacitance": capacitance,
        }


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iclevelshift.characterise",
                                     description="Characterise cells on their extracted netlists with ngspice.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--config", default="signoff/iclevelshiftcells.toml")
    parser.add_argument("--corner", action="append", help="default: every corner of the configuration")
    parser.add_argument("--netlist-dir", default="build/extracted")
    parser.add_argument("--out-dir", default="build/char")
    parser.add_argument("--cells-toml", default=str(CELLS_TOML))
    parser.add_argument("--jobs", type=int, default=spice.default_workers())
    args = parser.parse_args(argv)

    try:
        corners = spice.load_corners(args.config)
        names = [corner["name"] for corner in corners]
        for name in args.corner or []:
            if name not in names:
                raise CharacterisationError(f"{args.config}: no corner {name}")
        chosen = [corner for corner in corners if not args.corner or corner["name"] in args.corner]
        for corner in chosen:
            for name in args.cells:
                cell = load_cell(name, args.cells_toml)
                run_dir = Path(args.out_dir) / corner["name"] / name
                netlist = Path(args.netlist_dir) / f"{name}.spice"
                data = Characteriser(cell, corner, netlist, run_dir / "runs", args.jobs).characterise()
                path = Path(args.out_dir) / corner["name"] / f"{name}.json"
                files.write_text(path, json.dumps(data, indent=1) + "\n")
                print(f"wrote {path}")
    except (CharacterisationError, SpiceError, KitError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
