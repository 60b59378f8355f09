# ==============================================================================
# writer.py    Liberty library from stored arc results
# ==============================================================================

from pathlib import Path

import numpy as np

from ..cells import get_cell
from ..pending import Pending
from ..table import entrywise_max
from .arcs import cap_scale, current_scale, time_scale

ENERGY_SCALE = 1e-12        # pF times V squared
PROJECT = "tandem_wave"


class WriterError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def number(value):
    if value is None or not np.isfinite(value):
        raise WriterError(f"value {value!r} cannot be written")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values, width=None):
    cells = [number(v) for v in values]
    width = width or max(len(c) for c in cells)
    return ", ".join(c.rjust(width) for c in cells)


def table_lines(name, template, index_1, index_2, values, indent):
    pad = " " * indent
    values = np.asarray(values, float)
    width = max(len(number(v)) for v in values.flatten())
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}  index_1 ("{row(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}  index_2 ("{row(index_2)}");')
    if values.ndim == 1:
        lines.append(f'{pad}  values ("{row(values, width)}");')
    else:
        lines.append(f"{pad}  values ( \\")
        for k, line in enumerate(values):
            end = ", \\" if k < len(values) - 1 else " \\"
            lines.append(f'{pad}    "{row(line, width)}"{end}')
        lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


# ------------------------------------------------------------------------------
# Arc data in library units
# ------------------------------------------------------------------------------

class Units:
    def __init__(self, header):
        self.time = time_scale(header)
        self.cap = cap_scale(header)
        self.current = current_scale(header)
        power = header["leakage_power_unit"]
        prefix = {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12}
        self.power = power["scale"] * prefix[power["unit"]]
        self.energy = ENERGY_SCALE


class Templates:
    """One template per distinct grid, so every table's indices match its template."""

    def __init__(self, units):
        self.units = units
        self.grids = {}
        self.slews = {}

    def _axes(self, pin_data):
        slews = tuple(number(x / self.units.time) for x in pin_data["slews"])
        loads = tuple(number(x / self.units.cap) for x in pin_data["loads"])
        return slews, loads

    def delay(self, pin_data):
        key = self._axes(pin_data)
        if key not in self.grids:
            self.grids[key] = f"{len(key[0])}x{len(key[1])}_{len(self.grids) + 1}"
        return self.grids[key]

    def receiver(self, pin_data):
        key = self._axes(pin_data)[0]
        if key not in self.slews:
            self.slews[key] = f"{len(key)}_{len(self.slews) + 1}"
        return self.slews[key]

    def lines(self):
        lines = []
        for (slews, loads), name in self.grids.items():
            for group, kind, variable in (("lu_table_template", "delay", "input_net_transition"),
                                          ("power_lut_template", "energy",
                                           "input_transition_time")):
                lines += [f"  {group} ({kind}_{name}) {{",
                          f"    variable_1 : {variable};",
                          "    variable_2 : total_output_net_capacitance;",
                          f'    index_1 ("{", ".join(slews)}");',
                          f'    index_2 ("{", ".join(loads)}");',
                          "  }"]
        for slews, name in self.slews.items():
            lines += [f"  lu_table_template (receiver_{name}) {{",
                      "    variable_1 : input_net_transition;",
                      f'    index_1 ("{", ".join(slews)}");',
                      "  }"]
        return lines


def default_group(states, edge, quantity):
    tables = [state[edge][quantity] for state in states]
    return entrywise_max(tables)


def group_sense(senses):
    senses = set(senses)
    return senses.pop() if len(senses) == 1 else "non_unate"


def sdf_cond(when):
    terms = []
    for term in when.split("&"):
        name = term.lstrip("!")
        terms.append(f"{name} == 1'b{0 if term.startswith('!') else 1}")
    return " && ".join(terms)


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def timing_group(pin_data, state_tables, sense, when, units, templates, indent):
    pad = " " * indent
    template = "delay_" + templates.delay(pin_data)
    slews = np.asarray(pin_data["slews"]) / units.time
    loads = np.asarray(pin_data["loads"]) / units.cap
    lines = [f"{pad}timing () {{",
             f'{pad}  related_pin : "{pin_data["pin"]}";',
             f"{pad}  timing_sense : {sense};",
             f"{pad}  timing_type : combinational;"]
    if when:
        lines += [f'{pad}  when : "{when}";', f'{pad}  sdf_cond : "{sdf_cond(when)}";']
    for edge in ("rise", "fall"):
        delay = np.asarray(state_tables[edge]["delay"], float) / units.time
        slew = np.asarray(state_tables[edge]["slew"], float) / units.time
        lines += table_lines(f"cell_{edge}", template, slews, loads, delay, indent + 2)
        lines += table_lines(f"{edge}_transition", template, slews, loads, slew, indent + 2)
    for edge in ("rise", "fall"):
        lines.append(f"{pad}  output_current_{edge} () {{")
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                vector = state_tables[edge]["ccs"][i][j]
                if vector is None:
                    raise WriterError(f"{pin_data['pin']}: no CCS vector at ({i}, {j})")
                time = np.asarray(vector["time"]) / units.time
                current = np.asarray(vector["current"]) / units.current
                lines += [f"{pad}    vector (ccs_template) {{",
                          f"{pad}      reference_time : {number(vector['reference_time'] / units.time)};",
                          f'{pad}      index_1 ("{number(slew)}");',
                          f'{pad}      index_2 ("{number(load)}");',
                          f'{pad}      index_3 ("{row(time)}");',
                          f'{pad}      values ("{row(current)}");',
                          f"{pad}    }}"]
        lines.append(f"{pad}  }}")
    lines.append(f"{pad}}}")
    return lines


def power_group(pin_data, tables, when, units, templates, indent):
    pad = " " * indent
    template = "energy_" + templates.delay(pin_data)
    slews = np.asarray(pin_data["slews"]) / units.time
    loads = np.asarray(pin_data["loads"]) / units.cap
    lines = [f"{pad}internal_power () {{", f'{pad}  related_pin : "{pin_data["pin"]}";']
    if when:
        lines.append(f'{pad}  when : "{when}";')
    for edge in ("rise", "fall"):
        energy = np.asarray(tables[edge]["energy"], float) / units.energy
        lines += table_lines(f"{edge}_power", template, slews, loads, energy, indent + 2)
    lines.append(f"{pad}}}")
    return lines


def receiver_group(pin_data, units, templates, indent):
    """Pin-level receiver capacitance over input slew, from the first side state."""
    pad = " " * indent
    template = "receiver_" + templates.receiver(pin_data)
    state = pin_data["states"][0]
    loads = pin_data["loads"]
    column = len(loads) // 2
    slews = np.asarray(pin_data["slews"]) / units.time
    lines = [f"{pad}receiver_capacitance () {{"]
    for part in (0, 1):
        for edge_in in ("rise", "fall"):
            edge_out = _output_edge(state, edge_in)
            values = [state[edge_out]["receiver"][i][column][part] / units.cap
                      for i in range(len(slews))]
            lines += table_lines(f"receiver_capacitance{part + 1}_{edge_in}", template, slews,
                                 None, values, indent + 2)
    lines.append(f"{pad}}}")
    return lines


def _output_edge(state, input_edge):
    rising_in = input_edge == "rise"
    rising_out = rising_in == (state["sense"] == "positive_unate")
    return "rise" if rising_out else "fall"


def pin_capacitance(pin_data, units):
    state = pin_data["states"][0]
    slew_row = len(pin_data["slews"]) // 2
    column = len(pin_data["loads"]) // 2
    rise = state[_output_edge(state, "rise")]["pin_capacitance"][slew_row][column] / units.cap
    fall = state[_output_edge(state, "fall")]["pin_capacitance"][slew_row][column] / units.cap
    return rise, fall


# ------------------------------------------------------------------------------
# Cell and library
# ------------------------------------------------------------------------------

def cell_lines(cell_name, conventions, corner_name, pins, leakage, units, templates, pending):
    cell = get_cell(cell_name)
    header = conventions["corners"][corner_name]["header"]
    pin_info = header["cells"][cell_name]["pins"]
    lines = [f"  cell ({cell_name}) {{", f"    area : {number(conventions['areas'][cell_name])};"]
    powers = [state["power"] / units.power for state in leakage["states"]]
    lines.append(f"    cell_leakage_power : {number(float(np.mean(powers)))};")
    for state, power in zip(leakage["states"], powers):
        lines += ["    leakage_power () {", f"      value : {number(power)};",
                  f'      when : "{state["when"]}";', "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;",
              "    }", "    pg_pin (VSS) {", "      pg_type : primary_ground;",
              "      voltage_name : VSS;", "    }"]

    for name in cell.inputs:
        data = pins.get(name)
        lines += [f"    pin ({name}) {{", "      direction : input;",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if data is None:
            raise WriterError(f"{cell_name}: no results for input {name} at {corner_name}")
        rise, fall = pin_capacitance(data, units)
        lines += [f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};"]
        lines += receiver_group(data, units, templates, 6)
        lines.append("    }")

    output = pin_info[cell.output]
    lines += [f"    pin ({cell.output}) {{", "      direction : output;",
              f'      function : "{cell.function}";',
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      max_capacitance : {number(output['max_capacitance'])};"]
    for related in cell.related:
        if pending.covers(f"arc:{cell_name}/{related.pin}/{corner_name}"):
            continue
        data = pins[related.pin]
        states = data["states"]
        if len(states) == 1:
            lines += timing_group(data, states[0], states[0]["sense"], "", units, templates, 6)
        else:
            for state in states:
                lines += timing_group(data, state, state["sense"], state["when"], units,
                                      templates, 6)
            lines += timing_group(data, default_tables(states), group_sense(
                [s["sense"] for s in states]), "", units, templates, 6)
        for state in states:
            lines += power_group(data, state, state["when"] if len(states) > 1 else "", units,
                                 templates, 6)
    lines += ["    }", "  }"]
    return lines


def default_tables(states):
    """The slowest state entry by entry, its CCS vectors going with its delay."""
    result = {}
    for edge in ("rise", "fall"):
        delay, which = default_group(states, edge, "delay")
        slew, _ = default_group(states, edge, "slew")
        ccs = [[states[which[i, j]][edge]["ccs"][i][j] for j in range(which.shape[1])]
               for i in range(which.shape[0])]
        result[edge] = {"delay": delay.tolist(), "slew": slew.tolist(), "ccs": ccs}
    return result


UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
         "leakage_power_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")


def header_lines(corner, name, conditions, comment, units=UNITS, limits=()):
    """Library header of a corner (or study point): units, nominal point, thresholds,
    the lines of limits, supplies, one operating_conditions group and the CCS
    template."""
    header = corner["header"]
    unit = lambda key: f'"{number(header[key]["scale"])}{header[key]["unit"]}"'
    load_unit = header["capacitive_load_unit"]
    lines = [f"/* {comment} */",
             f"library ({name}) {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;"]
    lines += [f"  {key} : {unit(key)};" for key in units]
    lines += [f"  capacitive_load_unit ({number(load_unit['scale'])}, {load_unit['unit']});",
              f"  nom_process : {number(header['nom_process'])};",
              f"  nom_temperature : {number(corner['temp'])};",
              f"  nom_voltage : {number(corner['vdd'])};"]
    lines += [f"  {key} : {number(header[key])};" for key in THRESHOLDS]
    lines += list(limits)
    lines += [
        f"  voltage_map (VDD, {number(corner['vdd'])});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({conditions}) {{",
        f"    process : {number(header['nom_process'])};",
        f"    temperature : {number(corner['temp'])};",
        f"    voltage : {number(corner['vdd'])};",
        "  }",
        f"  default_operating_conditions : {conditions};",
        "  output_current_template (ccs_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        "    variable_3 : time;",
        "  }",
    ]
    return lines


def library_text(conventions, corner_name, cells, results, pending, name=None):
    corner = conventions["corners"][corner_name]
    header = corner["header"]
    units = Units(header)
    template = header["templates"][header["delay_template"]]
    lines = header_lines(
        corner, name or f"{PROJECT}_{corner_name}", corner_name,
        "Generated by tandem-wave lib from its own ngspice runs. Do not edit.",
        limits=["  default_max_transition : " + number(max(template["index_1"])) + ";"])
    templates = Templates(units)
    body = []
    for cell_name in cells:
        body += cell_lines(cell_name, conventions, corner_name, results[cell_name]["pins"],
                           results[cell_name]["leakage"], units, templates, pending)
    lines += templates.lines() + body
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.exists():
        path.unlink()
    path.write_text(text)
    return path
