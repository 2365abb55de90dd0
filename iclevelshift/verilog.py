import argparse
import re
import sys
from pathlib import Path

from iclevelshift import cells, files
from iclevelshift.cells import CELLS_TOML

POWER_GUARD = "USE_POWER_PINS"
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!~&|^()]))")
BINARY_LEVELS = ("|", "^", "&")  # loosest first, as in Verilog


class VerilogError(RuntimeError):
    pass


# CELL TABLE

def load_cell(name, cells_path=CELLS_TOML):
    return cells.load_cell(name, ("function", "ports", "supplies", "pins"), cells_path, VerilogError)


# FUNCTION PARSER

def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise VerilogError(f"cannot read {text[position:].strip()!r} in function {text!r}")
        tokens.append(match.group(match.lastindex))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, text, inputs):
        self.text = text
        self.inputs = inputs
        self.tokens = tokenize(text)
        self.position = 0

    def fail(self, what):
        raise VerilogError(f"function {self.text!r}: {what}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("ends early")
        self.position += 1
        return token

    def parse(self):
        tree = self.binary(0)
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()!r}")
        return tree

    def binary(self, level):
        if level == len(BINARY_LEVELS):
            return self.unary()
        operator = BINARY_LEVELS[level]
        tree = self.binary(level + 1)
        while self.peek() == operator:
            self.take()
            tree = (operator, tree, self.binary(level + 1))
        return tree

    def unary(self):
        token = self.take()
        if token in ("!", "~"):
            return ("~", self.unary())
        if token == "(":
            tree = self.binary(0)
            if self.take() != ")":
                self.fail("missing )")
            return tree
        if token in ("0", "1"):
            return ("const", token)
        if token[0].isalpha() or token[0] == "_":
            if token not in self.inputs:
                self.fail(f"{token} is not an input pin")
            return ("pin", token)
        self.fail(f"unexpected {token!r}")


def verilog_expression(tree, outer=0):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "~":
        return "~" + verilog_expression(tree[1], len(BINARY_LEVELS) + 1)
    level = BINARY_LEVELS.index(kind)
    text = (f"{verilog_expression(tree[1], level)} {kind} "
            f"{verilog_expression(tree[2], level + 1)}")
    return f"({text})" if level < outer else text


# FOUR-STATE EVALUATION

def evaluate(tree, values):
    """Evaluate with 0, 1 and None for unknown, as Verilog gates treat x and z."""
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return int(tree[1])
    if kind == "~":
        value = evaluate(tree[1], values)
        return None if value is None else 1 - value
    left = evaluate(tree[1], values)
    right = evaluate(tree[2], values)
    if kind == "&":
        if left == 0 or right == 0:
            return 0
    elif kind == "|":
        if left == 1 or right == 1:
            return 1
    if left is None or right is None:
        return None
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def check_clamp(cell, tree, inputs):
    isolation = cell.get("isolation")
    if isolation is None:
        return
    enable = isolation.get("enable")
    clamp = isolation.get("clamp")
    if enable not in inputs or clamp not in (0, 1):
        raise VerilogError("isolation needs an input pin as enable and a clamp of 0 or 1")

    # the clamp must come from the enable alone, with every other input unknown
    values = {pin: None for pin in inputs}
    values[enable] = 1
    if evaluate(tree, values) != clamp:
        raise VerilogError(f"function {cell['function']!r} does not give "
                           f"{clamp} with {enable} = 1 and the other inputs unknown")


# MODULE TEXT

def guarded(lines, entries):
    """Append (text, is_power) entries, wrapping runs of power entries in the guard."""
    inside = False
    for text, power in entries:
        if power != inside:
            lines.append(f"`ifdef {POWER_GUARD}" if power else "`endif")
            inside = power
        lines.append(text)
    if inside:
        lines.append("`endif")


def port_entries(ports, supplies):
    entries = []
    listed_with_power = False
    listed_without_power = False
    for port in ports:
        power = port in supplies
        if power or listed_without_power or not listed_with_power:
            separator = "  , " if listed_with_power else "    "
            entries.append((separator + port, power))
        else:
            # every earlier port is a power pin, so the comma exists only with them
            entries.append(("  ,", True))
            entries.append(("    " + port, False))
        listed_with_power = True
        listed_without_power = listed_without_power or not power
    return entries


def build_model(name, cells_path=CELLS_TOML):
    cell = load_cell(name, cells_path)
    try:
        return model_text(name, cell)
    except VerilogError as error:
        raise VerilogError(f"{cells.shown_path(cells_path)}: {name}: {error}") from None


def model_text(name, cell):
    ports = list(cell["ports"])
    supplies = cell["supplies"]
    pins = cell["pins"]

    directions = {}
    for port in ports:
        if port in supplies:
            continue
        direction = pins.get(port, {}).get("direction")
        if direction not in ("input", "output"):
            raise VerilogError(f"port {port} needs direction input or output in pins")
        directions[port] = direction
    for pin in pins:
        if pin not in ports:
            raise VerilogError(f"pin {pin} is not in ports")

    inputs = [port for port in ports if directions.get(port) == "input"]
    outputs = [port for port in ports if directions.get(port) == "output"]
    if len(outputs) != 1:
        raise VerilogError(f"expected one output pin, found {len(outputs)}")

    function = cell["function"]
    if not isinstance(function, str) or not function.strip():
        raise VerilogError("function is empty")
    tree = Parser(function, inputs).parse()
    check_clamp(cell, tree, inputs)

    lines = [
        f"// Generated by: python -m iclevelshift.verilog {name}; do not edit",
        f"// {name}: {outputs[0]} = {function}",
        "`timescale 1ns/10ps",
        "`celldefine",
        f"module {name} (",
    ]
    guarded(lines, port_entries(ports, supplies))
    lines.append(");")
    lines.append("")

    declarations = []
    for port in ports:
        if port in supplies:
            declarations.append((f"    inout {port};", True))
        else:
            declarations.append((f"    {directions[port]} {port};", False))
    guarded(lines, declarations)

    lines += [
        "",
        f"    assign {outputs[0]} = {verilog_expression(tree)};",
        "",
        "endmodule",
        "`endcelldefine",
        "",
    ]
    return "\n".join(lines)


def write_models(names, out_dir, cells_path=CELLS_TOML):
    texts = {name: build_model(name, cells_path) for name in names}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = out_dir / f"{name}.v"
        files.write_text(path, text)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iclevelshift.verilog",
                                     description="Write behavioural Verilog models from cells.toml.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out-dir", default="verilog")
    parser.add_argument("--cells-toml", default=str(CELLS_TOML))
    args = parser.parse_args(argv)

    try:
        paths = write_models(args.cells, args.out_dir, args.cells_toml)
    except VerilogError as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
