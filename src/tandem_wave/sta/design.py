# ==============================================================================
# design.py    structural netlists and their RC networks
# ==============================================================================

import json
import re
from dataclasses import dataclass
from pathlib import Path

from ..cells import CELLS, evaluate
from .spef import Connection, Net, SpefError, check_net

CAP_UNITS = {"F": 1.0, "pF": 1e-12, "fF": 1e-15}
CONSTANTS = {"1'b0": 0, "1'b1": 1}      # a side input tied to a rail
RES_UNITS = {"ohm": 1.0, "kohm": 1e3}


class DesignError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict              # pin -> net


@dataclass
class Design:
    name: str
    ports: dict             # port -> input or output
    wires: list
    instances: list

    def nets(self):
        return list(self.ports) + list(self.wires)

    def inputs(self):
        return [p for p, d in self.ports.items() if d == "input"]

    def outputs(self):
        return [p for p, d in self.ports.items() if d == "output"]

    def ties(self):
        """(instance, pin, level) of every input tied to a constant, in netlist order."""
        return [(i.name, pin, CONSTANTS[net]) for i in self.instances
                for pin, net in i.pins.items() if net in CONSTANTS]


# ------------------------------------------------------------------------------
# Structural Verilog
# ------------------------------------------------------------------------------

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_structural(path):
    """One flat module of library cells with named connections."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"netlist {path} not found")
    text = strip_comments(path.read_text())
    modules = re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise DesignError(f"{path}: expected one module, found {len(modules)}")
    name, header, body = modules[0]
    order = [p.strip() for p in header.split(",") if p.strip()]

    ports, wires, instances = {}, [], []
    for statement in [s.strip() for s in body.split(";") if s.strip()]:
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "wire"):
            names = [n.strip() for n in words[1].split(",")] if len(words) > 1 else []
            for net in names:
                if not re.fullmatch(r"[A-Za-z_]\w*", net):
                    raise DesignError(f"{path}: cannot read '{statement}'")
                if words[0] == "wire":
                    wires.append(net)
                else:
                    ports[net] = words[0]
            continue
        match = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise DesignError(f"{path}: cannot read '{' '.join(statement.split())}'")
        cell, instance, body_pins = match.groups()
        if cell not in CELLS:
            raise DesignError(f"{path}: {instance} is of unknown cell {cell}")
        pins = {}
        for item in [s.strip() for s in body_pins.split(",") if s.strip()]:
            pin = re.fullmatch(r"\.(\w+)\s*\(\s*(\w+|1'b[01])\s*\)", item)
            if not pin:
                raise DesignError(f"{path}: {instance} connection '{item}' is not .PIN(net) "
                                  f"or .PIN(1'b0) or .PIN(1'b1)")
            pins[pin.group(1)] = pin.group(2)
        instances.append(Instance(instance, cell, pins))

    if sorted(order) != sorted(ports):
        raise DesignError(f"{path}: module ports {order} differ from declarations {list(ports)}")
    design = Design(name, {p: ports[p] for p in order}, wires, instances)
    check_design(design, path)
    return design


def check_design(design, path):
    nets = set(design.nets())
    if len(nets) != len(design.nets()):
        raise DesignError(f"{path}: a net is declared twice")
    for instance in design.instances:
        cell = CELLS[instance.cell]
        expected = set(cell.inputs) | {cell.output}
        if set(instance.pins) != expected:
            raise DesignError(f"{path}: {instance.name} connects {sorted(instance.pins)}, "
                              f"{instance.cell} has {sorted(expected)}")
        for pin, net in instance.pins.items():
            if net in CONSTANTS and pin == cell.output:
                raise DesignError(f"{path}: {instance.name}.{pin} is an output tied to {net}")
            if net not in nets and net not in CONSTANTS:
                raise DesignError(f"{path}: {instance.name}.{pin} is on undeclared net {net}")


def connections(design):
    """net -> [Connection], drivers first."""
    table = {net: [] for net in design.nets()}
    for port, direction in design.ports.items():
        table[port].append(Connection(port, "I" if direction == "input" else "O"))
    for instance in design.instances:
        cell = CELLS[instance.cell]
        for pin, net in instance.pins.items():
            if net in CONSTANTS:
                continue
            table[net].append(Connection(f"{instance.name}:{pin}",
                                         "O" if pin == cell.output else "I"))
    for net, items in table.items():
        items.sort(key=lambda c: 0 if (c.direction == "O") != c.is_port else 1)
    return table


def logic_levels(design, levels):
    """Settled level of every net for the given input port levels, tied inputs at
    their constants."""
    known = dict(CONSTANTS, **levels)
    remaining = list(design.instances)
    while remaining:
        ready = [i for i in remaining
                 if all(i.pins[p] in known for p in CELLS[i.cell].inputs)]
        if not ready:
            raise DesignError(f"{design.name}: nets {[i.name for i in remaining]} cannot be "
                              f"evaluated (loop or undriven input)")
        for instance in ready:
            cell = CELLS[instance.cell]
            values = {p: known[instance.pins[p]] for p in cell.inputs}
            known[instance.pins[cell.output]] = evaluate(cell.function, values)
            remaining.remove(instance)
    return known


# ------------------------------------------------------------------------------
# RC networks
# ------------------------------------------------------------------------------

def read_parasitics(path, design):
    """Net list for the design from a JSON RC description, values in F and ohm."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"RC description {path} not found")
    try:
        data = json.loads(path.read_text())
        cap_scale = CAP_UNITS[data["units"]["capacitance"]]
        res_scale = RES_UNITS[data["units"]["resistance"]]
        described = data["nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"{path}: cannot read the RC description ({error})") from None
    if data.get("design") != design.name:
        raise DesignError(f"{path}: describes '{data.get('design')}', not {design.name}")
    table = connections(design)
    missing = [n for n in table if n not in described]
    extra = [n for n in described if n not in table]
    if missing or extra:
        raise DesignError(f"{path}: nets without RC {missing}, unknown nets {extra}")

    nets = []
    for name, items in table.items():
        entry = described[name]
        try:
            capacitors = [(str(node), float(value) * cap_scale)
                          for node, value in entry.get("capacitors", [])]
            resistors = [(str(a), str(b), float(value) * res_scale)
                         for a, b, value in entry.get("resistors", [])]
        except (ValueError, TypeError) as error:
            raise DesignError(f"{path}: net {name} cannot be read ({error})") from None
        if not capacitors or not resistors:
            raise DesignError(f"{path}: net {name} needs both resistors and capacitors")
        net = Net(name, items, capacitors, resistors)
        try:
            check_net(net)
        except SpefError as error:
            raise DesignError(f"{path}: {error}") from None
        nets.append(net)
    return nets
