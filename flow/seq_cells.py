#!/usr/bin/env python3
"""rs_seq's gate-level netlist on the kit's standard cells: as a SPICE subcircuit, and its
power-down figures from the kit's Liberty."""

import argparse
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")


# gate-level Verilog, as Yosys writes it with -noattr

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def escape_free(name):
    """A Verilog identifier with its escape and trailing space removed."""
    return name[1:] if name.startswith("\\") else name


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def parse_verilog(text, top):
    text = strip_comments(text)
    module = re.search(r"\bmodule\s+" + re.escape(top) + r"\s*\((.*?)\)\s*;(.*?)\bendmodule\b",
                       text, flags=re.S)
    if not module:
        raise NetlistError(f"no complete module {top} in the netlist")
    header, body = module.groups()
    port_order = [escape_free(name.strip()) for name in header.split(",") if name.strip()]

    if re.search(r"\bassign\b", body):
        raise NetlistError("the netlist has assign statements; map them onto buffer cells")

    widths = {}
    directions = {}
    for kind, msb, lsb, names in re.findall(
            r"\b(input|output|inout)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([^;]+);", body):
        for name in names.split(","):
            name = escape_free(name.strip())
            directions[name] = kind
            widths[name] = (int(msb), int(lsb)) if msb else None

    ports = []
    for name in port_order:
        if name not in directions:
            raise NetlistError(f"port {name} has no direction")
        if directions[name] == "inout":
            raise NetlistError(f"port {name} is an inout")
        span = widths[name]
        if span is None:
            ports.append((name, directions[name]))
        else:
            msb, lsb = span
            step = -1 if msb >= lsb else 1
            for bit in range(msb, lsb + step, step):
                ports.append((f"{name}[{bit}]", directions[name]))

    instances = []
    pattern = re.compile(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*?)\)\s*;", re.S)
    for statement in re.finditer(pattern, body):
        cell, name, pins = statement.groups()
        if cell in ("input", "output", "inout", "wire", "reg"):
            continue
        connections = {}
        for pin, net in re.findall(r"\.(" + IDENT + r")\s*\(\s*([^()]*?)\s*\)", pins):
            pin = escape_free(pin)
            if pin in connections:
                raise NetlistError(f"pin {pin} of {name} is connected twice")
            if net == "":
                continue
            if re.match(r"\d*'[bhdo]", net) or net.startswith("{"):
                raise NetlistError(f"pin {pin} of {name} is tied to {net}; use tie cells")
            connections[pin] = normal_net(net)
        if not connections:
            raise NetlistError(f"instance {name} of {cell} has no connection")
        instances.append((cell, escape_free(name), connections))

    if not instances:
        raise NetlistError(f"module {top} has no cell instance")
    return ports, instances


def normal_net(net):
    """The connected net as name or name[bit], escapes and blanks removed."""
    match = re.fullmatch(r"(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*(\[\s*\d+\s*\])?", net.strip())
    if not match:
        raise NetlistError(f"cannot read the net {net!r}")
    name, bit = match.groups()
    return escape_free(name) + (re.sub(r"\s", "", bit) if bit else "")


def spice_name(net):
    name = re.sub(r"\[(\d+)\]$", r"_\1", net)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# the kit's SPICE: each cell's own pin order

def spice_pin_orders(text):
    text = re.sub(r"\n\+", " ", text)
    orders = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


# Liberty: a small reader of groups and attributes

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\[ \t]*\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def name(self):
        return self.args[0] if self.args else ""


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"Liberty: cannot read {text[position:position + 20]!r}")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token.startswith("\\"):
            continue
        found.append(token[1:-1] if token.startswith('"') else token)
    return found


def parse_group(text):
    """The first group in text, with its nested groups."""
    items = tokens(text)
    return group_from(items, 0)[0]


def group_from(items, index):
    try:
        kind = items[index]
        if items[index + 1] != "(":
            raise NetlistError(f"Liberty: group {kind} has no name list")
        args, index = arguments(items, index + 2)
        if items[index] != "{":
            raise NetlistError(f"Liberty: group {kind} has no body")
        group = Group(kind, args)
        index += 1
        while items[index] != "}":
            word = items[index]
            if items[index + 1] == ":":
                group.attributes[word] = items[index + 2]
                if items[index + 3] != ";":
                    raise NetlistError(f"Liberty: attribute {word} is not closed")
                index += 4
            elif items[index + 1] == "(":
                values, after = arguments(items, index + 2)
                if items[after] == "{":
                    child, index = group_from(items, index)
                    group.groups.append(child)
                else:
                    group.attributes[word] = values
                    index = after + 1 if items[after] == ";" else after
            else:
                raise NetlistError(f"Liberty: unexpected {word!r} in {kind}")
        return group, index + 1
    except IndexError:
        raise NetlistError("Liberty: the text ends inside a group")


def arguments(items, index):
    values = []
    while items[index] != ")":
        if items[index] != ",":
            values.append(items[index])
        index += 1
    return values, index + 1


def block_at(text, start):
    """The text from start to the brace that closes the first brace after it."""
    opening = text.index("{", start)
    depth = 0
    index = opening
    quoted = False
    while index < len(text):
        char = text[index]
        if char == '"':
            quoted = not quoted
        elif not quoted and char == "{":
            depth += 1
        elif not quoted and char == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
        index += 1
    raise NetlistError("Liberty: a cell is not closed")


class Liberty:
    def __init__(self, path):
        self.text = read_text(path)
        header = self.text[:self.text.find("cell (") if "cell (" in self.text else len(self.text)]
        self.leakage_unit = unit(header, "leakage_power_unit", {"W": 1.0}, path)
        self.time_unit = unit(header, "time_unit", {"s": 1.0}, path)
        self.voltage_unit = unit(header, "voltage_unit", {"V": 1.0}, path)
        load = re.search(r'capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', header)
        if not load:
            raise NetlistError(f"{path}: no capacitive_load_unit")
        scale = {"ff": 1e-15, "pf": 1e-12}.get(load.group(2).lower())
        if scale is None:
            raise NetlistError(f"{path}: unknown capacitance unit {load.group(2)}")
        self.capacitance_unit = float(load.group(1)) * scale
        voltage = re.search(r"nom_voltage\s*:\s*([\d.eE+-]+)", header) or re.search(
            r"operating_conditions\s*\([^)]*\)\s*\{[^}]*?voltage\s*:\s*([\d.eE+-]+)", header, re.S)
        if not voltage:
            raise NetlistError(f"{path}: no supply voltage")
        self.voltage = float(voltage.group(1)) * self.voltage_unit
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            match = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', self.text)
            if not match:
                raise NetlistError(f"cell {name} is not in the Liberty")
            self.cells[name] = parse_group(block_at(self.text, match.start()))
        return self.cells[name]

    def pin(self, cell, pin):
        for group in self.cell(cell).children("pin"):
            if group.name() == pin:
                return group
        return None

    def direction(self, cell, pin):
        group = self.pin(cell, pin)
        if group is None or "direction" not in group.attributes:
            raise NetlistError(f"pin {pin} of {cell} has no direction in the Liberty")
        return group.attributes["direction"]

    def leakage_watts(self, cell):
        value = self.cell(cell).attributes.get("cell_leakage_power")
        if value is None:
            raise NetlistError(f"cell {cell} has no cell_leakage_power")
        return float(value) * self.leakage_unit

    def toggle_joules(self, cell, pin, transition_ns):
        """Internal energy of one rise and one fall at an input pin; the largest where
        several conditions are given."""
        group = self.pin(cell, pin)
        if group is None:
            raise NetlistError(f"cell {cell} has no pin {pin}")
        energies = []
        for power in group.children("internal_power"):
            total = 0.0
            for edge in ("rise_power", "fall_power"):
                tables = power.children(edge)
                if len(tables) != 1:
                    raise NetlistError(f"pin {pin} of {cell} has no single {edge}")
                total += table_value(tables[0], transition_ns * 1e-9 / self.time_unit)
            energies.append(total * self.capacitance_unit * self.voltage_unit ** 2)
        if not energies:
            raise NetlistError(f"pin {pin} of {cell} has no internal_power")
        return max(energies)

    def capacitance_farads(self, cell, pin):
        group = self.pin(cell, pin)
        if group is None or "capacitance" not in group.attributes:
            raise NetlistError(f"pin {pin} of {cell} has no capacitance")
        return float(group.attributes["capacitance"]) * self.capacitance_unit


def unit(header, key, bases, path):
    match = re.search(key + r'\s*:\s*"?([\d.]+)\s*([a-zA-Z]+)"?', header)
    if not match:
        raise NetlistError(f"{path}: no {key}")
    number, text = match.groups()
    prefixes = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    for base, scale in bases.items():
        if text.endswith(base) and text[:-len(base)] in prefixes:
            return float(number) * prefixes[text[:-len(base)]] * scale
    raise NetlistError(f"{path}: cannot read {key} {text}")


def numbers(values):
    found = []
    for value in values:
        found.extend(float(item) for item in value.replace(",", " ").split())
    return found


def table_value(table, point):
    """A one-dimensional table read by linear interpolation; a point outside it is an error."""
    if "index_2" in table.attributes:
        raise NetlistError("an input pin's power table has a second index")
    index = numbers(table.attributes.get("index_1", []))
    values = numbers(table.attributes.get("values", []))
    if len(index) < 2 or len(index) != len(values):
        raise NetlistError("a power table's index and values differ in length")
    if not index[0] <= point <= index[-1]:
        raise NetlistError(f"transition {point} lies outside its table ({index[0]} to {index[-1]})")
    for number in range(len(index) - 1):
        low, high = index[number], index[number + 1]
        if low <= point <= high:
            share = (point - low) / (high - low)
            return values[number] + share * (values[number + 1] - values[number])
    raise NetlistError("a power table's index is not increasing")


# the subcircuit

def to_spice(ports, instances, pin_orders, liberty, top, source):
    driven = {name for name, direction in ports if direction == "input"}
    loads = []
    nets = {name for name, _ in ports}
    lines = []
    for cell, name, connections in instances:
        if cell not in pin_orders:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        extra = set(connections) - set(pin_orders[cell])
        if extra:
            raise NetlistError(f"{name} ({cell}) has no pin {', '.join(sorted(extra))}")

        nodes = []
        for pin in pin_orders[cell]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            output = liberty.direction(cell, pin) == "output"
            if pin in connections:
                net = connections[pin]
                if output:
                    driven.add(net)
                else:
                    loads.append((net, name))
            elif output:
                net = f"{name}_{pin}_open"
            else:
                raise NetlistError(f"input {pin} of {name} ({cell}) is not connected")
            nets.add(net)
            nodes.append(spice_name(net))
        lines.append(f"X{spice_name(name)} {' '.join(nodes)} {cell}")

    for net, name in loads:
        if net not in driven:
            raise NetlistError(f"net {net} into {name} is driven by nothing")
    for port, direction in ports:
        if direction == "output" and port not in driven:
            raise NetlistError(f"output {port} is driven by nothing")

    names = {"vdd": "vdd", "vss": "vss"}
    for net in sorted(nets):
        other = names.setdefault(spice_name(net), net)
        if other != net:
            raise NetlistError(f"nets {other} and {net} get the same SPICE name")
    names = {}
    for _, name, _ in instances:
        spice = spice_name(name)
        if spice in names:
            raise NetlistError(f"instances {names[spice]} and {name} get the same SPICE name")
        names[spice] = name

    header = [f"* Generated by flow/seq_cells.py from {source}; not to be edited",
              f".subckt {top} vdd vss " + " ".join(spice_name(port) for port, _ in ports)]
    return "\n".join(header + lines + [f".ends {top}", ""])


def power_figures(instances, liberty, clock, frequency, transition_ns):
    counts = {}
    for cell, _, _ in instances:
        counts[cell] = counts.get(cell, 0) + 1

    rows = []
    leakage = 0.0
    for cell in sorted(counts):
        watts = liberty.leakage_watts(cell)
        leakage += counts[cell] * watts
        rows.append((cell, counts[cell], watts))

    clock_pins = []
    energy = 0.0
    capacitance = 0.0
    for cell, name, connections in instances:
        for pin, net in connections.items():
            if net == clock and liberty.direction(cell, pin) == "input":
                clock_pins.append(f"{name}/{pin}")
                energy += liberty.toggle_joules(cell, pin, transition_ns)
                capacitance += liberty.capacitance_farads(cell, pin)
    if not clock_pins:
        raise NetlistError(f"no cell input is on the clock net {clock}")

    volts = liberty.voltage
    figures = {
        "leakage_ua": leakage / volts * 1e6,
        "clock_pin_ua": energy * frequency / volts * 1e6,
        "clock_pin_energy_fj": energy * 1e15,
        "clock_pin_cap_ff": capacitance * 1e15,
    }
    figures["logic_ua"] = figures["leakage_ua"] + figures["clock_pin_ua"]
    return rows, clock_pins, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    spice = commands.add_parser("spice", help="the netlist as a SPICE subcircuit of kit cells")
    spice.add_argument("verilog")
    spice.add_argument("--kit-spice", required=True)
    spice.add_argument("--liberty", required=True, help="any corner, for pin directions")
    spice.add_argument("--top", default="rs_seq")
    spice.add_argument("--out", required=True)
    power = commands.add_parser("power", help="leakage and clock-pin energy from the Liberty")
    power.add_argument("verilog")
    power.add_argument("--liberty", required=True)
    power.add_argument("--top", default="rs_seq")
    power.add_argument("--clock", default="clk")
    power.add_argument("--frequency", type=float, required=True, help="Hz")
    power.add_argument("--transition", type=float, required=True, help="clock slew, ns")
    args = parser.parse_args(argv)

    try:
        ports, instances = parse_verilog(read_text(args.verilog), args.top)
        liberty = Liberty(args.liberty)
        if args.command == "spice":
            text = to_spice(ports, instances, spice_pin_orders(read_text(args.kit_spice)),
                            liberty, args.top, args.verilog)
            with open(args.out, "w") as handle:
                handle.write(text)
        else:
            rows, clock_pins, figures = power_figures(instances, liberty, args.clock,
                                                      args.frequency, args.transition)
            print(f"# {args.liberty}, {liberty.voltage:g} V, clock at {args.frequency:g} Hz "
                  f"with {args.transition:g} ns edges on {' '.join(clock_pins)}")
            print("# cell count leakage_nw")
            for cell, count, watts in rows:
                print(f"# {cell} {count} {watts * 1e9:.4g}")
            for name, value in figures.items():
                print(f"{name} = {value:.4g}")
    except (NetlistError, ValueError) as error:
        print(f"seq_cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
