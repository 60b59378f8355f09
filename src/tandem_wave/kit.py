# ==============================================================================
# kit.py    kit conventions read from Liberty, LEF and models
# ==============================================================================

import json
import os
import re
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

KIT_NAME = "ihp-sg13g2"
LIBRARY_NAME = "sg13g2_stdcell"
PROCESS_LIBERTY_PREFIX = {"tt": "typ", "ss": "slow", "ff": "fast"}
LIMITS_FILE = Path("signoff/tandem_wave.limits.toml")

HEADER_KEYS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]
UNIT_KEYS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
             "pulling_resistance_unit"]


class KitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Locations
# ------------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the ihp-sg13g2 kit cannot be found")
    path = Path(root) / KIT_NAME
    if not path.is_dir():
        raise KitError(f"kit {KIT_NAME} not found under PDK_ROOT={root}")
    return path


def kit_paths(kit=KIT_NAME):
    if kit != KIT_NAME:
        raise KitError(f"unknown kit '{kit}': only {KIT_NAME} is supported")
    root = pdk_root()
    cells = root / "libs.ref" / LIBRARY_NAME
    paths = {
        "root": root,
        "spiceinit": root / "libs.tech" / "ngspice" / ".spiceinit",
        "models": root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
        "netlist": cells / "spice" / f"{LIBRARY_NAME}.spice",
        "lef": cells / "lef" / f"{LIBRARY_NAME}.lef",
        "verilog": cells / "verilog" / f"{LIBRARY_NAME}.v",
        "liberty_dir": cells / "lib",
    }
    for key, path in paths.items():
        if key != "root" and not path.exists():
            raise KitError(f"kit file missing: {path}")
    return paths


def liberty_name(corner):
    prefix = PROCESS_LIBERTY_PREFIX[corner["process"]]
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    temp = int(round(corner["temp"]))
    temp_text = f"m{-temp}" if temp < 0 else f"{temp}"
    return f"{LIBRARY_NAME}_{prefix}_{volts}V_{temp_text}C"


# ------------------------------------------------------------------------------
# Corners from the locked limits
# ------------------------------------------------------------------------------

def read_corners(limits_file=LIMITS_FILE):
    path = Path(limits_file)
    if not path.is_file():
        raise KitError(f"limits file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: limits file cannot be read ({error})") from None
    if data.get("kit") != KIT_NAME:
        raise KitError(f"{path}: kit is '{data.get('kit')}', expected {KIT_NAME}")
    corners = {}
    for entry in data.get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise KitError(f"{path}: corner without '{key}'")
        if entry["process"] not in PROCESS_LIBERTY_PREFIX:
            raise KitError(f"{path}: process '{entry['process']}' has no MOS corner")
        corners[entry["name"]] = {
            "name": entry["name"], "process": entry["process"],
            "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
            "mos": f"mos_{entry['process']}",
        }
    if not corners:
        raise KitError(f"{path}: no corner")
    return corners, list(data.get("library", {}).get("cells", []))


# ------------------------------------------------------------------------------
# Liberty header
# ------------------------------------------------------------------------------

def _number(value, what, path):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"{path}: {what} is not a number ({value!r})") from None


def _unit(text, what, path):
    match = re.fullmatch(r'"?\s*(\d+(?:\.\d+)?)\s*([a-zA-Z]+)\s*"?', str(text))
    if not match:
        raise KitError(f"{path}: {what} '{text}' cannot be read")
    return {"scale": float(match.group(1)), "unit": match.group(2)}


def read_liberty_header(path, cells=()):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit Liberty not found: {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise KitError(f"{path}: kit Liberty cannot be parsed ({error})") from None

    header = {}
    for key in HEADER_KEYS:
        if library.get(key) is None:
            raise KitError(f"{path}: header lacks {key}")
        header[key] = _number(library[key], key, path)
    for key in UNIT_KEYS:
        if library.get(key) is None:
            raise KitError(f"{path}: header lacks {key}")
        header[key] = _unit(library[key], key, path)
    load_unit = library.get("capacitive_load_unit")
    if not load_unit or len(load_unit) != 2:
        raise KitError(f"{path}: header lacks capacitive_load_unit")
    header["capacitive_load_unit"] = {"scale": float(load_unit[0]), "unit": str(load_unit[1])}
    for key in ("nom_voltage", "nom_temperature", "nom_process"):
        if library.get(key) is None:
            raise KitError(f"{path}: header lacks {key}")
        header[key] = _number(library[key], key, path)

    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = str(group.args[0])
        entry = {}
        for axis in (1, 2, 3):
            variable = group.get(f"variable_{axis}")
            if variable is None:
                continue
            entry[f"variable_{axis}"] = str(variable)
            entry[f"index_{axis}"] = [float(x) for x in group.get_array(f"index_{axis}").flatten()]
        templates[name] = entry
    delay = [name for name, entry in templates.items()
             if entry.get("variable_1") == "input_net_transition"
             and entry.get("variable_2") == "total_output_net_capacitance"]
    if len(delay) != 1:
        raise KitError(f"{path}: expected one delay template, found {delay}")
    header["delay_template"] = delay[0]
    header["templates"] = templates

    cell_data = {}
    for cell in cells:
        group = library.get_group("cell", cell)
        if group is None:
            raise KitError(f"{path}: cell {cell} not in the kit Liberty")
        pins = {}
        for pin in group.get_groups("pin"):
            record = {"direction": str(pin.get("direction")).strip('"')}
            for key in ("max_capacitance", "min_capacitance"):
                if pin.get(key) is not None:
                    record[key] = _number(pin[key], key, path)
            pins[str(pin.args[0])] = record
        cell_data[cell] = {"pins": pins}
    header["cells"] = cell_data
    return header


# ------------------------------------------------------------------------------
# LEF areas
# ------------------------------------------------------------------------------

def read_lef_areas(path, cells):
    if not Path(path).is_file():
        raise KitError(f"kit LEF not found: {path}")
    text = Path(path).read_text()
    areas = {}
    for cell in cells:
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                          text, re.M | re.S)
        if not match:
            raise KitError(f"{path}: no MACRO {cell}")
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
        if not size:
            raise KitError(f"{path}: MACRO {cell} has no SIZE")
        areas[cell] = round(float(size.group(1)) * float(size.group(2)), 6)
    return areas


# ------------------------------------------------------------------------------
# Model sections
# ------------------------------------------------------------------------------

def check_model_sections(path, corners):
    sections = set(re.findall(r"^\.lib\s+(\S+)", Path(path).read_text(), re.M | re.I))
    for corner in corners.values():
        if corner["mos"] not in sections:
            raise KitError(f"{path}: section {corner['mos']} not found")


# ------------------------------------------------------------------------------
# The conventions file
# ------------------------------------------------------------------------------

def build_conventions(cells, limits_file=LIMITS_FILE, kit=KIT_NAME):
    paths = kit_paths(kit)
    corners, _ = read_corners(limits_file)
    check_model_sections(paths["models"], corners)
    areas = read_lef_areas(paths["lef"], cells)
    result = {"kit": kit, "areas": areas, "corners": {}}
    for name, corner in corners.items():
        liberty_path = paths["liberty_dir"] / f"{liberty_name(corner)}.lib"
        header = read_liberty_header(liberty_path, cells)
        if abs(header["nom_voltage"] - corner["vdd"]) > 1e-9:
            raise KitError(f"{liberty_path}: nom_voltage {header['nom_voltage']} differs "
                           f"from corner {name} ({corner['vdd']} V)")
        result["corners"][name] = dict(corner, liberty=str(liberty_path),
                                       kit_library=liberty_name(corner), header=header)
    result["paths"] = {key: str(value) for key, value in paths.items()}
    return result


def load_conventions(path, command):
    """The kit.json of an earlier run, or an error naming the command that writes it."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path} not found: {command} writes it, and make run and make test "
                       f"run {command}")
    try:
        conventions = json.loads(path.read_text())
    except ValueError as error:
        raise KitError(f"{path} cannot be read ({error}): run the command that wrote it "
                       f"again") from None
    if not isinstance(conventions, dict) or not {"corners", "paths", "areas"} <= set(conventions):
        raise KitError(f"{path} holds no corners, paths and areas: run the command that "
                       f"wrote it again")
    return conventions


def write_conventions(conventions, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(conventions, indent=1, sort_keys=True))
