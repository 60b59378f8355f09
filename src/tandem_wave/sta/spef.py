# ==============================================================================
# spef.py    SPEF writer for project RC networks
# ==============================================================================

import re
import time
from dataclasses import dataclass, field
from importlib.metadata import version as package_version
from pathlib import Path

PROGRAM    = "tandem-wave"
C_UNIT     = 1e-15                  # *C_UNIT 1 FF
R_UNIT     = 1.0                    # *R_UNIT 1 OHM
DIRECTIONS = ("I", "O", "B")
NAME       = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class SpefError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Connection:
    node: str               # port name, or instance:pin
    direction: str          # I, O or B

    @property
    def is_port(self):
        return ":" not in self.node


@dataclass
class Net:
    name: str
    connections: list
    capacitors: list = field(default_factory=list)    # (node, F)
    resistors: list = field(default_factory=list)     # (node, node, ohm)

    def driver(self):
        drivers = [c for c in self.connections
                   if (c.direction == "O" and not c.is_port) or (c.direction == "I" and c.is_port)]
        if len(drivers) != 1:
            raise SpefError(f"net {self.name}: expected one driver, found "
                            f"{[c.node for c in drivers] or 'none'}")
        return drivers[0]

    def nodes(self):
        named = {c.node for c in self.connections}
        for node, _ in self.capacitors:
            named.add(node)
        for a, b, _ in self.resistors:
            named.update((a, b))
        return named

    def total_capacitance(self):
        return sum(value for _, value in self.capacitors)


def internal_node(net, node):
    """Internal nodes are written net:index, as most extractors do."""
    prefix, _, index = node.partition(":")
    return prefix == net and index.isdigit()


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def check_net(net):
    if not NAME.match(net.name):
        raise SpefError(f"net name '{net.name}' cannot be written")
    if not net.connections:
        raise SpefError(f"net {net.name}: no connections")
    pins = {c.node for c in net.connections}
    if len(pins) != len(net.connections):
        raise SpefError(f"net {net.name}: a connection is listed twice")
    for connection in net.connections:
        if connection.direction not in DIRECTIONS:
            raise SpefError(f"net {net.name}: direction '{connection.direction}' of "
                            f"{connection.node} is not one of {', '.join(DIRECTIONS)}")
        parts = connection.node.split(":")
        if len(parts) > 2 or not all(NAME.match(p) for p in parts):
            raise SpefError(f"net {net.name}: connection '{connection.node}' cannot be written")
    driver = net.driver()

    for node, value in net.capacitors:
        if node not in pins and not internal_node(net.name, node):
            raise SpefError(f"net {net.name}: capacitor on unknown node '{node}'")
        if not value > 0:
            raise SpefError(f"net {net.name}: capacitor on {node} is {value!r}, not positive")
    for a, b, value in net.resistors:
        for node in (a, b):
            if node not in pins and not internal_node(net.name, node):
                raise SpefError(f"net {net.name}: resistor to unknown node '{node}'")
        if a == b:
            raise SpefError(f"net {net.name}: resistor from {a} to itself")
        if not value > 0:
            raise SpefError(f"net {net.name}: resistor {a} {b} is {value!r}, not positive")

    # without resistors every pin sits on one lumped node
    if not net.resistors:
        return
    reached = {driver.node}
    changed = True
    while changed:
        changed = False
        for a, b, _ in net.resistors:
            if (a in reached) != (b in reached):
                reached.update((a, b))
                changed = True
    apart = sorted(net.nodes() - reached)
    if apart:
        raise SpefError(f"net {net.name}: {', '.join(apart)} not connected to driver "
                        f"{driver.node} through resistors")


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def value_text(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def spef_text(design, ports, nets, date=None, program=PROGRAM, version=None):
    """ports: [(name, direction)]; nets: [Net] in the order they are written."""
    if not NAME.match(design):
        raise SpefError(f"design name '{design}' cannot be written")
    if date is None:
        date = time.strftime("%a %b %d %H:%M:%S %Y", time.gmtime())
    if version is None:
        version = package_version(PROGRAM)
    port_names = {name for name, _ in ports}
    for name, direction in ports:
        if not NAME.match(name) or direction not in DIRECTIONS:
            raise SpefError(f"port '{name}' ({direction}) cannot be written")
    written = set()
    for net in nets:
        if net.name in written:
            raise SpefError(f"net {net.name} is listed twice")
        written.add(net.name)
        check_net(net)
        for connection in net.connections:
            if connection.is_port and connection.node not in port_names:
                raise SpefError(f"net {net.name}: port {connection.node} is not in the port list")

    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{date}"',
        f'*VENDOR "{program}"',
        f'*PROGRAM "{program}"',
        f'*VERSION "{version}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
    ]
    lines += [f"{name} {direction}" for name, direction in ports]

    for net in nets:
        lines += ["", f"*D_NET {net.name} {value_text(net.total_capacitance() / C_UNIT)}",
                  "*CONN"]
        for connection in net.connections:
            kind = "*P" if connection.is_port else "*I"
            lines.append(f"{kind} {connection.node} {connection.direction}")
        if net.capacitors:
            lines.append("*CAP")
            for k, (node, value) in enumerate(net.capacitors, 1):
                lines.append(f"{k} {node} {value_text(value / C_UNIT)}")
        if net.resistors:
            lines.append("*RES")
            for k, (a, b, value) in enumerate(net.resistors, 1):
                lines.append(f"{k} {a} {b} {value_text(value / R_UNIT)}")
        lines.append("*END")
    return "\n".join(lines) + "\n"


def write_spef(path, design, ports, nets, date=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spef_text(design, ports, nets, date))
    return path
