# ==============================================================================
# synthetic.py    made-up kit header and arc results for tests
# ==============================================================================

import os
import re
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIBERTY = KIT_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
LIMITS = REPOSITORY / "signoff" / "tandem_wave.limits.toml"


# ------------------------------------------------------------------------------
# Kit header
# ------------------------------------------------------------------------------

def header(max_capacitance=None):
    max_capacitance = max_capacitance or {"sg13g2_inv_1": 0.3, "sg13g2_buf_8": 2.4,
                                          "sg13g2_xnor2_1": 0.3}
    thresholds = {}
    for edge in ("rise", "fall"):
        thresholds[f"input_threshold_pct_{edge}"] = 50.0
        thresholds[f"output_threshold_pct_{edge}"] = 50.0
        thresholds[f"slew_lower_threshold_pct_{edge}"] = 20.0
        thresholds[f"slew_upper_threshold_pct_{edge}"] = 80.0
    cells = {}
    for name, limit in max_capacitance.items():
        output = {"sg13g2_buf_8": "X"}.get(name, "Y")
        pins = {"A": {"direction": "input"},
                output: {"direction": "output", "max_capacitance": limit}}
        cells[name] = {"pins": pins}
    return dict(
        thresholds,
        slew_derate_from_library=1.0,
        time_unit={"scale": 1.0, "unit": "ns"},
        voltage_unit={"scale": 1.0, "unit": "V"},
        current_unit={"scale": 1.0, "unit": "uA"},
        leakage_power_unit={"scale": 1.0, "unit": "pW"},
        pulling_resistance_unit={"scale": 1.0, "unit": "kohm"},
        capacitive_load_unit={"scale": 1.0, "unit": "pf"},
        nom_voltage=1.2, nom_temperature=25.0, nom_process=1.0,
        delay_template="delay_3x3",
        templates={"delay_3x3": {"variable_1": "input_net_transition",
                                 "variable_2": "total_output_net_capacitance",
                                 "index_1": [0.02, 0.1, 0.4],
                                 "index_2": [0.001, 0.01, 0.3]}},
        cells=cells,
    )


def conventions(**options):
    return {"kit": "ihp-sg13g2",
            "areas": {"sg13g2_inv_1": 5.4432, "sg13g2_xnor2_1": 12.7008},
            "corners": {"tt": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25.0,
                               "header": header(**options)}}}


# ------------------------------------------------------------------------------
# Arc results, SI units
# ------------------------------------------------------------------------------

SLEWS = [2e-11, 1e-10, 4e-10]
LOADS = [1e-15, 1e-14, 3e-13]


def grid(function):
    return [[function(i, j) for j in range(len(LOADS))] for i in range(len(SLEWS))]


def slot(base, input_rising):
    """One output edge. Its base scales every quantity, which keeps edges and states apart."""
    return {
        "input_rising": input_rising,
        "delay": grid(lambda i, j: base * 1e-11 * (1 + i + 2 * j)),
        "slew": grid(lambda i, j: base * 2e-11 * (1 + 2 * i + j)),
        "energy": grid(lambda i, j: base * 1e-15 * (1 + i * j)),
        "receiver": grid(lambda i, j: [base * 1e-15 * (1 + i + 0.1 * j),
                                       base * 1.5e-15 * (1 + i + 0.1 * j)]),
        "pin_capacitance": grid(lambda i, j: base * 1.2e-15 * (1 + 0.1 * i + 0.01 * j)),
        "ccs": grid(lambda i, j: vector(base, i, j)),
    }


def vector(base, i, j):
    return {"reference_time": 2e-11 + SLEWS[i],
            "time": [3e-11 + 1e-12 * i, 4e-11 * base, 9e-11 * base + 1e-12 * j],
            "current": [1e-6 * base, 2e-4 * base * (1 + j), 5e-6 * base * (1 + i)],
            "charge_error": 0.0}


def state(when, sense, rise, fall, sides=()):
    # the output edge follows the input edge through the sense
    rise_input = sense == "positive_unate"
    return {"when": when, "sense": sense, "sides": list(sides),
            "rise": slot(rise, rise_input), "fall": slot(fall, not rise_input)}


def with_delay(entry, edge, function):
    entry[edge]["delay"] = grid(function)
    return entry


def pin_data(pin, states):
    return {"pin": pin, "corner": "tt", "slews": list(SLEWS), "loads": list(LOADS),
            "states": states}


def leakage(inputs, output_function, powers):
    states = []
    for code, power in enumerate(powers):
        levels = {pin: (code >> k) & 1 for k, pin in enumerate(inputs)}
        when = "&".join(pin if levels[pin] else f"!{pin}" for pin in inputs)
        states.append({"levels": levels, "power": power,
                       "when": when + ("&Y" if output_function(levels) else "&!Y")})
    return {"states": states}


# ------------------------------------------------------------------------------
# Deck parameters
# ------------------------------------------------------------------------------

def deck_parameters(path):
    """Numbers from the .param lines of a test deck (plain exponent notation only)."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name.lower()] = float(value)
    return values


# ------------------------------------------------------------------------------
# Kit copy with one edited Liberty
# ------------------------------------------------------------------------------

TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"


def fake_kit(root, edit=None, leave_out=()):
    """PDK_ROOT whose ihp-sg13g2 tree links to the real kit, with the typical Liberty
    passed through edit (None leaves it out). leave_out names cell views to omit."""
    real = KIT_ROOT / "ihp-sg13g2"
    kit = Path(root) / "ihp-sg13g2"
    cells = kit / "libs.ref" / "sg13g2_stdcell"
    (cells / "lib").mkdir(parents=True)
    (kit / "libs.tech").symlink_to(real / "libs.tech")
    for view in ("spice", "lef", "verilog"):
        if view not in leave_out:
            (cells / view).symlink_to(real / "libs.ref" / "sg13g2_stdcell" / view)
    for liberty in (real / "libs.ref" / "sg13g2_stdcell" / "lib").glob("*.lib"):
        if liberty.name != TYPICAL_LIBERTY:
            (cells / "lib" / liberty.name).symlink_to(liberty)
        elif edit is not None:
            (cells / "lib" / liberty.name).write_text(edit(liberty.read_text()))
    return Path(root), cells / "lib" / TYPICAL_LIBERTY


def replace_line(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit
