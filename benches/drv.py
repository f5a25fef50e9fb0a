#!/usr/bin/python3
"""Worst data retention voltage from the drv bench, and its guard below the rail level."""

import argparse
import math
import os
import re
import sys

CELLS = 16
VREF = 0.450
TRIM_STEP = 0.025
DEFAULT_TRIM_CODE = 1

# n-well supply tag and stored bit of every waveform file the bench writes
RUNS = [("108", 1), ("108", 0), ("132", 1), ("132", 0)]


class InputError(Exception):
    pass


def run_file(directory, well, bit):
    return os.path.join(directory, f"drv_nwell{well}_q{bit}.txt")


def read_waveforms(path):
    """Return the rail and, for each cell, its Q and QB samples."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise InputError(f"{path}: fewer than two samples")

    names = [name.lower() for name in lines[0]]
    columns = {name: index for index, name in enumerate(names)}
    wanted = ["v(vcell)"]
    for cell in range(CELLS):
        wanted += [f"v(x{cell}.q)", f"v(x{cell}.qb)"]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise InputError(f"{path}: no column {missing[0]}")

    samples = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise InputError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}: line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}: line {number} is not finite")
        samples.append(values)

    rail = [row[columns["v(vcell)"]] for row in samples]
    cells = []
    for cell in range(CELLS):
        q = [row[columns[f"v(x{cell}.q)"]] for row in samples]
        qb = [row[columns[f"v(x{cell}.qb)"]] for row in samples]
        cells.append((q, qb))
    return rail, cells


def cell_drv(rail, q, qb, bit):
    """Rail voltage at which the stored bit is lost, or the lowest rail if it holds."""
    sign = 1.0 if bit else -1.0
    margin = [sign * (high - low) for high, low in zip(q, qb)]
    if margin[0] <= 0:
        raise InputError(f"cell does not start holding {bit}")
    for index in range(1, len(margin)):
        if margin[index] <= 0:
            before, after = margin[index - 1], margin[index]
            fraction = before / (before - after)
            return rail[index - 1] + fraction * (rail[index] - rail[index - 1])
    return min(rail)


def worst_drv(directory):
    """Worst DRV over every cell and run, with the run and cell that set it."""
    worst = None
    for well, bit in RUNS:
        path = run_file(directory, well, bit)
        rail, cells = read_waveforms(path)
        for cell, (q, qb) in enumerate(cells):
            try:
                drv = cell_drv(rail, q, qb, bit)
            except InputError as error:
                raise InputError(f"{path}: cell {cell}: {error}")
            if worst is None or drv > worst[0]:
                worst = (drv, well, bit, cell)
    return worst


# trim code expression, as ngspice reads it in design/trim.spice

TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)"
                   r"|([A-Za-z_]\w*)|(==|!=|<=|>=|&&|\|\||[-+*/()?:<>!]))")


def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise InputError(f"cannot read '{text[position:]}'")
        number, name, operator = match.groups()
        if number is not None:
            tokens.append(("number", float(number)))
        elif name is not None:
            tokens.append(("name", name.lower()))
        else:
            tokens.append(("operator", operator))
        position = match.end()
    return tokens


class Expression:
    def __init__(self, text, names):
        self.tokens = tokenize(text)
        self.names = names
        self.position = 0

    def value(self):
        result = self.ternary()
        if self.position != len(self.tokens):
            raise InputError("unexpected text after the expression")
        return result

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None)

    def take(self, operator):
        if self.peek() == ("operator", operator):
            self.position += 1
            return True
        return False

    def ternary(self):
        condition = self.either()
        if self.take("?"):
            first = self.ternary()
            if not self.take(":"):
                raise InputError("'?' without ':'")
            second = self.ternary()
            return first if condition else second
        return condition

    def either(self):
        result = self.both()
        while self.take("||"):
            right = self.both()
            result = 1.0 if (result or right) else 0.0
        return result

    def both(self):
        result = self.compare()
        while self.take("&&"):
            right = self.compare()
            result = 1.0 if (result and right) else 0.0
        return result

    def compare(self):
        left = self.sum()
        for operator, test in (("==", lambda a, b: a == b), ("!=", lambda a, b: a != b),
                               ("<=", lambda a, b: a <= b), (">=", lambda a, b: a >= b),
                               ("<", lambda a, b: a < b), (">", lambda a, b: a > b)):
            if self.take(operator):
                return 1.0 if test(left, self.sum()) else 0.0
        return left

    def sum(self):
        result = self.product()
        while True:
            if self.take("+"):
                result += self.product()
            elif self.take("-"):
                result -= self.product()
            else:
                return result

    def product(self):
        result = self.unary()
        while True:
            if self.take("*"):
                result *= self.unary()
            elif self.take("/"):
                divisor = self.unary()
                if divisor == 0:
                    raise InputError("division by zero")
                result /= divisor
            else:
                return result

    def unary(self):
        if self.take("-"):
            return -self.unary()
        if self.take("+"):
            return self.unary()
        if self.take("!"):
            return 0.0 if self.unary() else 1.0
        return self.primary()

    def primary(self):
        kind, value = self.peek()
        if kind == "number":
            self.position += 1
            return value
        if kind == "name":
            self.position += 1
            if value not in self.names:
                raise InputError(f"unknown name {value}")
            return self.names[value]
        if self.take("("):
            result = self.ternary()
            if not self.take(")"):
                raise InputError("missing ')'")
            return result
        raise InputError("expression ends early")


def parameter_text(line):
    """Right-hand side of '.param trim_code = ...', without braces or quotes."""
    text = line.strip()
    if text.startswith("{"):
        depth = 0
        for index, character in enumerate(text):
            depth += {"{": 1, "}": -1}.get(character, 0)
            if depth == 0:
                return text[1:index]
        raise InputError("unbalanced braces")
    if text[:1] in ("'", '"'):
        end = text.find(text[0], 1)
        if end < 0:
            raise InputError("unbalanced quotes")
        return text[1:end]
    return text.split()[0] if text else ""


def trim_code(path, process_id):
    """Trim code for this process, or the default when the file does not exist."""
    if not os.path.exists(path):
        return DEFAULT_TRIM_CODE
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    match = re.search(r"^\s*\.param\s+trim_code\s*=\s*(.+)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise InputError(f"{path}: no .param trim_code")
    if process_id is None:
        raise InputError("no process_id (SIGNOFF_PROCESS_ID) for the trim code")
    try:
        value = Expression(parameter_text(match.group(1)), {"process_id": process_id}).value()
    except InputError as error:
        raise InputError(f"{path}: {error}")
    if value not in (0, 1, 2, 3):
        raise InputError(f"{path}: trim code {value:g} is not 0 to 3")
    return int(value)


def nominal_level(code):
    return VREF + TRIM_STEP * (code - 1.5)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder with the waveforms (default: $SIGNOFF_DIR)")
    parser.add_argument("--level", type=float,
                        help="rail level in volts (default: nominal level of the trim code)")
    parser.add_argument("--trim", default="design/trim.spice",
                        help="file holding .param trim_code")
    parser.add_argument("--process-id", type=int,
                        help="corner process_id (default: $SIGNOFF_PROCESS_ID)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    process_id = args.process_id
    if process_id is None and os.environ.get("SIGNOFF_PROCESS_ID", "") != "":
        try:
            process_id = int(os.environ["SIGNOFF_PROCESS_ID"])
        except ValueError:
            parser.error("SIGNOFF_PROCESS_ID is not an integer")

    try:
        drv, well, bit, cell = worst_drv(args.dir)
        if args.level is not None:
            level = args.level
        else:
            level = nominal_level(trim_code(args.trim, process_id))
    except InputError as error:
        print(f"drv.py: {error}", file=sys.stderr)
        return 1

    print(f"* worst cell x{cell} holding {bit}, n-well at {well[0]}.{well[1:]} V")
    print(f"level_mv = {1000 * level:.1f}")
    print(f"drv_mv = {1000 * drv:.1f}")
    print(f"guard_mv = {1000 * (level - drv):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
