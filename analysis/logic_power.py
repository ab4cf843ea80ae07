import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "rtl", "ctrl.sv")
NETLIST = os.path.join(ROOT, "build", "logic", "ctrl_mapped.v")
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
TOP = "ctrl"
CLOCK_PORTS = ("cmp_i", "cmp_r", "clk")

# Every flop output, and every gate in the cone that feeds a flop, toggles
# once in ten clock edges of that flop's domain. The counters move one or two
# of their bits an edge and the result registers far less, so this is high.
ACTIVITY = 0.1

# table lookup point and wire load
SLEW = 0.1e-9
WIRE_CAP = 2e-15
PORT_CAP = 5e-15

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class PowerError(Exception):
    pass


# liberty reader

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def get(self, name, default=None):
        return self.attributes.get(name, default)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\r\n", " ").replace("\\\n", " ")
    return TOKEN.findall(text)


def unquote(token):
    if len(token) >= 2 and token[0] == '"' and token[-1] == '"':
        return token[1:-1]
    return token


def parse_body(tokens, position, group):
    while True:
        if position >= len(tokens):
            raise PowerError(f"liberty: group {group.kind} is not closed")
        token = tokens[position]
        if token == "}":
            return position + 1
        if token in "(){}:;,":
            raise PowerError(f"liberty: unexpected '{token}' in group {group.kind}")
        name = token
        position += 1
        if position >= len(tokens):
            raise PowerError(f"liberty: file ends after '{name}'")
        if tokens[position] == ":":
            position += 1
            value = []
            while position < len(tokens) and tokens[position] not in (";", "}"):
                if tokens[position] in "{:":
                    raise PowerError(f"liberty: bad value of '{name}'")
                value.append(unquote(tokens[position]))
                position += 1
            if position < len(tokens) and tokens[position] == ";":
                position += 1
            group.attributes[name] = " ".join(value)
        elif tokens[position] == "(":
            position += 1
            args = []
            while position < len(tokens) and tokens[position] != ")":
                if tokens[position] in "{};:":
                    raise PowerError(f"liberty: bad arguments of '{name}'")
                if tokens[position] != ",":
                    args.append(unquote(tokens[position]))
                position += 1
            position += 1
            if position < len(tokens) and tokens[position] == "{":
                child = Group(name, args)
                position = parse_body(tokens, position + 1, child)
                group.groups.append(child)
            else:
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
                group.attributes[name] = args
        else:
            raise PowerError(f"liberty: '{name}' is neither attribute nor group")


def parse_liberty(text):
    tokens = tokenize(text)
    if len(tokens) < 4 or tokens[0] != "library" or tokens[1] != "(":
        raise PowerError("liberty: no library group")
    top = Group("", [])
    end = parse_body(tokens + ["}"], 0, top)
    if end != len(tokens) + 1:
        raise PowerError("liberty: text after the library group")
    libraries = top.children("library")
    if len(libraries) != 1:
        raise PowerError("liberty: expected exactly one library group")
    return libraries[0]


def unit(text, base):
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnum]?)" + base + r"\s*", text, flags=re.I)
    if not match:
        raise PowerError(f"liberty: cannot read unit '{text}'")
    scale = float(match.group(1)) if match.group(1) else 1.0
    return scale * UNITS[match.group(2).lower()]


def numbers(text):
    try:
        return np.array([float(value) for value in re.split(r"[\s,]+", text.strip()) if value])
    except ValueError as error:
        raise PowerError(f"liberty: bad number list '{text[:40]}'") from error


class Table:
    def __init__(self, group, templates):
        variables = templates.get(group.args[0] if group.args else "scalar", [])
        self.slew_index = None
        self.load_index = None
        axes = []
        for number, variable in enumerate(variables, start=1):
            index = group.get(f"index_{number}")
            if index is None:
                raise PowerError(f"liberty: table {group.args} lacks index_{number}")
            values = numbers(" ".join(index))
            axes.append(len(values))
            if "transition" in variable:
                self.slew_index = (number - 1, values)
            elif "capacitance" in variable:
                self.load_index = (number - 1, values)
            else:
                raise PowerError(f"liberty: unknown table variable {variable}")
        raw = group.get("values")
        if raw is None:
            raise PowerError(f"liberty: table {group.args} has no values")
        values = numbers(" ".join(raw))
        expected = int(np.prod(axes)) if axes else 1
        if values.size != expected:
            raise PowerError(f"liberty: table {group.args} has {values.size} values, "
                             f"expected {expected}")
        self.values = values.reshape(axes) if axes else values.reshape(())

    def __call__(self, slew, load):
        values = self.values
        axes = [(self.slew_index, slew), (self.load_index, load)]
        for index, point in sorted((a for a in axes if a[0] is not None), key=lambda a: -a[0][0]):
            position, grid = index
            values = np.apply_along_axis(lambda row: np.interp(point, grid, row), position, values)
        return float(values)


class Pin:
    def __init__(self, group, library):
        self.name = group.args[0]
        self.direction = group.get("direction", "")
        self.capacitance = float(group.get("capacitance", "0")) * library.capacitance_unit
        self.clock = group.get("clock", "false") == "true"
        self.energy = []
        for power in group.children("internal_power"):
            tables = [Table(child, library.templates)
                      for child in power.groups if child.kind in ("rise_power", "fall_power")]
            if tables:
                self.energy.append((power.get("related_pin"), power.get("when"), tables))


class Cell:
    def __init__(self, group, library):
        self.name = group.args[0]
        leakage = group.get("cell_leakage_power", library.default_leakage)
        if leakage is None:
            raise PowerError(f"liberty: cell {self.name} has no leakage")
        self.leakage = float(leakage) * library.leakage_unit
        self.pins = {}
        for pin in group.children("pin"):
            self.pins[pin.args[0]] = Pin(pin, library)
        storage = group.children("ff") + group.children("latch")
        self.sequential = bool(storage)
        self.clock_pins = set()
        self.async_pins = set()
        for state in storage:
            for key in ("clocked_on", "enable"):
                self.clock_pins |= set(re.findall(r"\w+", state.get(key, "")))
            for key in ("clear", "preset"):
                self.async_pins |= set(re.findall(r"\w+", state.get(key, "")))
        self.clock_pins |= {name for name, pin in self.pins.items() if pin.clock}


class Library:
    def __init__(self, text):
        group = parse_liberty(text)
        self.voltage = float(group.get("nom_voltage", "0"))
        if self.voltage <= 0:
            raise PowerError("liberty: no nom_voltage")
        load_unit = group.get("capacitive_load_unit")
        if not isinstance(load_unit, list) or len(load_unit) != 2:
            raise PowerError("liberty: no capacitive_load_unit")
        self.capacitance_unit = float(load_unit[0]) * unit(load_unit[1], "f")
        self.time_unit = unit(group.get("time_unit", "1ns"), "s")
        self.leakage_unit = unit(group.get("leakage_power_unit", "1nW"), "w")
        voltage_unit = unit(group.get("voltage_unit", "1V"), "v")
        # internal power tables are energies in the load unit times volts squared
        self.energy_unit = self.capacitance_unit * voltage_unit ** 2
        self.default_leakage = group.get("default_cell_leakage_power")
        self.templates = {"scalar": []}
        for kind in ("power_lut_template", "lu_table_template"):
            for template in group.children(kind):
                variables = [template.get(f"variable_{n}") for n in (1, 2, 3)]
                self.templates[template.args[0]] = [v for v in variables if v]
        self.cells = {cell.args[0]: Cell(cell, self) for cell in group.children("cell")}
        if not self.cells:
            raise PowerError("liberty: no cells")

    def cell(self, name):
        if name not in self.cells:
            raise PowerError(f"cell {name} is not in the liberty file")
        return self.cells[name]

    def pin_energy(self, pin, slew, load, skip=()):
        arcs = []
        for related, _, tables in pin.energy:
            if related in skip:
                continue
            arcs.append(np.mean([table(slew / self.time_unit, load / self.capacitance_unit)
                                 for table in tables]))
        return float(np.mean(arcs)) * self.energy_unit if arcs else 0.0

    def clock_energy(self, pin, slew):
        unconditional = [tables for _, when, tables in pin.energy if not when]
        chosen = unconditional or [tables for _, _, tables in pin.energy]
        cycles = [sum(table(slew / self.time_unit, 0.0) for table in tables) for tables in chosen]
        return float(np.mean(cycles)) * self.energy_unit if cycles else 0.0


# netlist reader

def net_name(text):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:].split()[0]
    return re.sub(r"\s+", "", text)


class Netlist:
    def __init__(self, text, top):
        text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
        text = re.sub(r"//[^\n]*", " ", text)
        modules = re.findall(r"\bmodule\s+(\\?\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
        bodies = {net_name(name): body for name, _, body in modules}
        if top not in bodies:
            raise PowerError(f"netlist: no module {top}")
        self.inputs = set()
        self.outputs = set()
        self.instances = []
        self.alias = {}
        for statement in bodies[top].split(";"):
            statement = statement.strip()
            if not statement:
                continue
            word = statement.split()[0]
            if word in ("input", "output", "inout"):
                self.declare(word, statement)
            elif word in ("wire", "reg", "supply0", "supply1"):
                continue
            elif word == "assign":
                match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, re.S)
                if not match:
                    raise PowerError(f"netlist: cannot read '{statement}'")
                self.alias[net_name(match.group(1))] = net_name(match.group(2))
            else:
                self.instance(statement)
        if not self.instances:
            raise PowerError(f"netlist: module {top} has no cells")

    def declare(self, word, statement):
        match = re.fullmatch(r"\w+\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(.+)", statement, re.S)
        names = [net_name(name) for name in match.group(3).split(",")]
        nets = []
        for name in names:
            if match.group(1) is None:
                nets.append(name)
            else:
                high, low = int(match.group(1)), int(match.group(2))
                nets += [f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)]
        (self.inputs if word == "input" else self.outputs).update(nets)

    def instance(self, statement):
        match = re.fullmatch(r"(\\?\S+)\s+(\\?\S+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise PowerError(f"netlist: cannot read '{statement[:60]}'")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", match.group(3)):
            if "{" in net:
                raise PowerError(f"netlist: concatenation on {match.group(2)}.{pin}")
            pins[pin] = net_name(net)
        self.instances.append((net_name(match.group(1)), net_name(match.group(2)), pins))

    def resolve(self, net):
        seen = 0
        while net in self.alias and seen < 1000:
            net = self.alias[net]
            seen += 1
        return net


# power

def constant(net):
    return re.fullmatch(r"\d*'[bhdo][0-9a-fA-FxXzZ]+|[01]", net) is not None


def estimate(library, netlist, rates):
    cells = []
    drivers = {}
    sinks = {}
    for cell_name, instance, pins in netlist.instances:
        cell = library.cell(cell_name)
        connections = {}
        for pin, net in pins.items():
            if pin not in cell.pins:
                raise PowerError(f"netlist: {cell_name} has no pin {pin}")
            net = netlist.resolve(net)
            connections[pin] = net
            if cell.pins[pin].direction == "output":
                drivers[net] = len(cells)
            elif not constant(net):
                sinks.setdefault(net, []).append((len(cells), pin))
        cells.append((instance, cell, connections))

    def clock_domain(index, pin):
        net = cells[index][2][pin]
        for _ in range(100):
            if net in rates:
                return net
            if net not in drivers:
                break
            _, driver, connections = cells[drivers[net]]
            inputs = [n for p, n in connections.items() if driver.pins[p].direction == "input"]
            if driver.sequential or len(inputs) != 1:
                break
            net = inputs[0]
        raise PowerError(f"clock of {cells[index][0]} does not trace to a port of {sorted(rates)}")

    # flop domains and the cones that feed them
    rate = [0.0] * len(cells)
    domains = {}
    for index, (instance, cell, connections) in enumerate(cells):
        if not cell.sequential:
            continue
        clock_pins = [pin for pin in connections if pin in cell.clock_pins]
        if len(clock_pins) != 1:
            raise PowerError(f"{instance}: expected one clock pin")
        domain = clock_domain(index, clock_pins[0])
        domains[index] = domain
        rate[index] = rates[domain]
        stack = [net for pin, net in connections.items()
                 if pin not in cell.clock_pins and cell.pins[pin].direction == "input"]
        visited = set()
        while stack:
            net = stack.pop()
            if net in visited or net not in drivers:
                continue
            visited.add(net)
            driver = drivers[net]
            _, driver_cell, driver_connections = cells[driver]
            if driver_cell.sequential:
                continue
            rate[driver] = max(rate[driver], rates[domain])
            stack += [n for p, n in driver_connections.items()
                      if driver_cell.pins[p].direction == "input"]
    fastest = max(rates.values())
    for index, (_, cell, _) in enumerate(cells):
        if not cell.sequential and rate[index] == 0.0:
            rate[index] = fastest

    voltage = library.voltage
    leakage = sum(cell.leakage for _, cell, _ in cells)
    clock = 0.0
    data = 0.0
    for index, domain in domains.items():
        _, cell, connections = cells[index]
        for pin in connections:
            if pin in cell.clock_pins:
                capacitance = cell.pins[pin].capacitance + WIRE_CAP
                clock += rates[domain] * (library.clock_energy(cell.pins[pin], SLEW)
                                          + capacitance * voltage ** 2)
    for net, driver in drivers.items():
        _, cell, connections = cells[driver]
        if net in rates:
            raise PowerError(f"clock net {net} is driven inside the netlist")
        pin = next(p for p, n in connections.items() if n == net
                   and cell.pins[p].direction == "output")
        loads = sinks.get(net, [])
        capacitance = sum(cells[i][1].pins[p].capacitance + WIRE_CAP for i, p in loads)
        if net in netlist.outputs:
            capacitance += PORT_CAP
        toggles = ACTIVITY * rate[driver]
        energy = library.pin_energy(cell.pins[pin], SLEW, capacitance, skip=cell.async_pins)
        energy += 0.5 * capacitance * voltage ** 2
        for sink, sink_pin in loads:
            sink_cell = cells[sink][1]
            if sink_pin not in sink_cell.clock_pins:
                energy += library.pin_energy(sink_cell.pins[sink_pin], SLEW, 0.0)
        data += toggles * energy
    flops = len(domains)
    return {
        "logic_uw": (leakage + clock + data) * 1e6,
        "logic_leak_uw": leakage * 1e6,
        "logic_dynamic_uw": (clock + data) * 1e6,
        "logic_clock_uw": clock * 1e6,
        "flops": flops,
        "cells": len(cells),
        **{f"flops_{port}": sum(1 for d in domains.values() if d == port) for port in rates},
    }


def synthesize(source, liberty, netlist):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise PowerError("yosys not found on PATH")
    os.makedirs(os.path.dirname(netlist), exist_ok=True)
    log = os.path.splitext(netlist)[0] + ".log"
    script = "; ".join([
        f"read_slang {source} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        f"write_verilog -noattr -noexpr {netlist}",
    ])
    if os.path.exists(netlist):
        os.remove(netlist)
    done = subprocess.run([yosys, "-q", "-l", log, "-p", script], capture_output=True, text=True)
    if done.returncode != 0 or not os.path.exists(netlist):
        tail = "\n".join((done.stderr or done.stdout).strip().splitlines()[-5:])
        raise PowerError(f"synthesis failed (log {log}):\n{tail}")


def read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PowerError(f"cannot read {what} {path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power of the control from its mapped netlist.")
    parser.add_argument("--f-cmp-i", type=float, required=True, help="input comparator rate, Hz")
    parser.add_argument("--f-cmp-r", type=float, required=True, help="reference comparator rate, Hz")
    parser.add_argument("--f-clk", type=float, required=True, help="host clock, Hz")
    parser.add_argument("--liberty", default=LIBERTY)
    parser.add_argument("--source", default=SOURCE)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--no-synthesis", action="store_true",
                        help="read an existing mapped netlist")
    args = parser.parse_args(argv)
    rates = {"cmp_i": args.f_cmp_i, "cmp_r": args.f_cmp_r, "clk": args.f_clk}
    try:
        if any(value < 0 for value in rates.values()):
            raise PowerError("clock rates must not be negative")
        library = Library(read(args.liberty, "liberty"))
        if not args.no_synthesis:
            read(args.source, "source")
            synthesize(args.source, args.liberty, args.netlist)
        netlist = Netlist(read(args.netlist, "netlist"), TOP)
        figures = estimate(library, netlist, rates)
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
