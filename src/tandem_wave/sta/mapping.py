# ==============================================================================
# mapping.py    library cells, cell classes and Yosys mapping
# ==============================================================================

import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from itertools import permutations, product
from pathlib import Path

from liberty.parser import parse_liberty

ABC_CLASSES     = 3
PERMUTED_INPUTS = 5
INVERTER        = (1, 0)
BUFFER          = (0, 1)
# two-input functions ABC needs one of to match an AND node in either phase
AND_CLASS       = {(0, 0, 0, 1), (1, 1, 1, 0), (0, 1, 1, 1), (1, 0, 0, 0)}

# Yosys's internal gates of two to four inputs: ports and function
YOSYS_GATES = {
    "$_AND_": (("A", "B"), lambda a, b: a & b),
    "$_NAND_": (("A", "B"), lambda a, b: 1 - (a & b)),
    "$_OR_": (("A", "B"), lambda a, b: a | b),
    "$_NOR_": (("A", "B"), lambda a, b: 1 - (a | b)),
    "$_XOR_": (("A", "B"), lambda a, b: a ^ b),
    "$_XNOR_": (("A", "B"), lambda a, b: 1 - (a ^ b)),
    "$_ANDNOT_": (("A", "B"), lambda a, b: a & (1 - b)),
    "$_ORNOT_": (("A", "B"), lambda a, b: a | (1 - b)),
    "$_MUX_": (("A", "B", "S"), lambda a, b, s: b if s else a),
    "$_NMUX_": (("A", "B", "S"), lambda a, b, s: 1 - (b if s else a)),
    "$_AOI3_": (("A", "B", "C"), lambda a, b, c: 1 - ((a & b) | c)),
    "$_OAI3_": (("A", "B", "C"), lambda a, b, c: 1 - ((a | b) & c)),
    "$_AOI4_": (("A", "B", "C", "D"), lambda a, b, c, d: 1 - ((a & b) | (c & d))),
    "$_OAI4_": (("A", "B", "C", "D"), lambda a, b, c, d: 1 - ((a | b) & (c | d))),
}


class MappingError(RuntimeError):
    pass


@dataclass(frozen=True)
class LibraryCell:
    name: str
    area: float
    inputs: tuple
    functions: dict         # output pin -> Liberty function text
    tables: dict            # output pin -> truth table over sorted inputs
    arcs: frozenset         # (related pin, output pin) of every timing group
    sequential: bool
    three_state: bool
    dont_use: bool
    groups: dict = None     # (related pin, output pin) -> number of timing groups

    def single_output(self):
        """The output pin of a usable one-output combinational cell, else None."""
        if self.sequential or self.three_state or self.dont_use or len(self.functions) != 1:
            return None
        output = next(iter(self.functions))
        return output if self.tables.get(output) is not None else None

    def one_input_table(self):
        output = self.single_output()
        if output is None or len(self.inputs) != 1:
            return None
        return self.tables[output]


# ------------------------------------------------------------------------------
# Reading the library
# ------------------------------------------------------------------------------

def text_value(value):
    return str(value).strip().strip('"')


def truth_table(expression, inputs):
    """Output for every input combination, the first input as the most significant bit."""
    symbols = {str(symbol): symbol for symbol in expression.free_symbols}
    table = []
    for levels in product((0, 1), repeat=len(inputs)):
        value = expression.subs({symbols[name]: bool(level)
                                 for name, level in zip(inputs, levels) if name in symbols})
        if value not in (True, False):
            return None
        table.append(int(bool(value)))
    return tuple(table)


def read_library(path):
    """Cells of a Liberty file by name, read with liberty-parser."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"library {path} not found")
    status = path.stat()
    return parsed_library(path.resolve(), status.st_mtime_ns, status.st_size)


# liberty-parser takes about a second on each library and the read-back and the
# mapping read the same files, so parses are kept while the file is unchanged
@lru_cache(maxsize=16)
def parsed_library(path, modified, size):
    # liberty-parser raises lark's own errors as well as plain ones, so all are caught
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise MappingError(f"{path} cannot be parsed ({type(error).__name__}: "
                           f"{str(error).splitlines()[0] if str(error) else ''})") from None

    cells = {}
    for group in library.get_groups("cell"):
        name = text_value(group.args[0])
        try:
            area = float(group.get("area"))
        except (TypeError, ValueError):
            raise MappingError(f"{path}: cell {name} has no readable area") from None
        pins = group.get_groups("pin")
        inputs = tuple(sorted(text_value(p.args[0]) for p in pins
                              if text_value(p.get("direction")) == "input"))
        functions, tables, arcs, groups = {}, {}, set(), {}
        three_state = False
        for pin in pins:
            pin_name = text_value(pin.args[0])
            for timing in pin.get_groups("timing"):
                if timing.get("related_pin") is not None:
                    arc = (text_value(timing.get("related_pin")), pin_name)
                    arcs.add(arc)
                    groups[arc] = groups.get(arc, 0) + 1
            if text_value(pin.get("direction")) != "output" or pin.get("function") is None:
                continue
            functions[pin_name] = text_value(pin.get("function"))
            three_state = three_state or pin.get("three_state") is not None
            try:
                expression = pin.get_boolean_function("function")
            except Exception:
                raise MappingError(f"{path}: function '{functions[pin_name]}' of "
                                   f"{name}/{pin_name} cannot be parsed") from None
            symbols = {str(s) for s in expression.free_symbols}
            if symbols <= set(inputs):
                tables[pin_name] = truth_table(expression, inputs)
        sequential = any(group.get_groups(kind) for kind in ("ff", "latch", "statetable"))
        dont_use = text_value(group.get("dont_use", "false")).lower() == "true"
        cells[name] = LibraryCell(name, area, inputs, functions, tables, frozenset(arcs),
                                  sequential, three_state, dont_use, groups)
    if not cells:
        raise MappingError(f"{path} holds no cell")
    return cells


# ------------------------------------------------------------------------------
# Cell classes
# ------------------------------------------------------------------------------

def canonical(table, count):
    """Smallest truth table over every order of the inputs, so that A&!B and !A&B agree."""
    if count > PERMUTED_INPUTS:
        return table
    rows = list(product((0, 1), repeat=count))
    index = {levels: k for k, levels in enumerate(rows)}
    best = None
    for order in permutations(range(count)):
        permuted = tuple(table[index[tuple(levels[order[i]] for i in range(count))]]
                         for levels in rows)
        if best is None or permuted < best:
            best = permuted
    return best


def cell_classes(cells):
    """Function class -> cell names, over the cells ABC can use for combinational logic."""
    classes = {}
    for cell in cells.values():
        output = cell.single_output()
        if output is None or not cell.inputs:
            continue
        key = (len(cell.inputs), canonical(cell.tables[output], len(cell.inputs)))
        classes.setdefault(key, []).append(cell.name)
    return {key: sorted(names) for key, names in classes.items()}


def smallest(cells, table):
    """One-input cell with the given truth table and the least area, or None."""
    matches = [cell for cell in cells.values() if cell.one_input_table() == table]
    if not matches:
        return None
    return min(matches, key=lambda cell: (cell.area, cell.name))


def has_and_class(cells):
    """Whether a usable two-input cell is an AND, NAND, OR or NOR."""
    for cell in cells.values():
        output = cell.single_output()
        if output is not None and len(cell.inputs) == 2 and cell.tables[output] in AND_CLASS:
            return True
    return False


def choose_flow(cells):
    """('abc' or 'techmap', reason).

    ABC needs at least ABC_CLASSES cell classes, and its mappers (map and &nf in Yosys
    0.69) stop on a library without an AND2, NAND2, OR2 or NOR2 equivalent ("Could not
    match both phases of AIG node"), because every AND node of its graph must match.
    """
    classes = cell_classes(cells)
    described = ", ".join(cells[names[0]].functions[cells[names[0]].single_output()]
                          for names in classes.values())
    if len(classes) < ABC_CLASSES:
        return "techmap", (f"ABC refuses a library with fewer than {ABC_CLASSES} cell classes "
                           f"and this one holds {len(classes)} ({described or 'none'})")
    if not has_and_class(cells):
        return "techmap", (f"ABC needs an AND2, NAND2, OR2 or NOR2 equivalent and none of the "
                           f"library's {len(classes)} cell classes is one ({described})")
    return "abc", (f"the library holds {len(classes)} cell classes, an AND2-class cell among "
                   f"them, and ABC needs at least {ABC_CLASSES}")


# ------------------------------------------------------------------------------
# Techmap from the function attributes
# ------------------------------------------------------------------------------

def map_module(gate, cell):
    source, target = cell.inputs[0], cell.single_output()
    return [f"module \\{gate} (A, Y);",
            "  input  A;",
            "  output Y;",
            f"  {cell.name} _TECHMAP_REPLACE_ (.{source}(A), .{target}(Y));",
            "endmodule", ""]


def gate_match(cell, ports, function):
    """{gate port: cell input} under which the cell computes the gate's function, or
    None."""
    output = cell.single_output()
    if output is None or len(cell.inputs) != len(ports):
        return None
    table = cell.tables[output]
    rows = list(product((0, 1), repeat=len(ports)))
    for order in permutations(cell.inputs):
        binding = dict(zip(ports, order))
        # the cell's table runs over its own inputs, the first the most significant bit
        index = lambda levels: int("".join(str(dict(zip(order, levels))[name])
                                           for name in cell.inputs), 2)
        if all(table[index(levels)] == function(*levels) for levels in rows):
            return binding
    return None


def gate_module(gate, ports, cell, binding):
    connections = ", ".join(f".{binding[p]}({p})" for p in ports)
    return [f"module \\{gate} ({', '.join(ports)}, Y);",
            f"  input  {', '.join(ports)};",
            "  output Y;",
            f"  {cell.name} _TECHMAP_REPLACE_ ({connections}, .{cell.single_output()}(Y));",
            "endmodule", ""]


def techmap_text(cells, source="the library"):
    """Yosys techmap of $_NOT_, of $_BUF_ where the library has a buffer, and of each of
    Yosys's internal gates of two to four inputs that a library cell computes, the
    smallest such cell."""
    inverter = smallest(cells, INVERTER)
    if inverter is None:
        raise MappingError(f"{source} holds no one-input cell whose function is the inverse "
                           f"of its input, so $_NOT_ cannot be mapped")
    lines = [f"// techmap generated from the function attributes of {source}", ""]
    lines += map_module("$_NOT_", inverter)
    buffer = smallest(cells, BUFFER)
    if buffer is not None:
        lines += map_module("$_BUF_", buffer)
    for gate, (ports, function) in YOSYS_GATES.items():
        matches = [(cell.area, cell.name, cell, binding) for cell in cells.values()
                   for binding in [gate_match(cell, ports, function)] if binding is not None]
        if matches:
            _, _, cell, binding = min(matches, key=lambda m: (m[0], m[1]))
            lines += gate_module(gate, ports, cell, binding)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Yosys
# ------------------------------------------------------------------------------

@dataclass
class Mapped:
    flow: str
    reason: str
    types: list             # cell type of every mapped instance, sorted


def yosys_script(flow, reason, liberty, rtl, top, buffer):
    lines = [f"# {flow}: {reason}",
             f"read_liberty -lib {liberty}",
             f"read_verilog {rtl}",
             f"synth -top {top}",
             f"dfflibmap -liberty {liberty}"]
    if flow == "abc":
        lines += [f"abc -liberty {liberty}",
                  "opt_clean -purge",
                  f"insbuf -buf {buffer.name} {buffer.inputs[0]} {buffer.single_output()}"]
    else:
        lines += ["opt_clean -purge",
                  "insbuf",
                  "techmap -map techmap.v"]

    # the RTL keeps its stages as separate modules so that Yosys cannot fold the
    # inverter pairs and the buffers away, so the hierarchy is flattened only here
    lines += ["setattr -mod -unset keep_hierarchy",
              "flatten",
              f"hierarchy -top {top}",
              "opt_clean -purge",
              "write_json mapped.json",
              "write_verilog -noattr mapped.v",
              ""]
    return "\n".join(lines)


def problem_lines(text):
    return [line.strip() for line in text.splitlines()
            if re.search(r"error|assertion|cannot be used", line, re.I)]


def map_design(liberty, rtl, top, folder):
    """Map the RTL onto the library's own cells and check the netlist holds nothing else."""
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    liberty, rtl, folder = Path(liberty).resolve(), Path(rtl).resolve(), Path(folder)
    if not rtl.is_file():
        raise MappingError(f"RTL {rtl} not found")
    cells = read_library(liberty)
    flow, reason = choose_flow(cells)
    buffer = smallest(cells, BUFFER)
    if buffer is None:
        raise MappingError(f"{liberty} holds no one-input cell whose function is its input, "
                           f"and the connections between ports left after mapping need one")

    folder.mkdir(parents=True, exist_ok=True)
    for old in ("mapped.json", "mapped.v", "map.log", "techmap.v"):
        (folder / old).unlink(missing_ok=True)
    if flow == "techmap":
        (folder / "techmap.v").write_text(techmap_text(cells, liberty.name))
    (folder / "map.ys").write_text(yosys_script(flow, reason, liberty, rtl, top, buffer))
    result = subprocess.run(["yosys", "-q", "-l", "map.log", "-s", "map.ys"], cwd=folder,
                            capture_output=True, text=True)
    log = (folder / "map.log").read_text() if (folder / "map.log").is_file() else ""
    where = f"{folder}/map.ys (log {folder}/map.log)"
    if result.returncode != 0:
        reasons = problem_lines(log + result.stdout + result.stderr)
        raise MappingError(f"yosys exited {result.returncode} on {where} ({flow}): "
                           f"{'; '.join(dict.fromkeys(reasons)) or 'no reason printed'}")

    mapped = folder / "mapped.json"
    if not mapped.is_file():
        raise MappingError(f"yosys wrote no mapped netlist for {where}")
    try:
        instances = json.loads(mapped.read_text())["modules"][top]["cells"]
    except (ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{mapped}: no module {top} with cells ({error})") from None
    types = sorted(instance["type"] for instance in instances.values())
    if not types:
        raise MappingError(f"{mapped}: the mapped netlist holds no cell")
    foreign = sorted({name for name in types if name not in cells})
    if foreign:
        raise MappingError(f"{mapped}: cells {foreign} are not in {liberty}")
    return Mapped(flow, reason, types)
