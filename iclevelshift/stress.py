import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from iclevelshift import characterise, files, logic, spice, threshold
from iclevelshift.cells import CELLS_TOML
from iclevelshift.kit import KitError, kit_root
from iclevelshift.spice import SpiceError

# RATINGS
# |Vgs|, |Vgd| and |Vgb| of each device type, and the shortest drawn length the rating holds for (um), from the
# SG13G2 Process Specification, sections 2.1 to 2.5.
RATINGS = {
    "sg13_lv_nmos": (1.65, 0.0),
    "sg13_lv_pmos": (1.65, 0.0),
    "sg13_hv_nmos": (3.3, 0.6),
    "sg13_hv_pmos": (3.3, 0.5),
}
VNTOL = 1e-6                    # ngspice's voltage tolerance, the only slack in the comparison
PAIRS = (("gs", "gate", "source"), ("gd", "gate", "drain"), ("gb", "gate", "body"))
STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRIVER = "sg13g2_buf_1"

# SEQUENCING
RAMP_NS = 100.0                 # supply ramps
HOLD_NS = 100.0
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
STRESS_LINE = re.compile(r"^stress (\S+) (gs|gd|gb) (\S+)$")


class StressError(RuntimeError):
    pass


# NETLIST

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float                # um
    length: float               # um
    fingers: int = 1


def value(text, where):
    """A SPICE number; the scale is its suffix's first letter, or meg."""
    match = NUMBER.match(text)
    suffix = match.group(2).lower() if match else None
    if suffix is not None and suffix.startswith("meg"):
        return float(match.group(1)) * 1e6
    if suffix is None or suffix[:1] not in UNITS:
        raise StressError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * UNITS[suffix[:1]]


def parse_netlist(text, cell):
    """Ports and transistors of subcircuit cell; any line that is not a device, capacitor or comment fails."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    devices = []
    inside = False
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) > 1 and tokens[1] == cell:
                inside = True
                ports = tokens[2:]
            continue
        if not inside:
            continue
        if head == ".ends":
            break
        where = f"netlist line {number}"
        if head.startswith("x"):
            if len(tokens) < 6:
                raise StressError(f"{where}: too few terminals: {line.strip()}")
            params = {}
            for token in tokens[6:]:
                if "=" not in token:
                    raise StressError(f"{where}: cannot read {token!r}")
                key, text_value = token.split("=", 1)
                params[key.lower()] = text_value
            if "w" not in params or "l" not in params:
                raise StressError(f"{where}: device without w or l")
            fingers = value(params.get("ng", "1"), where)
            if fingers < 1 or fingers != int(fingers):
                raise StressError(f"{where}: cannot read ng={params['ng']}")
            devices.append(Device(tokens[0].lower(), tokens[5], *(name.lower() for name in tokens[1:5]),
                                  value(params["w"], where) * 1e6, value(params["l"], where) * 1e6, int(fingers)))
        elif head.startswith("c") or head.startswith("r"):
            if len(tokens) != 4:
                raise StressError(f"{where}: cannot read {line.strip()}")
            value(tokens[3], where)
        else:
            raise StressError(f"{where}: cannot read {line.strip()}")
    if ports is None:
        raise StressError(f"no subcircuit {cell} in the netlist")
    if not inside:
        raise StressError(f"subcircuit {cell} is not closed")
    if not devices:
        raise StressError(f"subcircuit {cell} has no devices")
    return [port.lower() for port in ports], devices


def nets_of(devices):
    return sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.body)})


def rating(device):
    if device.model not in RATINGS:
        raise StressError(f"{device.name}: device type {device.model} has no rating")
    volts, shortest = RATINGS[device.model]
    if device.length < shortest - 1e-9:
        raise StressError(f"{device.name}: {device.model} drawn at L = {device.length:g} um, rated only "
                          f"from {shortest:g} um")
    return volts


# DECKS

def node(net, ports):
    return f"v({net})" if net in ports else f"v(xdut.{net})"


def measures(devices, ports):
    """Control lines that print each device's largest |Vgs|, |Vgd| and |Vgb| over the run."""
    lines = []
    for index, device in enumerate(devices):
        for pair, first, second in PAIRS:
            name = f"s{index}{pair}"
            a = node(getattr(device, first), ports)
            b = node(getattr(device, second), ports)
            lines.append(f"let {name} = vecmax(abs({a} - {b}))")
            lines.append(f'echo "stress {device.name} {pair} $&{name}"')
    return lines


def deck(title, header, netlist, cell, volts, sources, load, stop, step, devices, ports):
    stdcell = kit_root() / STDCELL_SPICE
    lines = [
        f"* {title}",
        header,
        f'.include "{netlist}"',
        f'.include "{stdcell}"',
        characterise.OPTIONS,
        f"xdut {' '.join(cell.ports)} {cell.name}",
        f"vVSS {cell.ground} 0 0",
        *sources,
        f"cload {cell.output} 0 {load}p",
        ".control",
        f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
        *measures(devices, ports),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp(points):
    if len(points) == 1:
        return f"{points[0][1]:.6g}"
    return spice.pwl([(time * 1e-9, level) for time, level in points])


def input_source(cell, pin, level_points, volts):
    """A VDD-domain input is driven by the kit's buffer, a VDDH-domain input by the ramp itself."""
    if cell.levels[pin] == "VDD":
        return [f"x{pin}drive {pin} {pin}_in VDD {cell.ground} {DRIVER}",
                f"v{pin}in {pin}_in 0 {ramp(level_points)}"]
    return [f"v{pin} {pin} 0 {ramp(level_points)}"]


def operating_runs(cell, volts):
    """Both edges of every input at the smallest and largest slew and load, in every state of the others."""
    slews = (characterise.SLEWS_NS[0], characterise.SLEWS_NS[-1])
    loads = (cell.loads()[0], cell.loads()[-1])
    runs = []
    for pin in cell.inputs:
        rail = volts[cell.levels[pin]]
        others = [name for name in cell.inputs if name != pin]
        for state in logic.input_states(others):
            for slew in slews:
                for load in loads:
                    edge = slew / (characterise.SLEW_HIGH - characterise.SLEW_LOW)
                    half = 2 * characterise.half_period(edge, load, cell)
                    start = 0.1
                    sources = [f"v{supply} {supply} 0 {volts[supply]}" for supply in cell.powers]
                    sources += input_source(cell, pin, [(0, 0), (start, 0), (start + edge, rail),
                                                        (start + half, rail), (start + half + edge, 0)], volts)
                    for other, level in state.items():
                        sources += input_source(cell, other, [(0, volts[cell.levels[other]] * level)], volts)
                    name = f"edge_{pin}_{characterise.state_text(state)}_{slew * 1000:g}ps_{load * 1000:g}fF"
                    step = min(max(0.005, half / 2000), max(edge / 10, 0.001))
                    runs.append((name, sources, load, start + 2 * half + 0.1, step))
    return runs


def supply_steps(volts):
    """(time, VDD, VDDH) corners of the sequencing waveform: every supply move with the other on and off."""
    vdd, vddh = volts["VDD"], volts["VDDH"]
    levels = [(vdd, vddh), (0, vddh), (vdd, vddh), (vdd, 0), (vdd, vddh), (0, vddh), (0, 0), (0, vddh),
              (vdd, vddh)]
    points = [(0.0, *levels[0])]
    time = HOLD_NS
    for level in levels[1:]:
        points.append((time, *points[-1][1:]))
        time += RAMP_NS
        points.append((time, *level))
        time += HOLD_NS
    points.append((time, *levels[-1]))
    return points


def sequencing_runs(cell, volts):
    """Settled supply moves for a cell with VDDH. For a cell with inputs on VDDH instead, VDD ramped down and
    up with each input state held, and with VDD at 0 V every such input switched both ways at the smallest and
    largest slew and load."""
    if "VDDH" in cell.supplies:
        return settled_sequencing_runs(cell, volts)
    high_inputs = [pin for pin in cell.inputs if cell.levels[pin] != "VDD"]
    vdd_inputs = [pin for pin in cell.inputs if cell.levels[pin] == "VDD"]
    if not high_inputs:
        return []
    runs = []

    # supply ramps
    points = [(time, vdd, volts[cell.levels[high_inputs[0]]]) for time, vdd, _ in supply_steps(volts)][:7]
    vdd_points = [(time, level) for time, level, _ in points]
    for state in logic.input_states(cell.inputs):
        sources = [f"vVDD VDD 0 {ramp(vdd_points)}"]
        for pin, level in state.items():
            if pin in vdd_inputs:
                # the driver's input follows VDD, so the input stays at its state while VDD is up
                sources += [f"x{pin}drive {pin} {pin}_in VDD {cell.ground} {DRIVER}",
                            f"b{pin}in {pin}_in 0 v = v(VDD) * {level}"]
            else:
                sources.append(f"v{pin} {pin} 0 {volts[cell.levels[pin]] * level}")
        runs.append((f"sequence_{characterise.state_text(state)}", sources, cell.loads()[0], points[-1][0] + 1.0, 0.5))

    # edges of the VDDH-level inputs with VDD at 0 V (case C1)
    for pin in high_inputs:
        rail = volts[cell.levels[pin]]
        others = [name for name in cell.inputs if name != pin]
        for state in logic.input_states(others):
            for slew in (characterise.SLEWS_NS[0], characterise.SLEWS_NS[-1]):
                for load in (cell.loads()[0], cell.loads()[-1]):
                    edge = slew / (characterise.SLEW_HIGH - characterise.SLEW_LOW)
                    half = 2 * characterise.half_period(edge, load, cell)
                    start = 0.1
                    sources = ["vVDD VDD 0 0"]
                    sources += [f"v{pin} {pin} 0 {ramp([(0, 0), (start, 0), (start + edge, rail), (start + half, rail), (start + half + edge, 0)])}"]
                    for other, level in state.items():
                        sources.append(f"v{other} {other} 0 {volts[cell.levels[other]] * level}")
                    name = (f"vdd_off_{pin}_{characterise.state_text(state)}_{slew * 1000:g}ps_"
                            f"{load * 1000:g}fF")
                    step = min(max(0.005, half / 2000), max(edge / 10, 0.001))
                    runs.append((name, sources, load, start + 2 * half + 0.1, step))
    return runs


# Each run starts from the DC operating point of its first supply levels, so a VDD-off phase starts settled
# instead of from a node still drifting after VDD went down.
SETTLED_MOVES = (("vdd_down", (1, 1), (0, 1)), ("vdd_up", (0, 1), (1, 1)), ("vddh_up", (1, 0), (1, 1)),
                 ("vddh_down", (1, 1), (1, 0)), ("vddh_up_vdd_off", (0, 0), (0, 1)),
                 ("vddh_down_vdd_off", (0, 1), (0, 0)))
SETTLED_LEAD_NS = 10.0


def settled_sequencing_runs(cell, volts):
    """One supply move a run, VDD and VDDH each ramped with the other on and off, from the settled state, in
    every input state."""
    if "VDDH" not in cell.supplies:
        raise StressError(f"{cell.name}: settled sequencing runs need a VDDH supply")
    if any(cell.levels[pin] != "VDD" for pin in cell.inputs):
        raise StressError(f"{cell.name}: settled sequencing runs take VDD-level inputs only")
    runs = []
    for state in logic.input_states(cell.inputs):
        for move, before, after in SETTLED_MOVES:
            times = (0.0, SETTLED_LEAD_NS, SETTLED_LEAD_NS + RAMP_NS)
            levels = {supply: [volts[supply] * before[index]] * 2 + [volts[supply] * after[index]]
                      for supply, index in (("VDD", 0), ("VDDH", 1))}
            sources = [f"v{supply} {supply} 0 {ramp(list(zip(times, levels[supply])))}" for supply in levels]
            # the driver's input follows VDD as a source of its own; a behavioural copy of v(VDD) leaves some
            # cold operating points without a solution
            for pin, level in state.items():
                points = [(time, vdd * level) for time, vdd in zip(times, levels["VDD"])]
                sources += [f"x{pin}drive {pin} {pin}_in VDD {cell.ground} {DRIVER}",
                            f"v{pin}in {pin}_in 0 {ramp(points)}"]
            stop = SETTLED_LEAD_NS + RAMP_NS + HOLD_NS
            runs.append((f"{move}_{characterise.state_text(state)}", sources, cell.loads()[0], stop, 0.5))
    return runs


def run_stress(cell, devices, ports, runs, header, netlist, volts, run_dir, workers):
    jobs = {}
    for name, sources, load, stop, step in runs:
        text = deck(f"{cell.name} stress, {name}", header, netlist, cell, volts, sources, load, stop, step,
                    devices, ports)
        jobs[name] = (Path(run_dir) / name, text, [])
    spice.run_all(jobs, workers)
    return {name: read_stress(folder / "deck.log", devices) for name, (folder, _, _) in jobs.items()}


def read_stress(log, devices):
    """Largest |Vgs|, |Vgd|, |Vgb| of every device from one run's log; a missing or garbled line fails."""
    if not Path(log).is_file():
        raise StressError(f"{log}: no log")
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = STRESS_LINE.match(line.strip())
        if not match:
            continue
        try:
            volts = float(match.group(3))
        except ValueError:
            raise StressError(f"{log}: cannot read {line.strip()!r}") from None
        key = (match.group(1), match.group(2))
        if key in found:
            raise StressError(f"{log}: {key[0]} {key[1]} given twice")
        found[key] = volts
    missing = [f"{device.name} {pair}" for device in devices for pair, _, _ in PAIRS
               if (device.name, pair) not in found]
    if missing:
        raise StressError(f"{log}: no stress for {', '.join(missing[:4])}"
                          + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


# PROTECTED NODES

# every cell's supplies, which no guard protects against
RAILS = ("vdd", "vddh", "vss")


@dataclass(frozen=True)
class Protected:
    node: str
    guard: Device               # the protection device, gate on VDD or on a net made inside the cell
    far: str                    # its other terminal
    holders: tuple              # the devices that alone hold the node when the guard cuts off
    kind: str                   # "nmos": the node rises to VG - Vtn; "pmos": it falls to VG + |Vtp|


def guards(devices, ports):
    """(guard, node, far) of every thick device gated on VDD or on a net that is not a port, from each end of its
    channel that is not a port, towards an end that is not a rail. A diode-connected device is a bias, not a
    guard."""
    found = []
    for device in devices:
        if device.model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        if device.gate in ports and device.gate != "vdd":
            continue
        if device.gate in (device.drain, device.source):
            continue
        for node, far in ((device.source, device.drain), (device.drain, device.source)):
            if node not in ports and far not in RAILS:
                found.append((device, node, far))
    return found


def protected_nodes(devices, ports, high="vddh"):
    """Nodes that a guard alone lets up or down: NMOS guards above thin pull-downs, PMOS guards below thick PMOS
    whose source is on high. A node that any other device drives is not protected."""
    found_guards = guards(devices, ports)
    found = []
    for guard, node, far in found_guards:
        if guard.model == "sg13_hv_nmos":
            holders = tuple(device for device in devices if device is not guard
                            and device.model == "sg13_lv_nmos" and node in (device.drain, device.source))
            kind = "nmos"
        else:
            holders = tuple(device for device in devices if device is not guard
                            and device.model == "sg13_hv_pmos" and node in (device.drain, device.source)
                            and high in (device.drain, device.source))
            kind = "pmos"
        beside = [other for other, other_node, _ in found_guards if other_node == node and other.model == guard.model]
        drivers = [device for device in devices if node in (device.drain, device.source)
                   and device not in holders and device not in beside]
        if holders and not drivers:
            found.append(Protected(node, guard, far, holders, kind))
    return found


def signal_nets(cell, devices):
    """Nets an input can move, through a gate onto a channel or along a channel, never across a rail."""
    rails = {supply.lower() for supply in cell.supplies}
    reached = {pin.lower() for pin in cell.inputs}
    grown = True
    while grown:
        grown = False
        for device in devices:
            ends = (device.drain, device.source)
            if device.gate in reached or any(end in reached for end in ends):
                for end in ends:
                    if end not in rails and end not in reached:
                        reached.add(end)
                        grown = True
    return reached


def bias_nets(cell, devices, ports):
    """Nets made inside the cell that no input can move, such as the gate nodes of the second core."""
    signals = signal_nets(cell, devices)
    return [net for net in nets_of(devices) if net not in signals and net not in ports]


# Leakage-held nodes converge only at tight tolerances. At ngspice's default reltol of 1e-3 the operating point
# of a latch node stops up to 0.2 V short at the cold corner.
OPERATING_POINT_OPTIONS = ".option gmin=1e-15 reltol=1e-6 abstol=1e-15"


def operating_point_deck(cell, header, netlist, volts, state, nets, ports, options=OPERATING_POINT_OPTIONS):
    lines = [
        f"* {cell.name} operating point, {characterise.state_text(state)}",
        header,
        f'.include "{netlist}"',
        options,
        f"xdut {' '.join(cell.ports)} {cell.name}",
        f"vVSS {cell.ground} 0 0",
        *[f"v{supply} {supply} 0 {volts[supply]}" for supply in cell.powers],
        *[f"v{pin} {pin} 0 {volts[cell.levels[pin]] * level}" for pin, level in state.items()],
        ".control",
        "op",
    ]
    for index, net in enumerate(nets):
        lines += [f"let n{index} = {node(net, ports)}", f'echo "node {net} $&n{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_nodes(log, nets):
    if not Path(log).is_file():
        raise StressError(f"{log}: no log")
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^node (\S+) (\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StressError(f"{log}: cannot read {line.strip()!r}") from None
    missing = [net for net in nets if net not in found]
    if missing:
        raise StressError(f"{log}: no operating point for {', '.join(missing)}")
    return found


def operating_points(cell, devices, ports, header, netlist, volts, run_dir, workers):
    """DC level of every net in each static input state, by state name."""
    nets = nets_of(devices)
    jobs = {}
    for state in logic.input_states(cell.inputs):
        name = f"op_{characterise.state_text(state)}"
        jobs[name] = (Path(run_dir) / name,
                      operating_point_deck(cell, header, netlist, volts, state, nets, ports), [])
    spice.run_all(jobs, workers)
    return {name: read_nodes(folder / "deck.log", nets) for name, (folder, _, _) in jobs.items()}


def gate_range(net, volts, states):
    """Lowest and highest DC level of a gate net over the input states; a rail is at its own level."""
    rails = {supply.lower(): level for supply, level in volts.items()}
    if net in rails:
        return rails[net], rails[net]
    if not states:
        raise StressError(f"no operating point gives the level of {net}")
    levels = []
    for state in states:
        if net not in state:
            raise StressError(f"no operating point for {net}")
        levels.append(state[net])
    return min(levels), max(levels)


def holder_off(device, levels):
    """A holder counts as off when its gate sits within 0.1 V of its source (of either end for a PMOS)."""
    gate = levels[device.gate]
    if device.model.endswith("_nmos"):
        return gate - min(levels[device.source], levels[device.drain]) < 0.1
    return max(levels[device.source], levels[device.drain]) - gate < 0.1


class Bounds:
    """Thresholds, slopes, DIBL and holding currents from the kit's models, each run once."""

    def __init__(self, header, run_dir):
        self.header = header
        self.run_dir = Path(run_dir)
        self.sweeps = {}
        self.count = 0

    def sweep(self, device, bias, vds):
        key = (device.model, device.width, device.length, round(bias, 3), round(vds, 3))
        if key not in self.sweeps:
            self.count += 1
            self.sweeps[key] = threshold.sweep(device.model, device.width, device.length, self.header,
                                               round(bias, 3), round(vds, 3), self.run_dir / f"sweep{self.count}")
        return self.sweeps[key]

    def off(self, device, levels):
        """Drain current of a holder at its bias in the cell, off or, for a keeper, on."""
        self.count += 1
        gate, source, drain = levels[device.gate], levels[device.source], levels[device.drain]
        if device.model.endswith("_pmos"):
            source, drain = max(source, drain), min(source, drain)
            body = levels[device.body]
            return threshold.off_current(device.model, device.width, device.length, self.header,
                                         source - gate, max(source - drain, 1e-3), body - source,
                                         self.run_dir / f"off{self.count}")
        source, drain = min(source, drain), max(source, drain)
        return threshold.off_current(device.model, device.width, device.length, self.header,
                                     gate - source, max(drain - source, 1e-3), source - levels[device.body],
                                     self.run_dir / f"off{self.count}")

    def solve(self, item, gate, vddh):
        """First-order bound of one protected node: VG - Vtn(Vsb) or VG + |Vtp(Vbs)|, body on vddh."""
        guard = item.guard
        if item.kind == "nmos":
            return threshold.nmos_bound(gate, lambda vsb: threshold.threshold(self.sweep(guard, vsb, 0.1)))
        return threshold.pmos_bound(gate, vddh, lambda vbs: threshold.threshold(self.sweep(guard, vbs, 0.1)))

    def first_order(self, item, volts, gate):
        """First-order bound of one protected node at the supplies in volts, with the guard's gate at gate."""
        if item.kind == "pmos" and item.guard.body != "vddh":
            raise StressError(f"{item.guard.name}: PMOS protection with its body on {item.guard.body}, not on VDDH")
        try:
            return self.solve(item, gate, volts["VDDH"])
        except threshold.AboveRail:
            # VDDH too low for the guard to conduct, so the node stays at VDDH
            return volts["VDDH"]

    def bound(self, item, levels, volts):
        """First-order and extended bound of one protected node at the levels of one operating point."""
        guard = item.guard
        gate = gate_range(guard.gate, volts, [levels])[0]
        first = self.solve(item, gate, levels[guard.body])
        bias = first if item.kind == "nmos" else levels[guard.body] - first
        low = self.sweep(guard, bias, 0.1)
        vds = abs(levels[item.far] - levels[item.node])
        if vds <= 0.1 + 1e-3:
            return first, first
        high = self.sweep(guard, bias, vds)
        ihold = sum(self.off(holder, levels) for holder in item.holders)
        shift = threshold.drift(threshold.slope(low), threshold.critical_current(guard.width, guard.length),
                                ihold, threshold.dibl(low, high), vds)
        return first, first + shift if item.kind == "nmos" else first - shift


def bound_errors(cell, devices, ports, header, netlist, volts, run_dir, items, bounds, workers=1):
    """Rows (node, state, level, first-order bound, extended bound) of every protected node in each state where
    its switching holders are off. Keepers gated on a bias net stay on and count in the holding current."""
    if not items:
        return None
    keepers = set(bias_nets(cell, devices, ports))
    rows = []
    for name, levels in operating_points(cell, devices, ports, header, netlist, volts, run_dir, workers).items():
        for item in items:
            if not all(holder_off(holder, levels) for holder in item.holders if holder.gate not in keepers):
                continue
            first, extended = bounds.bound(item, levels, volts)
            rows.append((item.node, name, levels[item.node], first, extended))
    if not rows:
        raise StressError(f"{cell.name}: no protected node is left to its guard in any input state")
    return rows


# VDDH,MAX
# With VDD up, every net stays within a first-order range: rails at their level, VDD-level pins and nets
# that only thin devices drive between 0 V and VDD, protected nodes on their side of the bound, bias nets
# within their DC levels, and every other net anywhere between 0 V and VDDH.

SWEEP_STEP = 0.1                # V, VDDH steps before the last one is halved down to the tolerance


def first_order_ranges(cell, devices, ports, volts, items, bound_of, states=()):
    """Lowest and highest level of every net of the cell, to first order, at the supplies in volts. states
    holds each input state's DC levels at those supplies, for the bias nets."""
    ranges = {}
    for supply in cell.supplies:
        level = volts[supply]
        ranges[supply.lower()] = (level, level)
    for pin in cell.inputs:
        ranges[pin.lower()] = (0.0, volts[cell.levels[pin]])
    protected = {}
    for item in items:
        if item.node in protected and protected[item.node].kind != item.kind:
            raise StressError(f"{item.node} is held by both an NMOS and a PMOS protection device")
        protected.setdefault(item.node, item)
    vdd = volts["VDD"]
    high = max(volts.values())
    bias = bias_nets(cell, devices, ports)
    nmos_guards = {}
    for guard, node_name, _ in guards(devices, ports):
        if guard.model == "sg13_hv_nmos":
            nmos_guards.setdefault(node_name, []).append(guard)
    for net in nets_of(devices):
        if net in ranges:
            continue
        if net in protected:
            item = protected[net]
            bound = bound_of(item)
            ranges[net] = (0.0, bound) if item.kind == "nmos" else (min(bound, high), high)
            continue
        if net in bias:
            ranges[net] = gate_range(net, volts, states)
            continue

        # an NMOS guard lifts the node no higher than its own gate
        lifted = nmos_guards.get(net, [])
        channel = [device for device in devices if net in (device.drain, device.source) and device not in lifted]
        if channel and all(device.model.startswith("sg13_lv_") for device in channel) and net not in ports:
            ceiling = max([vdd] + [gate_range(guard.gate, volts, states)[1] for guard in lifted])
            ranges[net] = (0.0, ceiling)
        else:
            ranges[net] = (0.0, high)
    return ranges


def first_order_worst(device, ranges):
    """Largest |Vgs|, |Vgd| and |Vgb| the ranges allow, per pair."""
    worst = {}
    for pair, first, second in PAIRS:
        low_a, high_a = ranges[getattr(device, first)]
        low_b, high_b = ranges[getattr(device, second)]
        worst[pair] = max(high_a - low_b, high_b - low_a)
    return worst


def tightest(devices, ranges):
    """(margin, device, pair, volts) of the device pair with the least margin to its rating; the first wins a
    tie."""
    best = None
    for device in devices:
        limit = rating(device)
        for pair, volts in first_order_worst(device, ranges).items():
            margin = limit - volts
            if best is None or margin < best[0]:
                best = (margin, device.name, pair, volts)
    if best is None:
        raise StressError("no devices")
    return best


def vddh_max(cell, devices, ports, volts, items, bound_at, operating=None, step=SWEEP_STEP, tolerance=1e-3):
    """Highest VDDH at which every device stays within its rating with VDD up, to first order. VDDH rises from
    VDD in steps until a device passes its rating, and the last step is then halved down to tolerance.
    bound_at(item, supplies, gate) gives a protected node's first-order bound with the guard's gate at gate, and
    operating(supplies) each input state's DC levels, for the gates and bias nets made inside the cell. Returns
    (VDDH, device, pair, volts) of the binding device at that VDDH."""
    if "VDDH" not in volts:
        raise StressError(f"{cell.name}: no VDDH supply")
    rails = {supply.lower() for supply in volts}
    inner = bool(bias_nets(cell, devices, ports)) or any(guard.gate not in rails
                                                         for guard, _, _ in guards(devices, ports))
    if inner and operating is None:
        raise StressError(f"{cell.name}: nets made inside the cell need operating points at each VDDH")

    def check(vddh):
        supplies = dict(volts, VDDH=vddh)
        states = list(operating(supplies).values()) if inner else []

        def bound_of(item):
            low, high = gate_range(item.guard.gate, supplies, states)
            return bound_at(item, supplies, high if item.kind == "nmos" else low)

        return tightest(devices, first_order_ranges(cell, devices, ports, supplies, items, bound_of, states))

    start = volts["VDD"]
    top = start + 2 * max(RATINGS[device.model][0] for device in devices)
    found = check(start)
    if found[0] < 0:
        raise StressError(f"{cell.name}: {found[1]} {found[2]} is past its rating at {found[3]:.4f} V even with "
                          f"VDDH at VDD")

    # rounded, so that a limit on the grid is found exactly
    low = start
    count = 1
    while True:
        high = round(min(start + count * step, top), 9)
        result = check(high)
        if result[0] < 0:
            break
        if high >= top:
            raise StressError(f"{cell.name}: no device limits VDDH up to {top:.3f} V")
        low, found = high, result
        count += 1
    while high - low > tolerance:
        middle = (low + high) / 2
        result = check(middle)
        if result[0] >= 0:
            low, found = middle, result
        else:
            high = middle
    return low, *found[1:]


# FIGURES

@dataclass(frozen=True)
class Worst:
    device: str
    pair: str
    run: str
    volts: float
    headroom: float


def worst_stress(devices, results):
    """Per device and pair, the largest stress over the runs and its headroom; the first run wins a tie."""
    table = {}
    for device in devices:
        limit = rating(device)
        for pair, _, _ in PAIRS:
            best = None
            for run, found in results.items():
                volts = found[(device.name, pair)]
                if best is None or volts > best.volts:
                    best = Worst(device.name, pair, run, volts, headroom(limit, volts))
            if best is None:
                raise StressError("no runs")
            table[(device.name, pair)] = best
    return table


def headroom(limit, volts):
    margin = limit - volts
    # within ngspice's own tolerance of the rating counts as at the rating, not past it
    return 0.0 if -VNTOL <= margin < 0 else margin


def smallest(table):
    if not table:
        raise StressError("no devices")
    best = None
    for entry in table.values():
        if best is None or entry.headroom < best.headroom:
            best = entry
    return best


def write_table(path, devices, operating, sequencing):
    with files.replacing(path) as temporary:
        with open(temporary, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["device", "model", "w_um", "l_um", "rating_v", "pair", "worst_v", "run",
                             "headroom_v", "seq_worst_v", "seq_run", "seq_headroom_v"])
            for device in devices:
                for pair, _, _ in PAIRS:
                    entry = operating[(device.name, pair)]
                    seq = sequencing.get((device.name, pair)) if sequencing else None
                    writer.writerow([device.name, device.model, f"{device.width:g}", f"{device.length:g}",
                                     rating(device), pair, f"{entry.volts:.6f}", entry.run,
                                     f"{entry.headroom:.6f}", f"{seq.volts:.6f}" if seq else "",
                                     seq.run if seq else "", f"{seq.headroom:.6f}" if seq else ""])


# COMMAND

def corner_from_environment(config):
    """The corner signoff names in SIGNOFF_CORNER, with its voltages as signoff set them."""
    name = os.environ.get("SIGNOFF_CORNER")
    corners = {corner["name"]: corner for corner in spice.load_corners(config)}
    if name not in corners:
        raise StressError(f"SIGNOFF_CORNER {name!r} is not a corner of {config}")
    return corners[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iclevelshift.stress",
                                     description="Worst gate stress of every device of a cell over its transients.")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--config", default="signoff/iclevelshiftcells.toml")
    parser.add_argument("--netlist-dir", default="build/extracted")
    parser.add_argument("--out-dir", default="build/stress")
    parser.add_argument("--cells-toml", default=str(CELLS_TOML))
    parser.add_argument("--jobs", type=int, default=spice.default_workers())
    args = parser.parse_args(argv)

    try:
        cell = characterise.load_cell(args.cell, args.cells_toml)
        if args.corner:
            corner = {c["name"]: c for c in spice.load_corners(args.config)}.get(args.corner)
            if corner is None:
                raise StressError(f"{args.config}: no corner {args.corner}")
            header = spice.header(corner)
            netlist = Path(args.netlist_dir) / f"{cell.name}.spice"
            run_dir = Path(args.out_dir) / corner["name"] / cell.name
        else:
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
                if not os.environ.get(name):
                    raise StressError(f"{name} is not set; give --corner to run outside signoff")
            corner = corner_from_environment(args.config)
            header_path = Path(os.environ["SIGNOFF_HEADER"])
            if not header_path.is_file():
                raise StressError(f"{header_path}: no header")
            header = header_path.read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            run_dir = Path(os.environ["SIGNOFF_DIR"])
        if not netlist.is_file():
            raise StressError(f"{netlist}: no netlist")
        netlist = netlist.resolve()
        ports, devices = parse_netlist(netlist.read_text(), cell.name)
        for device in devices:
            rating(device)
        volts = spice.rail_voltages(corner, cell.rails)

        operating = worst_stress(devices, run_stress(cell, devices, ports, operating_runs(cell, volts), header,
                                                     netlist, volts, run_dir / "operating", args.jobs))
        sequencing = {}
        seq_runs = sequencing_runs(cell, volts)
        if seq_runs:
            sequencing = worst_stress(devices, run_stress(cell, devices, ports, seq_runs, header, netlist, volts,
                                                          run_dir / "sequencing", args.jobs))
        write_table(run_dir / "stress_devices.csv", devices, operating, sequencing)
        items = protected_nodes(devices, ports)
        bounds = Bounds(header, run_dir / "bounds" / "threshold")
        bound_rows = bound_errors(cell, devices, ports, header, netlist, volts, run_dir / "bounds", items, bounds,
                                  args.jobs)
        limit = None
        if "VDDH" in cell.supplies and items:
            def levels_at(supplies):
                return operating_points(cell, devices, ports, header, netlist, supplies, run_dir / "vddh_sweep",
                                        args.jobs)

            limit = vddh_max(cell, devices, ports, volts, items, bounds.first_order, levels_at)
            at_limit = dict(volts, VDDH=limit[0])
            simulated = smallest(worst_stress(devices, run_stress(cell, devices, ports,
                                                                  operating_runs(cell, at_limit), header, netlist,
                                                                  at_limit, run_dir / "vddh_max", args.jobs)))
    except (StressError, SpiceError, KitError, characterise.CharacterisationError) as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1

    worst = smallest(operating)
    print(f"headroom_v = {worst.headroom:.9g}")
    print(f"worst device: {worst.device} {worst.pair} {worst.volts:.6f} V in {worst.run}")
    if sequencing:
        seq_worst = smallest(sequencing)
        print(f"seq_headroom_v = {seq_worst.headroom:.9g}")
        print(f"worst device in sequencing: {seq_worst.device} {seq_worst.pair} {seq_worst.volts:.6f} V "
              f"in {seq_worst.run}")
    if bound_rows:
        extended = max(bound_rows, key=lambda row: abs(row[2] - row[4]))
        first = max(bound_rows, key=lambda row: abs(row[2] - row[3]))
        print(f"bound_error_v = {abs(extended[2] - extended[4]):.9g}")
        print(f"bound_first_order_error_v = {abs(first[2] - first[3]):.9g}")
        for node_name, run, level, first_bound, extended_bound in bound_rows:
            print(f"protected node {node_name} in {run}: {level:.4f} V, first-order bound {first_bound:.4f} V, "
                  f"extended bound {extended_bound:.4f} V")
    if limit:
        vddh, device, pair, volts_first = limit
        print(f"vddh_max_v = {vddh:.9g}")
        print(f"vddh_max binding device: {device} {pair} {volts_first:.6f} V to first order")
        print(f"vddh_max_simulated_worst_v = {simulated.volts:.9g}")
        print(f"worst device at vddh_max: {simulated.device} {simulated.pair} {simulated.volts:.6f} V "
              f"in {simulated.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
