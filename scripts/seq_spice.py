#!/usr/bin/python3
"""Turn a flat Yosys gate netlist on sg13g2_stdcell into one SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys
import tempfile

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


# kit cell ports

def read_cell_ports(path):
    """Map each .subckt name in a SPICE library to its port list, in order."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return cells


# Verilog lexer

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\],;.=:{}])
""", re.VERBOSE)


def tokenize(text, path):
    text = re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{path}:{line}: cannot parse near '{snippet}'")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 1)

    def fail(self, message):
        raise NetlistError(f"{self.path}:{self.peek()[2]}: {message}")

    def take(self, value=None, kind=None):
        token = self.peek()
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            wanted = value if value is not None else kind
            self.fail(f"expected '{wanted}', found '{token[1] or 'end of file'}'")
        self.index += 1
        return token[1]

    def range(self):
        """Optional [msb:lsb], as a list of indices in declaration order."""
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = int(self.take(kind="number"))
        self.take(":")
        lsb = int(self.take(kind="number"))
        self.take("]")
        step = -1 if msb >= lsb else 1
        return list(range(msb, lsb + step, step))

    def net(self):
        """One bit of a net: name or name[index]; constants and concatenations are refused."""
        token = self.peek()
        if token[0] == "number":
            self.fail(f"constant {token[1]} on a pin; map constants to tie cells first")
        if token[1] == "{":
            self.fail("concatenation on a pin is not supported")
        name = self.take(kind="name")
        if self.peek()[1] == "[":
            self.take("[")
            index = self.take(kind="number")
            self.take("]")
            return f"{name}[{index}]"
        return name


def parse_verilog(path):
    """Return (module name, port bits in order, bus widths, instances)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")

    parser = Parser(tokenize(text, path), path)
    if not parser.tokens:
        raise NetlistError(f"{path}: empty netlist")

    parser.take("module")
    module = parser.take(kind="name")
    header = []
    parser.take("(")
    while parser.peek()[1] != ")":
        header.append(parser.take(kind="name"))
        if parser.peek()[1] != ")":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    widths = {}
    directions = {}
    instances = []
    names = set()
    while parser.peek()[1] != "endmodule":
        word = parser.peek()
        if word[0] == "end":
            parser.fail("missing endmodule")
        if word[1] in ("input", "output", "inout", "wire"):
            keyword = parser.take()
            bits = parser.range()
            while True:
                name = parser.take(kind="name")
                if keyword != "wire":
                    directions[name] = keyword
                if bits is not None:
                    widths[name] = bits
                if parser.peek()[1] != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif word[1] == "assign":
            parser.fail("assign is not supported; buffer the alias or tie the constant with a kit cell")
        elif word[0] == "name":
            cell = parser.take()
            name = parser.take(kind="name")
            if name in names:
                parser.fail(f"instance {name} appears twice")
            names.add(name)
            pins = []
            parser.take("(")
            while parser.peek()[1] != ")":
                parser.take(".")
                pin = parser.take(kind="name")
                parser.take("(")
                if parser.peek()[1] == ")":
                    parser.fail(f"pin {pin} of {name} ({cell}) is unconnected")
                pins.append((pin, parser.net()))
                parser.take(")")
                if parser.peek()[1] != ")":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, name, pins, word[2]))
        else:
            parser.fail(f"unexpected '{word[1]}'")
    parser.take("endmodule")
    if parser.peek()[0] != "end":
        parser.fail("only one flat module is supported")

    ports = []
    for name in header:
        if name not in directions:
            raise NetlistError(f"{path}: port {name} has no direction")
        if name in widths:
            ports += [f"{name}[{i}]" for i in widths[name]]
        else:
            ports.append(name)
    return module, ports, instances


# SPICE output

def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))


def convert(verilog, library, wire_base, wire_per_pin):
    cells = read_cell_ports(library)
    module, ports, instances = parse_verilog(verilog)

    for supply in SUPPLIES:
        if supply in ports:
            raise NetlistError(f"{verilog}: port {supply} clashes with the supply of the subcircuit")

    # every net gets one SPICE name, and two nets never share one
    renamed = {}
    taken = {}
    for net in ports + [net for _, _, pins, _ in instances for _, net in pins]:
        if net in renamed:
            continue
        name = spice_name(net)
        if name in taken or name in SUPPLIES:
            raise NetlistError(f"{verilog}: nets {taken.get(name, name)} and {net} both map to {name}")
        taken[name] = net
        renamed[net] = name

    body = []
    load = {}
    for cell, name, pins, line in instances:
        if cell not in cells:
            raise NetlistError(f"{verilog}:{line}: unknown cell {cell} (instance {name})")
        order = cells[cell]
        connected = {}
        for pin, net in pins:
            if pin not in order or pin in SUPPLIES:
                raise NetlistError(f"{verilog}:{line}: cell {cell} has no signal pin {pin} (instance {name})")
            if pin in connected:
                raise NetlistError(f"{verilog}:{line}: pin {pin} of {name} connected twice")
            connected[pin] = net
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in connected:
                nodes.append(renamed[connected[pin]])
                load[connected[pin]] = load.get(connected[pin], 0) + 1
            else:
                raise NetlistError(f"{verilog}:{line}: pin {pin} of {name} ({cell}) is unconnected")
        body.append(f"X{spice_name(name)} {' '.join(nodes)} {cell}")

    for port in ports:
        if port not in load:
            raise NetlistError(f"{verilog}: port {port} connects to no cell")

    lines = [f"* Generated by scripts/seq_spice.py from {verilog}, do not edit",
             f".subckt {module} {' '.join(renamed[p] for p in ports)} {' '.join(SUPPLIES)}"]
    lines += body
    if wire_base > 0 or wire_per_pin > 0:
        lines.append("")
        lines.append("* estimated wire load")
        for net, count in load.items():
            if net in ports:
                continue
            farads = wire_base + wire_per_pin * count
            lines.append(f"XCW_{renamed[net]} {renamed[net]} VSS cparasitic c={farads:.3g}")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n", len(instances)


def farads(text):
    units = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    match = re.fullmatch(r"([0-9.eE+-]+)([fap]?)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a capacitance: {text}")
    return float(match.group(1)) * units.get(match.group(2), 1.0)


def main(argv):
    default_library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_verilog -noattr -noexpr output")
    parser.add_argument("cells", nargs="?", default=default_library,
                        help="kit standard-cell SPICE library (default: the kit under $PDK_ROOT)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--wire-base", type=farads, default=farads("1f"),
                        help="wire load of every internal net (default 1f)")
    parser.add_argument("--wire-per-pin", type=farads, default=farads("0.5f"),
                        help="added wire load for each pin on the net (default 0.5f)")
    args = parser.parse_args(argv)

    try:
        text, count = convert(args.netlist, args.cells, args.wire_base, args.wire_per_pin)
    except NetlistError as error:
        print(f"seq_spice: error: {error}", file=sys.stderr)
        return 1

    # write beside the target and rename, so a failure never leaves a partial netlist
    directory = os.path.dirname(os.path.abspath(args.output))
    try:
        handle, temporary = tempfile.mkstemp(dir=directory, suffix=".tmp")
        with os.fdopen(handle, "w") as output:
            output.write(text)
        os.replace(temporary, args.output)
    except OSError as error:
        print(f"seq_spice: error: cannot write {args.output}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"seq_spice: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
