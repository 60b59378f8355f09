# ==============================================================================
# build.py    IBIS stages: simulate, store, assemble and write
# ==============================================================================

import csv
import io
import json
from pathlib import Path

import numpy as np

from ..cells import get_cell
from ..sta import drive
from . import ccomp, fixture, ibs, iv
from .points import COLUMNS, column_points, fixture_slew, study_points

MANUFACTURER = "tandem-wave"
FILE_REV     = "1.0"
GENERATOR    = "tandem-wave ibis"
WAVE_ORDER   = (("rising", "gnd"), ("rising", "vdd"), ("falling", "gnd"), ("falling", "vdd"))
RAMP_WAVES   = {"rising": "rising_gnd", "falling": "falling_vdd"}


class BuildError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

def point_folder(build, cell_name, point_name):
    return Path(build) / "ibis" / cell_name / point_name


def column_file(build, cell_name):
    return Path(build) / "ibis" / f"{cell_name}.ibs"


def study_file(build, point_name, cell_name):
    return Path(build) / "ibis" / point_name / f"{cell_name}.ibs"


def shared_column(conventions):
    """One I-V voltage column for every point, from the largest VDD of the corners."""
    return iv.voltage_column(max(c["vdd"] for c in conventions["corners"].values()))


# ------------------------------------------------------------------------------
# Simulation of one cell at one point
# ------------------------------------------------------------------------------

def output_resistances(pool, conventions, cells):
    values = pool.map(lambda cell, folder: drive.output_resistance(conventions, cell, folder),
                      cells)
    return dict(zip(cells, values))


def simulate_point(conventions, cell_name, point, r_fixture, folder):
    column = shared_column(conventions)
    tables = iv.measure(conventions, cell_name, point, column, folder)
    capacitance = ccomp.measure(conventions, cell_name, point, folder)
    waves = fixture.measure_cell(conventions, cell_name, point, r_fixture, folder)
    return {"tables": tables, "ccomp": capacitance, "waves": waves, "r_fixture": r_fixture,
            "slew": fixture_slew(conventions, point), "point": point}


def simulate(pool, conventions, build, cells, point_names, resistances):
    points = study_points(conventions)
    jobs = [(cell, points[name]) for cell in cells for name in point_names]

    def run(job, folder):
        cell_name, point = job
        result = simulate_point(conventions, cell_name, point, resistances[cell_name], folder)
        save_point(result, point_folder(build, cell_name, point["name"]))
        return cell_name, point["name"]

    return pool.map(run, jobs)


# ------------------------------------------------------------------------------
# Stored results
# ------------------------------------------------------------------------------

def save_point(result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tables = result["tables"]
    keys = [k for k in ("voltage", "pulldown", "pullup", "gnd_clamp", "power_clamp") if k in tables]
    with (folder / "iv.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(keys)
        for row in zip(*(tables[k] for k in keys)):
            writer.writerow([repr(float(x)) for x in row])
    with (folder / "vt.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["wave", "time", "voltage"])
        for name, wave in result["waves"].items():
            for t, v in zip(wave["time"], wave["voltage"]):
                writer.writerow([name, repr(float(t)), repr(float(v))])
    meta = {"point": result["point"], "ccomp": result["ccomp"], "r_fixture": result["r_fixture"],
            "slew": result["slew"],
            "levels": {name: {"initial": w["initial"], "final": w["final"]}
                       for name, w in result["waves"].items()}}
    (folder / "point.json").write_text(json.dumps(meta, indent=1, sort_keys=True))


def _read_csv(path):
    if not path.is_file():
        raise BuildError(f"{path} not found: run tandem-wave ibis without --write-only first")
    rows = list(csv.reader(io.StringIO(path.read_text())))
    if len(rows) < 2:
        raise BuildError(f"{path} holds no rows")
    return rows[0], rows[1:]


def load_point(folder):
    folder = Path(folder)
    meta_path = folder / "point.json"
    if not meta_path.is_file():
        raise BuildError(f"{meta_path} not found: run tandem-wave ibis without --write-only first")
    try:
        meta = json.loads(meta_path.read_text())
        header, rows = _read_csv(folder / "iv.csv")
        values = np.array(rows, float)
        if values.shape[1] != len(header):
            raise ValueError("ragged rows")
        tables = {key: values[:, k] for k, key in enumerate(header)}
        header, rows = _read_csv(folder / "vt.csv")
        if header != ["wave", "time", "voltage"]:
            raise ValueError(f"vt.csv header {header}")
        waves = {}
        for name, t, v in rows:
            waves.setdefault(name, ([], []))
            waves[name][0].append(float(t))
            waves[name][1].append(float(v))
        waves = {name: {"time": np.array(t), "voltage": np.array(v),
                        "initial": meta["levels"][name]["initial"],
                        "final": meta["levels"][name]["final"]}
                 for name, (t, v) in waves.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise BuildError(f"stored IBIS results in {folder} cannot be read ({error})") from None
    expected = {fixture.label(edge, fix) for edge, fix in WAVE_ORDER}
    if set(waves) != expected:
        raise BuildError(f"{folder}/vt.csv holds waves {sorted(waves)}, expected {sorted(expected)}")
    return {"tables": tables, "ccomp": meta["ccomp"], "waves": waves,
            "r_fixture": meta["r_fixture"], "slew": meta["slew"], "point": meta["point"]}


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def assemble(cell_name, columns, results):
    """IbisFile of one cell from stored results, columns mapping IBIS column to point."""
    cell = get_cell(cell_name)
    typ = results[columns["typ"]]
    r_fixture = typ["r_fixture"]
    voltage = typ["tables"]["voltage"]
    for column, name in columns.items():
        if results[name]["r_fixture"] != r_fixture:
            raise BuildError(f"{cell_name}: point {name} was run with another R_fixture")
        if not np.array_equal(results[name]["tables"]["voltage"], voltage):
            raise BuildError(f"{cell_name}: point {name} has another I-V voltage column")

    def per_column(key):
        return {c: results[n]["tables"][key] for c, n in columns.items()}

    three_state = bool(cell.three_state)
    waveforms, ramps = [], {"rising": {}, "falling": {}}
    for edge, fix in WAVE_ORDER:
        name = fixture.label(edge, fix)
        spans, fixtures = {}, {}
        for column, point_name in columns.items():
            result = results[point_name]
            vdd = result["point"]["vdd"]
            first, last = fixture.table_levels(result["tables"], edge, fix, vdd, r_fixture)
            wave = result["waves"][name]
            spans[column] = (wave["time"], wave["voltage"], abs(last - first))
            fixtures[column] = 0.0 if fix == "gnd" else vdd
        time, voltages, _ = fixture.resample(spans)
        for column, point_name in columns.items():
            result = results[point_name]
            first, last = fixture.table_levels(result["tables"], edge, fix,
                                               result["point"]["vdd"], r_fixture)
            fixture.check_end_rows(voltages[column], first, last,
                                   what=f"{cell_name} {name} at {point_name}")
        waveforms.append(ibs.Waveform(edge, r_fixture, fixtures, time, voltages))
        if RAMP_WAVES[edge] == name:
            for column, point_name in columns.items():
                wave = results[point_name]["waves"][name]
                ramps[edge][column] = fixture.ramp(wave["time"], wave["voltage"])

    model = ibs.Model(
        name=cell_name, model_type="3-state" if three_state else "Output",
        columns=tuple(c for c in COLUMNS if c in columns),
        c_comp={c: results[n]["ccomp"]["mean"] for c, n in columns.items()},
        voltage_range={c: results[n]["point"]["vdd"] for c, n in columns.items()},
        temperature_range={c: results[n]["point"]["temp"] for c, n in columns.items()},
        voltage=voltage, pulldown=per_column("pulldown"), pullup=per_column("pullup"),
        gnd_clamp=per_column("gnd_clamp") if three_state else None,
        power_clamp=per_column("power_clamp") if three_state else None,
        ramp=ramps, r_load=r_fixture, rref=r_fixture, waveforms=waveforms)
    pins = [(cell.output, cell.output, cell_name), ("VDD", "VDD", "POWER"), ("VSS", "VSS", "GND")]
    return ibs.IbisFile(file_name=f"{cell_name}.ibs", file_rev=FILE_REV,
                        source="ngspice runs of the ihp-sg13g2 sg13g2_stdcell netlist",
                        notes=notes(cell, columns, results), component=cell_name,
                        manufacturer=MANUFACTURER, pins=pins, model=model)


def notes(cell, columns, results):
    lines = [f"Generated by {GENERATOR} from its stored ngspice results.",
             "Columns:"]
    for column, name in columns.items():
        point = results[name]["point"]
        lines.append(f"  {column}: {point['mos']}, {point['vdd']:.2f} V, {point['temp']:g} C")
    typ = results[columns["typ"]]
    lines += [
        f"The output pin {cell.output} is modelled; the input pins carry no model here.",
        f"Waveform time zero is the input's 50% crossing of a straight ramp with a",
        f"20-80% time of {typ['slew'] * 1e12:.4g} ps (typ), the kit's second slew index.",
        "C_comp is the mean of the AC values with the driver high and low at 100 MHz:"]
    for column, name in columns.items():
        values = results[name]["ccomp"]
        text = f"  {column}: high {values['high'] * 1e15:.4g} fF, low {values['low'] * 1e15:.4g} fF"
        if "off" in values:
            text += f", off {values['off'] * 1e15:.4g} fF"
        lines.append(text)
    if cell.three_state:
        lines += ["The clamp tables are the off-state current (TE_B = 1), split by the supply",
                  "it leaves through and taken off the raw pull-up and pull-down tables."]
    else:
        lines += ["Junction currents beyond the rails stay in the pull-up and pull-down",
                  "tables, as the model has no clamp tables."]
    return lines


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_checked(ibis_file, path):
    """Write, read back and compare; a file that does not read back is an error."""
    ibs.write(ibis_file, path)
    differences = ibs.same_tables(ibis_file, ibs.read(path))
    if differences:
        raise BuildError(f"{path} does not read back as written: {differences[0]}")
    return path


def write_cell(conventions, build, cell_name, point_names):
    """The typ, min, max file and one file per study point of a cell."""
    columns = column_points(conventions)
    needed = sorted(set(point_names) | set(columns.values()))
    results = {name: load_point(point_folder(build, cell_name, name)) for name in needed}
    written = [write_checked(assemble(cell_name, columns, results),
                             column_file(build, cell_name))]
    for name in point_names:
        written.append(write_checked(assemble(cell_name, {"typ": name}, results),
                                     study_file(build, name, cell_name)))
    return written, results
