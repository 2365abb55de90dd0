import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from iclevelshift import liberty
from iclevelshift.cells import CELLS_TOML, shown_path
from iclevelshift.liberty import LibertyError

KIT_PREFIX = "sg13g2_"
KIT_LEVEL = "VDD"
CONSTANT_LEVEL = "VDD"          # the kit's tie cells sit on VDD
SUPPLIES = {"VDD", "VDDH", "VSS"}
# A signal pin tied to a supply sees that supply's level; VSS is a low at every level.
SUPPLY_LEVELS = {"VDD": "VDD", "VDDH": "VDDH", "VSS": None}
KIT_SUPPLIES = {"VDD", "VSS"}
DIRECTIONS = {"input", "output", "inout"}


class CheckError(RuntimeError):
    pass


# NETLIST TOKENS

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\],;.:=])
""", re.X | re.S)
SIMPLE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}


@dataclass
class Token:
    kind: str
    text: str
    line: int


def tokens(text, where):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CheckError(f"{where}:{line}: cannot read {text[position:position + 20].split()[0]!r}")
        kind = match.lastgroup
        if kind == "escaped":
            found.append(Token(kind, match.group()[1:], line))
        elif kind not in ("space", "comment"):
            found.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


def constant_value(text, where, line):
    # Only single-bit 0 and 1 are ties. Anything wider or x/z has no level to give.
    width, _, digits = text.partition("'")
    digits = digits.lstrip("sS")[1:].replace("_", "")
    if width not in ("", "1") or digits not in ("0", "1"):
        raise CheckError(f"{where}:{line}: constant {text} is not a single-bit 0 or 1")
    return f"1'b{digits}"


# NETLIST

@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)     # pin -> net key, or None when left open


@dataclass
class Netlist:
    path: str
    module: str = ""
    ports: dict = field(default_factory=dict)    # name -> (direction, bits, line)
    buses: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)  # pairs of net keys


def net_text(key):
    name, bit = key
    if name.startswith("1'b"):
        return name
    shown = name if SIMPLE_NAME.fullmatch(name) else "\\" + name
    return shown if bit is None else f"{shown}[{bit}]"


class Reader:
    def __init__(self, text, where):
        self.where = where
        self.items = tokens(text, where)
        self.position = 0
        self.netlist = Netlist(where)
        self.header = []

    # TOKEN ACCESS

    def fail(self, message, line=None):
        raise CheckError(f"{self.where}:{line or self.peek().line}: {message}")

    def peek(self):
        if self.position >= len(self.items):
            raise CheckError(f"{self.where}:{self.items[-1].line}: netlist ends early")
        return self.items[self.position]

    def at_end(self):
        return self.position >= len(self.items)

    def take(self, text=None, kind=None):
        token = self.peek()
        wrong_text = text and (token.text != text or token.kind == "escaped")
        if wrong_text or (kind and token.kind != kind):
            self.fail(f"expected {repr(text) if text else kind}, found {token.text!r}")
        self.position += 1
        return token

    def take_if(self, text):
        if not self.at_end() and self.peek().text == text and self.peek().kind == "symbol":
            self.position += 1
            return True
        return False

    def name(self):
        token = self.peek()
        if token.kind not in ("name", "escaped"):
            self.fail(f"expected a name, found {token.text!r}")
        self.position += 1
        return token

    def keyword(self):
        token = self.peek()
        return token.text if token.kind == "name" and token.text in KEYWORDS else None

    # STATEMENTS

    def read(self):
        if not self.items:
            raise CheckError(f"{self.where}:1: empty netlist")
        if self.keyword() != "module":
            self.fail(f"expected module, found {self.peek().text!r}")
        self.module_header()
        while self.keyword() != "endmodule":
            self.statement()
        end = self.take()
        if not self.at_end():
            self.fail("only one module can be checked")
        self.check_ports()
        if not self.netlist.instances:
            self.fail(f"module {self.netlist.module} has no instance", end.line)
        return self.netlist

    def module_header(self):
        self.take("module")
        self.netlist.module = self.name().text
        if self.take_if("("):
            while not self.take_if(")"):
                token = self.name()
                self.header.append(token)
                if self.peek().text != ")":
                    self.take(",")
        self.take(";")

    def statement(self):
        word = self.keyword()
        if word in ("input", "output", "inout"):
            self.declaration(word)
        elif word == "wire":
            self.declaration(None)
        elif word == "assign":
            self.assign()
        elif word is None and self.starts_instance():
            self.instance()
        else:
            self.fail(f"cannot read {self.peek().text!r}")

    def starts_instance(self):
        ahead = self.items[self.position:self.position + 3]
        if len(ahead) < 3:
            return False
        cell, name, bracket = ahead
        return {cell.kind, name.kind} <= {"name", "escaped"} and (bracket.kind, bracket.text) == ("symbol", "(")

    def bit_range(self):
        if not self.take_if("["):
            return None
        high = int(self.take(kind="number").text)
        self.take(":")
        low = int(self.take(kind="number").text)
        self.take("]")
        return range(min(high, low), max(high, low) + 1)

    def declaration(self, direction):
        start = self.take()
        bits = self.bit_range()
        while True:
            name = self.name().text
            if bits is not None:
                self.netlist.buses.add(name)
            if direction:
                if name in self.netlist.ports:
                    self.fail(f"port {name} declared twice", start.line)
                self.netlist.ports[name] = (direction, bits, start.line)
            if self.take_if(";"):
                return
            self.take(",")

    def reference(self):
        token = self.peek()
        if token.kind == "constant":
            self.position += 1
            return (constant_value(token.text, self.where, token.line), None)
        name = self.name().text
        if self.take_if("["):
            bit = int(self.take(kind="number").text)
            self.take("]")
            return (name, bit)
        if name in self.netlist.buses:
            self.fail(f"bus {net_text((name, None))} is used without a bit select", token.line)
        return (name, None)

    def assign(self):
        self.take("assign")
        left = self.reference()
        self.take("=")
        right = self.reference()
        self.take(";")
        self.netlist.assigns.append((left, right))

    def instance(self):
        cell = self.name()
        name = self.name().text
        instance = Instance(cell.text, name, cell.line)
        self.take("(")
        while not self.take_if(")"):
            self.connection(instance)
            if self.peek().text != ")":
                self.take(",")
        self.take(";")
        self.netlist.instances.append(instance)

    def connection(self, instance):
        self.take(".")
        pin = self.name()
        if pin.text in instance.pins:
            self.fail(f"instance {instance.name}: pin {pin.text} connected twice", pin.line)
        self.take("(")
        instance.pins[pin.text] = None if self.peek().text == ")" else self.reference()
        self.take(")")

    def check_ports(self):
        for token in self.header:
            if token.text not in self.netlist.ports:
                self.fail(f"port {net_text((token.text, None))} has no direction", token.line)


def read_netlist(path):
    path = Path(path)
    where = shown_path(path)
    if not path.is_file():
        raise CheckError(f"{where}: netlist not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise CheckError(f"{where}: {problem}") from problem
    return Reader(text, where).read()


# CELLS

@dataclass
class Cell:
    pins: dict                  # pin -> (direction, level)
    supplies: set


def read_toml(path, what):
    path = Path(path)
    where = shown_path(path)
    if not path.is_file():
        raise CheckError(f"{where}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise CheckError(f"{where}: {problem}") from problem


def own_pin(where, name, pin, entry):
    entry = entry if isinstance(entry, dict) else {}
    direction, level = entry.get("direction"), entry.get("level")
    if direction not in DIRECTIONS or not isinstance(level, str) or not level:
        raise CheckError(f"{where}: {name}.pins.{pin} needs a direction and a level")
    return direction, level


def own_cells(path=CELLS_TOML):
    where = shown_path(path)
    found = {}
    for name, table in read_toml(path, "cell table").items():
        if not isinstance(table, dict) or not isinstance(table.get("pins"), dict):
            continue
        pins = {pin: own_pin(where, name, pin, entry) for pin, entry in table["pins"].items()}
        found[name] = Cell(pins, set(table.get("supplies", {})))
    return found


def kit_cells(path):
    if not Path(path).is_file():
        raise CheckError(f"{shown_path(path)}: Liberty not found")
    try:
        top = liberty.read(path)
    except LibertyError as problem:
        raise CheckError(str(problem)) from problem
    except (OSError, UnicodeDecodeError) as problem:
        raise CheckError(f"{shown_path(path)}: {problem}") from problem

    found = {}
    for group in top.find("cell"):
        name = group.arguments[0] if group.arguments else ""
        if not name.startswith(KIT_PREFIX):
            continue
        pins = {}
        for pin in group.find("pin"):
            direction = pin.attributes.get("direction")
            if direction in DIRECTIONS:
                pins.update((argument, (direction, KIT_LEVEL)) for argument in pin.arguments)
        # A kit cell has the supply pins its Liberty gives it, and VDDH is never one of them.
        supplies = {argument for pin in group.find("pg_pin") for argument in pin.arguments} or KIT_SUPPLIES
        if not supplies <= KIT_SUPPLIES:
            raise CheckError(f"{shown_path(path)}: {name} has supply pins {', '.join(sorted(supplies))}")
        found[name] = Cell(pins, supplies)
    if not found:
        raise CheckError(f"{shown_path(path)}: no {KIT_PREFIX} cell in the Liberty")
    return found


def load_library(liberty_path, cells_path=CELLS_TOML):
    return {"kit": kit_cells(liberty_path), "own": own_cells(cells_path)}


def find_cell(library, name):
    return library["kit" if name.startswith(KIT_PREFIX) else "own"].get(name)


def known_levels(library):
    levels = {KIT_LEVEL}
    for cell in library["own"].values():
        levels.update(level for _, level in cell.pins.values())
    return levels


# PORT LEVELS

def read_ports(path, library):
    where = shown_path(path)
    table = read_toml(path, "ports file").get("ports")
    if not isinstance(table, dict) or not table:
        raise CheckError(f"{where}: no [ports] table")
    levels = known_levels(library)
    for name, level in table.items():
        if not isinstance(level, str) or level not in levels:
            raise CheckError(f"{where}: port {name} has level {level!r}, not one of {', '.join(sorted(levels))}")
    return table


def port_level(levels, name):
    # An escaped port such as \data[0] is looked up under its base name as well.
    if name in levels:
        return levels[name]
    return levels.get(re.sub(r"\[\d+\]$", "", name))


# NETS

@dataclass
class End:
    text: str                   # u1/A, port clk or constant 1'b0
    level: str


@dataclass
class Net:
    keys: list = field(default_factory=list)
    drivers: list = field(default_factory=list)
    loads: list = field(default_factory=list)


class Nets:
    def __init__(self):
        self.parent = {}
        self.drivers = {}
        self.loads = {}

    def root(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.root(second)] = self.root(first)

    def add(self, key, end, driving):
        self.root(key)
        (self.drivers if driving else self.loads).setdefault(key, []).append(end)

    def groups(self):
        found = {}
        for key in self.parent:
            net = found.setdefault(self.root(key), Net())
            net.keys.append(key)
            net.drivers += self.drivers.get(key, [])
            net.loads += self.loads.get(key, [])
        return list(found.values())


def is_supply(key):
    return key[1] is None and key[0] in SUPPLIES


def add_ports(nets, netlist, levels, problems):
    for name, (direction, bits, line) in netlist.ports.items():
        if name in SUPPLIES:
            continue
        label = f"{netlist.path}:{line}: port {net_text((name, None))}"
        if direction == "inout":
            problems.append(f"{label} is an inout, which the check cannot judge")
            continue
        level = port_level(levels, name)
        if level is None:
            problems.append(f"{label} is not in the ports file")
            continue
        for bit in bits if bits is not None else [None]:
            key = (name, bit)
            nets.add(key, End(f"port {net_text(key)}", level), direction == "input")


def add_instance(nets, instance, library, where, problems):
    cell = find_cell(library, instance.cell)
    label = f"{where}:{instance.line}: instance {instance.name}"
    if cell is None:
        problems.append(f"{label}: unknown cell {instance.cell}")
        return
    for pin, key in instance.pins.items():
        if pin in cell.supplies and pin not in cell.pins:
            continue
        if pin not in cell.pins:
            problems.append(f"{label}: {instance.cell} has no pin {pin}")
        elif key is not None:
            direction, level = cell.pins[pin]
            nets.add(key, End(f"{instance.name}/{pin}", level), direction == "output")
    for pin, (direction, _) in cell.pins.items():
        if direction == "input" and instance.pins.get(pin) is None:
            problems.append(f"{label}: input {pin} of {instance.cell} is not connected")


def build_nets(netlist, levels, library, problems):
    nets = Nets()
    add_ports(nets, netlist, levels, problems)
    for instance in netlist.instances:
        add_instance(nets, instance, library, netlist.path, problems)
    for left, right in netlist.assigns:
        nets.join(left, right)

    # Ties are drivers, once per constant.
    for key in list(nets.parent):
        if key[0].startswith("1'b"):
            nets.add(key, End(f"constant {key[0]}", CONSTANT_LEVEL), True)
    return nets.groups()


# CHECK

@dataclass
class Result:
    nets: int = 0
    loads: int = 0
    mismatches: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.mismatches and not self.problems


def net_name(net):
    # Ports are entered first, so a net that reaches a port is named after it.
    return net_text(net.keys[0])


def end_text(end):
    return f"{end.text} at {end.level}"


def check_net(net, result):
    name = net_name(net)
    if len(net.drivers) > 1:
        result.problems.append(f"net {name}: {len(net.drivers)} drivers: "
                               + ", ".join(end_text(end) for end in net.drivers))
        return
    if not net.drivers:
        if net.loads:
            result.problems.append(f"net {name}: no driver for " + ", ".join(end_text(end) for end in net.loads))
        return
    [driver] = net.drivers
    for load in net.loads:
        if load.level != driver.level:
            result.mismatches.append(f"net {name}: driver {end_text(driver)}, load {end_text(load)}")


def check_supply_net(net, result):
    """A net that holds a supply: each signal pin on it is tied to that supply, so a load must be at the
    supply's level (any level on VSS), and nothing else may drive it."""
    supplies = sorted({key[0] for key in net.keys if is_supply(key)})
    name = supplies[0]
    if len(supplies) > 1:
        result.problems.append(f"net {name}: supplies {', '.join(supplies)} are joined")
        return
    for driver in net.drivers:
        result.problems.append(f"net {name}: {end_text(driver)} drives the supply")
    level = SUPPLY_LEVELS[name]
    for load in net.loads:
        if level is not None and load.level != level:
            result.mismatches.append(f"net {name}: tied to supply {name}, load {end_text(load)}")


def check(netlist, levels, library):
    result = Result()
    for net in build_nets(netlist, levels, library, result.problems):
        result.nets += 1
        result.loads += len(net.loads)
        if any(is_supply(key) for key in net.keys):
            check_supply_net(net, result)
        else:
            check_net(net, result)
    return result


def summary(result):
    verdict = "PASS" if result.passed else "FAIL"
    line = (f"level check: {verdict}, {result.nets} nets, {result.loads} loads, "
            f"{len(result.mismatches)} mismatches")
    if result.problems:
        line += f", {len(result.problems)} other problems"
    return line


# COMMAND

def run(args):
    library = load_library(args.liberty, args.cells)
    levels = read_ports(args.ports, library)
    netlist = read_netlist(args.netlist)
    result = check(netlist, levels, library)
    for line in result.problems + result.mismatches:
        print(line)
    print(summary(result))
    return 0 if result.passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iclevelshift.levelcheck",
                                     description="Check that every net of a routed netlist stays on one level.")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--ports", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--cells", default=CELLS_TOML)
    args = parser.parse_args(argv)

    # Anything that goes wrong on the way is a failure, so the check can never pass by accident.
    try:
        return run(args)
    except CheckError as error:
        print(f"level check: FAIL, {error}")
    except Exception as error:
        print(f"level check: FAIL, internal error: {type(error).__name__}: {error}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
