# ==============================================================================
# ibs.py    IBIS 3.2 writer and reader
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("typ", "min", "max")
IBIS_VERSION = "3.2"
MAX_ROWS = 100
MAX_LINE = 80
MAX_NAME = 20
KEY_WIDTH = 17
PARAMETER_WIDTH = 22
VALUE_WIDTH = 15
DEFAULT_R_LOAD = 50.0            # IBIS value when [Ramp] gives none

# The I-V tables sweep the pin from -VDD to 2 VDD, the widest span IBIS asks of them,
# so a waveform or fixture voltage past it is garbled rather than overshoot.
RAIL_MARGIN   = 1.0              # of VDD, beyond either rail
SPAN_SLACK    = 1e-6             # of VDD, as [Voltage Range] is written to 7 digits

MODEL_TYPES = ("Output", "3-state")
SUPPLY_MODELS = ("POWER", "GND", "NC")
IV_TABLES = (("pulldown", "Pulldown"), ("pullup", "Pullup"),
             ("gnd_clamp", "GND Clamp"), ("power_clamp", "POWER Clamp"))
CLAMPS = ("gnd_clamp", "power_clamp")
WAVEFORMS = {"rising": "Rising Waveform", "falling": "Falling Waveform"}
RAMP_NAMES = {"rising": "dV/dt_r", "falling": "dV/dt_f"}
PACKAGE = ("R_pkg", "L_pkg", "C_pkg")
SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}

FILE_NAME = re.compile(r"[a-z0-9_][a-z0-9_.-]*\.ibs")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")
VERSION = re.compile(r"\d+\.\d+")


class IbisError(ValueError):
    pass


# Arrays make the generated == ambiguous, so compare models with same_tables.
@dataclass(eq=False)
class Waveform:
    edge: str                   # rising or falling
    r_fixture: float
    v_fixture: dict
    time: np.ndarray            # s, zero at the input's 50% crossing
    voltage: dict


@dataclass(eq=False)
class Model:
    name: str
    model_type: str             # Output or 3-state
    columns: tuple              # ("typ",) or ("typ", "min", "max")
    c_comp: dict
    voltage_range: dict
    temperature_range: dict
    voltage: np.ndarray         # shared by the four I-V tables
    pulldown: dict              # A into the pin, at pin voltage
    pullup: dict                # A into the pin, at VDD - Vpin
    gnd_clamp: dict | None      # 3-state only
    power_clamp: dict | None    # 3-state only, at VDD - Vpin
    ramp: dict                  # edge -> column -> (dv, dt), written unreduced
    r_load: float
    rref: float
    waveforms: list


@dataclass(eq=False)
class IbisFile:
    file_name: str
    file_rev: str
    source: str
    notes: list
    component: str
    manufacturer: str
    pins: list
    model: Model


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def parse_number(field):
    """IBIS number with an optional scale letter and units after it; None for NA.

    M is mega and m is milli, as IBIS has it, so a SPICE-style 1meg reads as 1e-3.
    """
    if field.upper() == "NA":
        return None
    match = NUMBER.fullmatch(field)
    if not match:
        raise ValueError(f"'{field}' is not a number")
    value = float(match[1])
    letters = match[2]
    if letters[:1] in SCALE:
        value *= SCALE[letters[0]]
    return value


def _value(x):
    return f"{x: .6e}"


def _scalar(x):
    return f"{x:.7g}"


def _axis(x):
    return f"{x:.15g}"


def _ramp(pair):
    return f"{_scalar(pair[0])}/{_scalar(pair[1])}"


# ------------------------------------------------------------------------------
# Writer checks
# ------------------------------------------------------------------------------

def _check_text(where, what, text, required=False):
    if not isinstance(text, str):
        raise IbisError(f"{where}: {what} is not text")
    if required and not text.strip():
        raise IbisError(f"{where}: {what} is empty")
    if "\n" in text or "\r" in text:
        raise IbisError(f"{where}: {what} holds a line break")
    if not text.isascii():
        raise IbisError(f"{where}: {what} holds a character outside ASCII")
    if "|" in text:
        raise IbisError(f"{where}: {what} holds '|', which would read back as a comment")
    if text.lstrip().startswith("["):
        raise IbisError(f"{where}: {what} begins with '[', which would read back as a keyword")


def _check_name(where, what, name, limit=None):
    _check_text(where, what, name, required=True)
    if len(name.split()) != 1:
        raise IbisError(f"{where}: {what} '{name}' holds white space")
    if limit and len(name) > limit:
        raise IbisError(f"{where}: {what} '{name}' has {len(name)} characters, "
                        f"IBIS 3.2 allows {limit}")


def _past_span(values, vdd, column):
    """First row past the span of one [Voltage Range] column, and what is wrong; or None."""
    low, high = -RAIL_MARGIN * vdd, (1 + RAIL_MARGIN) * vdd
    slack = SPAN_SLACK * vdd
    values = np.atleast_1d(np.asarray(values, float))
    past = np.flatnonzero((values < low - slack) | (values > high + slack))
    if not past.size:
        return None
    row = past[0]
    return row, (f"{values[row]:.7g} V lies outside {low:.7g} V to {high:.7g} V, the span "
                 f"that [Voltage Range] {column} {vdd:.7g} V allows")


def _check_finite(where, what, array):
    if not np.all(np.isfinite(array)):
        raise IbisError(f"{where}: {what} holds a non-finite value")


def _check_axis(where, what, values):
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError):
        raise IbisError(f"{where}: {what} is not an array of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise IbisError(f"{where}: {what} needs one column of at least two rows")
    if array.size > MAX_ROWS:
        raise IbisError(f"{where}: {what} has {array.size} rows, IBIS 3.2 allows {MAX_ROWS}")
    _check_finite(where, what, array)

    # the reader demands a strict rise of the values as written
    written = np.array([float(_axis(x)) for x in array])
    steps = np.flatnonzero(np.diff(written) <= 0)
    if steps.size:
        raise IbisError(f"{where}: {what} does not rise strictly at row {steps[0] + 2}")
    return array


def _check_columns(where, what, values, columns, rows=None):
    """One finite entry, or one array of the axis length, for every column present."""
    if not isinstance(values, dict):
        raise IbisError(f"{where}: {what} is not a dict of columns")
    extra = [column for column in values if column not in columns]
    if extra:
        raise IbisError(f"{where}: {what} holds column {extra[0]}, which the model "
                        f"does not list")
    for column in columns:
        if column not in values:
            raise IbisError(f"{where}: {what} has no {column} column")
        try:
            array = np.asarray(values[column], float)
        except (TypeError, ValueError):
            raise IbisError(f"{where}: {what} {column} is not numeric") from None
        if rows is None and array.ndim != 0:
            raise IbisError(f"{where}: {what} {column} is not a single number")
        if rows is not None and array.shape != (rows,):
            raise IbisError(f"{where}: {what} {column} holds {array.size} values "
                            f"for {rows} rows")
        _check_finite(where, f"{what} {column}", array)


def _check_positive(where, what, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise IbisError(f"{where}: {what} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise IbisError(f"{where}: {what} {value:.7g} is not a positive number")


def _check_ramp(where, ramp, columns):
    if not isinstance(ramp, dict) or set(ramp) != set(RAMP_NAMES):
        raise IbisError(f"{where}: ramp needs exactly a rising and a falling entry")
    for edge, name in RAMP_NAMES.items():
        entries = ramp[edge]
        if not isinstance(entries, dict) or set(entries) != set(columns):
            raise IbisError(f"{where}: {name} needs one entry for each of {columns}")
        for column, pair in entries.items():
            if not isinstance(pair, (tuple, list)) or len(pair) != 2:
                raise IbisError(f"{where}: {name} {column} is not a (dv, dt) pair")
            _check_positive(where, f"{name} {column} dv", pair[0])
            _check_positive(where, f"{name} {column} dt", pair[1])


def _check_model(where, model):
    _check_name(where, "model name", model.name, MAX_NAME)
    if model.model_type not in MODEL_TYPES:
        raise IbisError(f"{where}: Model_type '{model.model_type}' is neither Output "
                        f"nor 3-state")
    columns = tuple(model.columns)
    if not columns or columns != tuple(c for c in COLUMNS if c in columns) \
            or columns[0] != "typ":
        raise IbisError(f"{where}: columns {columns} must start with typ and follow the "
                        f"order typ, min, max")

    _check_columns(where, "C_comp", model.c_comp, columns)
    _check_columns(where, "[Voltage Range]", model.voltage_range, columns)
    for column in columns:
        _check_positive(where, f"[Voltage Range] {column}", model.voltage_range[column])
    if model.temperature_range:
        _check_columns(where, "[Temperature Range]", model.temperature_range, columns)
    _check_positive(where, "Rref", model.rref)
    _check_positive(where, "R_load", model.r_load)

    # I-V tables
    rows = _check_axis(where, "I-V voltage column", model.voltage).size
    three_state = model.model_type == "3-state"
    for attribute, keyword in IV_TABLES:
        table = getattr(model, attribute)
        if attribute in CLAMPS and table is not None and not three_state:
            raise IbisError(f"{where}: Output model {model.name} carries [{keyword}], "
                            f"which only a 3-state model has")
        if attribute in CLAMPS and table is None and three_state:
            raise IbisError(f"{where}: 3-state model {model.name} has no [{keyword}]")
        if table is not None:
            _check_columns(where, f"[{keyword}]", table, columns, rows)
    _check_ramp(where, model.ramp, columns)

    # waveforms
    for index, waveform in enumerate(model.waveforms, 1):
        what = f"waveform {index}"
        if waveform.edge not in WAVEFORMS:
            raise IbisError(f"{where}: {what} edge '{waveform.edge}' is neither rising "
                            f"nor falling")
        _check_positive(where, f"{what} R_fixture", waveform.r_fixture)
        _check_columns(where, f"{what} V_fixture", waveform.v_fixture, columns)
        samples = _check_axis(where, f"{what} time column", waveform.time).size
        _check_columns(where, what, waveform.voltage, columns, samples)
        for column in columns:
            vdd = model.voltage_range[column]
            past = _past_span(waveform.v_fixture[column], vdd, column)
            if past:
                raise IbisError(f"{where}: {what} V_fixture {column} {past[1]}")
            past = _past_span(waveform.voltage[column], vdd, column)
            if past:
                raise IbisError(f"{where}: {what} {column} row {past[0] + 1} {past[1]}")


def _check_file(ibis):
    where = ibis.file_name if isinstance(ibis.file_name, str) else "<unnamed>"
    if not isinstance(ibis.file_name, str) or not FILE_NAME.fullmatch(ibis.file_name) \
            or len(ibis.file_name) > MAX_NAME:
        raise IbisError(f"{where}: IBIS 3.2 file names are lower case, end in .ibs and "
                        f"hold at most {MAX_NAME} characters")
    _check_text(where, "[File Rev]", ibis.file_rev, required=True)
    _check_text(where, "[Source]", ibis.source)
    _check_text(where, "[Component]", ibis.component, required=True)
    _check_text(where, "[Manufacturer]", ibis.manufacturer, required=True)
    for number, note in enumerate(ibis.notes, 1):
        _check_text(where, f"note {number}", note, required=True)
    _check_model(where, ibis.model)

    # pins
    if not ibis.pins:
        raise IbisError(f"{where}: [Pin] lists no pin")
    for pin in ibis.pins:
        if len(pin) != 3:
            raise IbisError(f"{where}: pin {pin} is not (pin, signal, model)")
        for what, name in zip(("pin name", "signal name", "pin model"), pin):
            _check_name(where, what, name)
    _check_pin_models(ibis.pins, ibis.model.name,
                      lambda message: IbisError(f"{where}: {message}"))


def _check_pin_models(pins, model_name, error):
    for pin, _, model in pins:
        if model not in SUPPLY_MODELS and model != model_name:
            raise error(f"pin {pin} names model {model}, which the file does not hold")
    if not any(model == model_name for _, _, model in pins):
        raise error(f"no pin uses model {model_name}")


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def _row(label, width, fields, field_width=VALUE_WIDTH):
    width = max(width, len(label) + 2)
    return (label.ljust(width) + "".join(field.ljust(field_width) for field in fields)).rstrip()


def _fields(columns, values, form):
    return [form(values[column]) if column in columns else "NA" for column in COLUMNS]


def _table(axis_name, axis, values, columns, unit):
    axis_text = [_axis(x) for x in axis]
    width = max(len(text) for text in axis_text) + 2
    lines = [_row(f"| {axis_name}", width, [f"{unit}({column})" for column in COLUMNS])]
    for row, text in enumerate(axis_text):
        lines.append(_row(text, width, _fields(columns, values, lambda a: _value(a[row]))))
    return lines


def _model_lines(model):
    columns = tuple(model.columns)
    lines = [_row("[Model]", KEY_WIDTH, [model.name]),
             _row("Model_type", KEY_WIDTH, [model.model_type]),
             f"Rref = {_scalar(model.rref)}",
             _row("| variable", PARAMETER_WIDTH, COLUMNS),
             _row("C_comp", PARAMETER_WIDTH, _fields(columns, model.c_comp, _scalar))]
    if model.temperature_range:
        lines.append(_row("[Temperature Range]", PARAMETER_WIDTH,
                          _fields(columns, model.temperature_range, _scalar)))
    lines.append(_row("[Voltage Range]", PARAMETER_WIDTH,
                      _fields(columns, model.voltage_range, _scalar)))

    # I-V tables
    voltage = np.asarray(model.voltage, float)
    for attribute, keyword in IV_TABLES:
        table = getattr(model, attribute)
        if table is not None:
            lines.append(f"[{keyword}]")
            lines += _table("voltage", voltage, table, columns, "I")

    # ramp
    texts = {edge: _fields(columns, model.ramp[edge], _ramp) for edge in RAMP_NAMES}
    width = max(len(text) for row in texts.values() for text in row) + 2
    lines += ["[Ramp]", _row("|", 9, COLUMNS, width)]
    lines += [_row(RAMP_NAMES[edge], 9, texts[edge], width) for edge in RAMP_NAMES]
    lines.append(f"R_load = {_scalar(model.r_load)}")

    # waveforms
    for waveform in model.waveforms:
        lines += [f"[{WAVEFORMS[waveform.edge]}]",
                  f"R_fixture = {_scalar(waveform.r_fixture)}",
                  f"V_fixture = {_scalar(waveform.v_fixture['typ'])}"]
        lines += [f"V_fixture_{column} = {_scalar(waveform.v_fixture[column])}"
                  for column in columns[1:]]
        time = np.asarray(waveform.time, float)
        lines += _table("time", time, waveform.voltage, columns, "V")
    return lines


def format_text(ibis: IbisFile) -> str:
    _check_file(ibis)
    lines = [_row("[IBIS Ver]", KEY_WIDTH, [IBIS_VERSION]),
             _row("[File Name]", KEY_WIDTH, [ibis.file_name]),
             _row("[File Rev]", KEY_WIDTH, [ibis.file_rev])]
    if ibis.source.strip():
        lines.append(_row("[Source]", KEY_WIDTH, [ibis.source]))
    if ibis.notes:
        lines += ["[Notes]"] + [note.rstrip() for note in ibis.notes]
    lines += [_row("[Component]", KEY_WIDTH, [ibis.component]),
              _row("[Manufacturer]", KEY_WIDTH, [ibis.manufacturer])]

    # package, zero because the cells sit on the die
    lines += ["[Package]", _row("| variable", KEY_WIDTH, COLUMNS)]
    lines += [_row(name, KEY_WIDTH, ["0", "NA", "NA"]) for name in PACKAGE]

    # pins
    pin_width = max(max(len(pin[0]) for pin in ibis.pins), len("[Pin]")) + 2
    signal_width = max(max(len(pin[1]) for pin in ibis.pins), len("signal_name")) + 2
    lines.append(_row("[Pin]", pin_width, ["signal_name", "model_name"], signal_width))
    lines += [_row(pin, pin_width, [signal, model], signal_width)
              for pin, signal, model in ibis.pins]

    lines += _model_lines(ibis.model)
    lines.append("[End]")
    for number, line in enumerate(lines, 1):
        if len(line) > MAX_LINE:
            raise IbisError(f"{ibis.file_name}, line {number}: {len(line)} characters, "
                            f"IBIS 3.2 allows {MAX_LINE}")
    return "\n".join(lines) + "\n"


def write(ibis: IbisFile, path) -> Path:
    path = Path(path)
    text = format_text(ibis)
    if path.name != ibis.file_name:
        raise IbisError(f"{path}: [File Name] is {ibis.file_name}, and IBIS wants the two "
                        f"to match")
    path.parent.mkdir(parents=True, exist_ok=True)

    # write beside and rename, so that a failed write leaves the old file whole
    part = path.with_name(path.name + ".part")
    part.write_text(text, encoding="ascii", newline="\n")
    part.replace(path)
    return path


# ------------------------------------------------------------------------------
# Reader: lines and keyword blocks
# ------------------------------------------------------------------------------

@dataclass
class _Block:
    keyword: str
    title: str
    argument: str
    line: int
    rows: list


HEADER_KEYWORDS = {"ibis ver", "file name", "file rev", "date", "source", "notes",
                   "component", "manufacturer", "package", "pin", "model"}
MODEL_KEYWORDS = {"temperature range", "voltage range", "pulldown", "pullup", "gnd clamp",
                  "power clamp", "ramp", "rising waveform", "falling waveform"}
SINGLE_LINE = {"ibis ver", "file name", "component", "temperature range", "voltage range"}
FIXTURES = {"r_fixture", "v_fixture", "v_fixture_min", "v_fixture_max"}
OTHER_FIXTURES = {"l_fixture", "c_fixture", "r_dut", "l_dut", "c_dut"}


def _keyword(title):
    return " ".join(title.replace("_", " ").lower().split())


class _Reader:
    def __init__(self, name):
        self.name = name

    def error(self, line, message):
        return IbisError(f"{self.name}, line {line}: {message}")

    def number(self, line, field, what="field"):
        try:
            return parse_number(field)
        except ValueError:
            raise self.error(line, f"{what} '{field}' is not a number") from None

    def blocks(self, text):
        raw_lines = text.splitlines()
        if not text.strip():
            raise self.error(1, "file is empty")
        blocks = []
        for line, raw in enumerate(raw_lines, 1):

            # the comment character itself must be read before comments are cut
            if re.match(r"\s*\[\s*comment[ _]+char\s*\]", raw, re.IGNORECASE):
                if raw.split("]", 1)[1].split() != ["|_char"]:
                    raise self.error(line, "only the '|' comment character is read")
                continue

            # leading spaces are kept for [Notes] and dropped everywhere else
            content = raw.split("|", 1)[0].rstrip()
            if not content.strip():
                continue
            if content.lstrip().startswith("["):
                content = content.strip()
                close = content.find("]")
                if close < 0:
                    raise self.error(line, "keyword has no closing bracket")
                title = content[1:close].strip()
                if _keyword(title) == "end":
                    return blocks, line
                blocks.append(_Block(_keyword(title), title, content[close + 1:].strip(),
                                     line, []))
            elif not blocks:
                raise self.error(line, "text comes before the first keyword")
            else:
                blocks[-1].rows.append((line, content))
        if not blocks:
            raise self.error(len(raw_lines), "file holds only comments")
        raise self.error(len(raw_lines), "file ends without [End], so it is truncated")

    def columns(self, line, what, fields, columns):
        """Entries of the columns present; NA where a column is absent."""
        values = {}
        for column, field in zip(COLUMNS, fields):
            value = self.number(line, field, f"{what} {column}") \
                if isinstance(field, str) else field
            if column in columns and value is None:
                raise self.error(line, f"{what} gives NA in the {column} column, which the "
                                       f"model holds")
            if column not in columns and value is not None:
                raise self.error(line, f"{what} gives a {column} value, but C_comp has NA "
                                       f"there")
            if value is not None:
                values[column] = value
        return values

    def table(self, block, axis_name, columns):
        rows = []
        for line, content in block.rows:
            fields = content.split()
            if len(fields) != 4:
                raise self.error(line, f"row has {len(fields)} fields, [{block.title}] "
                                       f"rows need 4")
            values = [self.number(line, field, f"field {index}")
                      for index, field in enumerate(fields, 1)]
            if values[0] is None:
                raise self.error(line, f"{axis_name} is NA")
            if rows and values[0] <= rows[-1][1][0]:
                raise self.error(line, f"{axis_name} {fields[0]} does not rise from the "
                                       f"row before")
            rows.append((line, values))
            if len(rows) > MAX_ROWS:
                raise self.error(line, f"[{block.title}] passes {MAX_ROWS} rows, the "
                                       f"IBIS 3.2 limit")
        if len(rows) < 2:
            raise self.error(block.line, f"[{block.title}] needs at least two rows")

        entries = [self.columns(line, "row", values[1:], columns) for line, values in rows]
        axis = np.array([values[0] for _, values in rows])
        table = {column: np.array([entry[column] for entry in entries]) for column in columns}
        return axis, table, [line for line, _ in rows]

    def ramp(self, block, columns):
        ramp, r_load = {}, None
        for line, content in block.rows:
            tokens = _tokens(content)
            key = tokens[0].lower()
            if key == "r_load":
                r_load = self.scalar(line, tokens, "R_load")
                continue
            edge = {"dv/dt_r": "rising", "dv/dt_f": "falling"}.get(key)
            if edge is None:
                raise self.error(line, f"[Ramp] entry {tokens[0]} is none of dV/dt_r, "
                                       f"dV/dt_f, R_load")
            if edge in ramp:
                raise self.error(line, f"second {tokens[0]} in [Ramp]")
            if len(tokens) != 4:
                raise self.error(line, f"{tokens[0]} has {len(tokens) - 1} entries, "
                                       f"needs typ, min and max")
            pairs = [self.slope(line, tokens[0], column, field)
                     for column, field in zip(COLUMNS, tokens[1:])]
            ramp[edge] = self.columns(line, tokens[0], pairs, columns)
        for edge, name in RAMP_NAMES.items():
            if edge not in ramp:
                raise self.error(block.line, f"[Ramp] has no {name}")
        return ramp, DEFAULT_R_LOAD if r_load is None else r_load

    def slope(self, line, name, column, field):
        if field.upper() == "NA":
            return None
        parts = field.split("/")
        if len(parts) != 2:
            raise self.error(line, f"{name} {column} entry '{field}' is not dv/dt")
        dv, dt = (self.number(line, part, f"{name} {column} entry") for part in parts)
        if dv is None or dt is None or dv <= 0 or dt <= 0:
            raise self.error(line, f"{name} {column} entry '{field}' is not dv/dt with a "
                                   f"positive dv and dt")
        return (dv, dt)

    def scalar(self, line, tokens, name, positive=True):
        if len(tokens) != 2:
            raise self.error(line, f"{name} needs one value")
        value = self.number(line, tokens[1], name)
        if value is None:
            raise self.error(line, f"{name} is NA")
        if positive and value <= 0:
            raise self.error(line, f"{name} '{tokens[1]}' is not a positive number")
        return value

    def within(self, lines, what, values, vdd, column):
        past = _past_span(values, vdd, column)
        if past:
            raise self.error(lines[past[0]], f"{what} {past[1]}")

    def waveform(self, block, columns, voltage_range):
        fixtures, rows = {}, []
        for line, content in block.rows:
            tokens = _tokens(content)
            key = tokens[0].lower()
            if key in OTHER_FIXTURES:
                raise self.error(line, f"{tokens[0]} is not read, only R_fixture and "
                                       f"V_fixture")
            if key not in FIXTURES:
                rows.append((line, content))
                continue
            if key in fixtures:
                raise self.error(line, f"second {tokens[0]} in [{block.title}]")
            fixtures[key] = (line, self.scalar(line, tokens, tokens[0],
                                               positive=key == "r_fixture"))
        for key, name in (("r_fixture", "R_fixture"), ("v_fixture", "V_fixture")):
            if key not in fixtures:
                raise self.error(block.line, f"[{block.title}] has no {name}")

        # IBIS takes V_fixture for a column that gives no V_fixture_min or _max
        v_fixture = {"typ": fixtures["v_fixture"][1]}
        for column in COLUMNS[1:]:
            key = f"v_fixture_{column}"
            if key in fixtures and column not in columns:
                raise self.error(fixtures[key][0], f"V_fixture_{column} is given, but the "
                                                   f"model has no {column} column")
            if column in columns:
                v_fixture[column] = fixtures.get(key, (None, v_fixture["typ"]))[1]

        # fixture and waveform voltages within the span of their own column
        for column in columns:
            key = "v_fixture" if column == "typ" else f"v_fixture_{column}"
            name = "V_fixture" if column == "typ" else f"V_fixture_{column}"
            if key not in fixtures:
                key, name = "v_fixture", f"V_fixture, taken for {column},"
            self.within([fixtures[key][0]], name, v_fixture[column], voltage_range[column],
                        column)

        edge = "rising" if block.keyword == "rising waveform" else "falling"
        table_block = _Block(block.keyword, block.title, "", block.line, rows)
        time, voltage, lines = self.table(table_block, "time", columns)
        for column in columns:
            self.within(lines, f"[{block.title}] V({column})", voltage[column],
                        voltage_range[column], column)
        return Waveform(edge, fixtures["r_fixture"][1], v_fixture, time, voltage)


def _tokens(content):
    return [token for token in re.split(r"[\s=]+", content) if token]


# ------------------------------------------------------------------------------
# Reader: file and model
# ------------------------------------------------------------------------------

def _sections(reader, blocks):
    header, model, waveforms = {}, {}, []
    for block in blocks:
        if block.keyword in MODEL_KEYWORDS:
            if "model" not in header:
                raise reader.error(block.line, f"[{block.title}] comes before any [Model]")
            if block.keyword in ("rising waveform", "falling waveform"):
                waveforms.append(block)
            elif block.keyword in model:
                raise reader.error(block.line, f"second [{block.title}] in the model")
            else:
                model[block.keyword] = block
        elif block.keyword in HEADER_KEYWORDS:
            if block.keyword in header:
                raise reader.error(block.line, f"second [{block.title}]; a file holds one")
            header[block.keyword] = block
        else:
            raise reader.error(block.line, f"keyword [{block.title}] is not read")
        if block.keyword in SINGLE_LINE and block.rows:
            raise reader.error(block.rows[0][0], f"text after [{block.title}] is not read")
    return header, model, waveforms


def _lines(block):
    if block is None:
        return []
    first = [block.argument] if block.argument else []
    return first + [text for _, text in block.rows]


def _text(block):
    return " ".join(line.strip() for line in _lines(block))


def _package(reader, block):
    for line, content in block.rows:
        fields = content.split()
        if len(fields) != 4 or fields[0].lower() not in {name.lower() for name in PACKAGE}:
            raise reader.error(line, "package rows are R_pkg, L_pkg or C_pkg with typ, "
                                     "min and max")
        for field in fields[1:]:
            if reader.number(line, field, fields[0]) not in (None, 0.0):
                raise reader.error(line, f"{fields[0]} is not zero, and a die-level model "
                                         f"holds no package")


def _pins(reader, block):
    pins = []
    for line, content in block.rows:
        fields = content.split()
        if len(fields) != 3:
            raise reader.error(line, f"pin row has {len(fields)} fields, needs pin name, "
                                     f"signal name and model name")
        pins.append(tuple(fields))
    if not pins:
        raise reader.error(block.line, "[Pin] lists no pin")
    return pins


def _model(reader, block, parts, waveform_blocks):
    name = block.argument.split()
    if len(name) != 1:
        raise reader.error(block.line, "[Model] needs one model name")
    name = name[0]

    # subparameters
    found = {}
    for line, content in block.rows:
        tokens = _tokens(content)
        key = tokens[0].lower()
        if key not in ("model_type", "c_comp", "rref"):
            raise reader.error(line, f"model subparameter {tokens[0]} is not read")
        if key in found:
            raise reader.error(line, f"second {tokens[0]} in [Model] {name}")
        found[key] = (line, tokens)
    for key, label in (("model_type", "Model_type"), ("c_comp", "C_comp"), ("rref", "Rref")):
        if key not in found:
            raise reader.error(block.line, f"[Model] {name} has no {label}")

    line, tokens = found["model_type"]
    types = {kind.lower(): kind for kind in MODEL_TYPES}
    if len(tokens) != 2 or tokens[1].lower() not in types:
        raise reader.error(line, f"Model_type '{' '.join(tokens[1:])}' is neither Output "
                                 f"nor 3-state")
    model_type = types[tokens[1].lower()]

    line, tokens = found["c_comp"]
    if len(tokens) != 4:
        raise reader.error(line, "C_comp needs typ, min and max entries")
    values = [reader.number(line, field, "C_comp") for field in tokens[1:]]
    if values[0] is None:
        raise reader.error(line, "C_comp gives NA in the typ column")
    columns = tuple(column for column, value in zip(COLUMNS, values) if value is not None)
    c_comp = dict(zip(columns, [value for value in values if value is not None]))
    line, tokens = found["rref"]
    rref = reader.scalar(line, tokens, "Rref")

    # ranges
    ranges = {}
    for keyword in ("voltage range", "temperature range"):
        part = parts.get(keyword)
        if part is None:
            if keyword == "voltage range":
                raise reader.error(block.line, f"[Model] {name} has no [Voltage Range]")
            ranges[keyword] = {}
            continue
        fields = part.argument.split()
        if len(fields) != 3:
            raise reader.error(part.line, f"[{part.title}] needs typ, min and max entries")
        ranges[keyword] = reader.columns(part.line, f"[{part.title}]", fields, columns)
    voltage_range = ranges["voltage range"]
    for column, vdd in voltage_range.items():
        if vdd <= 0:
            raise reader.error(parts["voltage range"].line, f"[Voltage Range] {column} "
                                                            f"{vdd:.7g} V is not positive")

    # I-V tables
    for keyword in ("pulldown", "pullup", "ramp"):
        if keyword not in parts:
            title = {"pulldown": "Pulldown", "pullup": "Pullup", "ramp": "Ramp"}[keyword]
            raise reader.error(block.line, f"[Model] {name} has no [{title}]")
    three_state = model_type == "3-state"
    for keyword in ("gnd clamp", "power clamp"):
        if keyword in parts and not three_state:
            raise reader.error(parts[keyword].line, f"Output model {name} carries "
                                                    f"[{parts[keyword].title}], which only a "
                                                    f"3-state model has")
        if keyword not in parts and three_state:
            title = {"gnd clamp": "GND Clamp", "power clamp": "POWER Clamp"}[keyword]
            raise reader.error(block.line, f"3-state model {name} has no [{title}]")

    voltage, tables = None, {}
    for attribute, _ in IV_TABLES:
        part = parts.get(attribute.replace("_", " "))
        if part is None:
            tables[attribute] = None
            continue
        axis, tables[attribute], lines = reader.table(part, "voltage", columns)
        if voltage is None:
            voltage = axis
        elif axis.size != voltage.size:
            raise reader.error(part.line, f"[{part.title}] has {axis.size} rows and "
                                          f"[Pulldown] {voltage.size}, but the I-V tables "
                                          f"share one voltage column")
        else:
            tolerance = 1e-12 * np.abs(voltage).max()
            apart = np.flatnonzero(np.abs(axis - voltage) > tolerance)
            if apart.size:
                raise reader.error(lines[apart[0]], f"voltage differs from [Pulldown] "
                                                    f"{voltage[apart[0]]:.10g}, but the I-V "
                                                    f"tables share one voltage column")

    ramp, r_load = reader.ramp(parts["ramp"], columns)
    waveforms = [reader.waveform(part, columns, voltage_range) for part in waveform_blocks]
    return Model(name=name, model_type=model_type, columns=columns, c_comp=c_comp,
                 voltage_range=ranges["voltage range"],
                 temperature_range=ranges["temperature range"], voltage=voltage,
                 pulldown=tables["pulldown"], pullup=tables["pullup"],
                 gnd_clamp=tables["gnd_clamp"], power_clamp=tables["power_clamp"],
                 ramp=ramp, r_load=r_load, rref=rref, waveforms=waveforms)


def parse(text: str, name: str = "<text>") -> IbisFile:
    reader = _Reader(name)
    blocks, end = reader.blocks(text)
    if not blocks or blocks[0].keyword != "ibis ver":
        line = blocks[0].line if blocks else end
        raise reader.error(line, "file does not begin with [IBIS Ver]")
    header, parts, waveform_blocks = _sections(reader, blocks)

    version = header["ibis ver"]
    if not VERSION.fullmatch(version.argument):
        raise reader.error(version.line, f"IBIS version '{version.argument}' is not a "
                                         f"number such as 3.2")
    for keyword, title in (("component", "Component"), ("pin", "Pin"), ("model", "Model")):
        if keyword not in header:
            raise reader.error(end, f"[End] comes with no [{title}] before it")
    component = header["component"].argument
    if not component:
        raise reader.error(header["component"].line, "[Component] gives no name")
    if "package" in header:
        _package(reader, header["package"])
    pins = _pins(reader, header["pin"])
    model = _model(reader, header["model"], parts, waveform_blocks)
    _check_pin_models(pins, model.name,
                      lambda message: reader.error(header["pin"].line, message))

    return IbisFile(file_name=_text(header.get("file name")),
                    file_rev=_text(header.get("file rev")),
                    source=_text(header.get("source")),
                    notes=_lines(header.get("notes")),
                    component=component,
                    manufacturer=_text(header.get("manufacturer")),
                    pins=pins, model=model)


def read(path) -> IbisFile:
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise IbisError(f"{path}: cannot be read ({error.strerror or error})") from None
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise IbisError(f"{path}, line {line}: byte {data[error.start]:#04x} is not "
                        f"ASCII") from None
    return parse(text, str(path))


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def _apart(x, y, rel):
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    return ~(np.abs(x - y) <= rel * np.maximum(np.abs(x), np.abs(y)))


def same_tables(a: IbisFile, b: IbisFile, rel=1e-6) -> list[str]:
    """Differences between two files' pins and model, each value to within rel of the larger."""
    differences = []

    def scalar(what, x, y):
        if x is None or y is None:
            if (x is None) != (y is None):
                differences.append(f"{what}: only one file gives a value")
        elif _apart(x, y, rel):
            differences.append(f"{what}: {x:.7g} against {y:.7g}")

    def array(what, x, y):
        x = np.asarray(x, float)
        y = np.asarray(y, float)
        if x.shape != y.shape:
            differences.append(f"{what}: {x.size} rows against {y.size}")
            return
        rows = np.flatnonzero(_apart(x, y, rel))
        if rows.size:
            first = rows[0]
            differences.append(f"{what}: {rows.size} rows differ, first row {first + 1} "
                               f"{x[first]:.7g} against {y[first]:.7g}")

    def per_column(what, x, y, compare):
        for column in COLUMNS:
            if column in x or column in y:
                if column not in x or column not in y:
                    differences.append(f"{what} {column}: only one file holds it")
                else:
                    compare(f"{what} {column}", x[column], y[column])

    # file and pins
    for field in ("file_name", "component"):
        if getattr(a, field) != getattr(b, field):
            differences.append(f"{field}: {getattr(a, field)} against {getattr(b, field)}")
    if [tuple(pin) for pin in a.pins] != [tuple(pin) for pin in b.pins]:
        differences.append("pins differ")

    # model parameters
    ma, mb = a.model, b.model
    for field in ("name", "model_type"):
        if getattr(ma, field) != getattr(mb, field):
            differences.append(f"model {field}: {getattr(ma, field)} against "
                               f"{getattr(mb, field)}")
    if tuple(ma.columns) != tuple(mb.columns):
        differences.append(f"columns: {tuple(ma.columns)} against {tuple(mb.columns)}")
    scalar("Rref", ma.rref, mb.rref)
    scalar("R_load", ma.r_load, mb.r_load)
    per_column("C_comp", ma.c_comp, mb.c_comp, scalar)
    per_column("[Voltage Range]", ma.voltage_range, mb.voltage_range, scalar)
    per_column("[Temperature Range]", ma.temperature_range, mb.temperature_range, scalar)

    # tables
    array("I-V voltage", ma.voltage, mb.voltage)
    for attribute, keyword in IV_TABLES:
        x, y = getattr(ma, attribute), getattr(mb, attribute)
        if (x is None) != (y is None):
            differences.append(f"[{keyword}]: only one model holds it")
        elif x is not None:
            per_column(f"[{keyword}]", x, y, array)
    def slope(what, x, y):
        scalar(f"{what} dv", x[0], y[0])
        scalar(f"{what} dt", x[1], y[1])

    for edge, name in RAMP_NAMES.items():
        per_column(name, ma.ramp.get(edge, {}), mb.ramp.get(edge, {}), slope)

    # waveforms
    if len(ma.waveforms) != len(mb.waveforms):
        differences.append(f"waveforms: {len(ma.waveforms)} against {len(mb.waveforms)}")
    for index, (x, y) in enumerate(zip(ma.waveforms, mb.waveforms), 1):
        what = f"waveform {index}"
        if x.edge != y.edge:
            differences.append(f"{what} edge: {x.edge} against {y.edge}")
        scalar(f"{what} R_fixture", x.r_fixture, y.r_fixture)
        per_column(f"{what} V_fixture", x.v_fixture, y.v_fixture, scalar)
        array(f"{what} time", x.time, y.time)
        per_column(what, x.voltage, y.voltage, array)
    return differences
