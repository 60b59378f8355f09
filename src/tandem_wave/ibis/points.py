# ==============================================================================
# points.py    IBIS columns and the nine study points
# ==============================================================================

from ..liberty.arcs import time_scale

COLUMNS = {"typ": "tt", "min": "ss", "max": "ff"}
STUDY_TEMPERATURES = (-40.0, 25.0, 125.0)


class PointError(KeyError):
    pass


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def point_name(process, temp):
    temp = int(round(temp))
    return f"{process}_{'m' + str(-temp) if temp < 0 else temp}C"


def study_points(conventions):
    """The nine points: each corner's process and VDD at every study temperature.

    A point dict has the keys of a corner (name, mos, vdd, temp), so that every deck
    template takes either, plus the corner whose kit Liberty gives its slew index.
    """
    points = {}
    for corner_name, corner in conventions["corners"].items():
        for temp in STUDY_TEMPERATURES:
            name = point_name(corner["process"], temp)
            points[name] = {"name": name, "process": corner["process"], "mos": corner["mos"],
                            "vdd": corner["vdd"], "temp": temp, "corner": corner_name}
    return points


def column_points(conventions):
    """IBIS column to point: each column at its own corner's temperature."""
    columns = {}
    for column, corner_name in COLUMNS.items():
        if corner_name not in conventions["corners"]:
            raise PointError(f"column {column} needs corner {corner_name}, which the limits "
                             f"file does not hold")
        corner = conventions["corners"][corner_name]
        columns[column] = point_name(corner["process"], corner["temp"])
    return columns


def get_point(conventions, name):
    points = study_points(conventions)
    if name not in points:
        raise PointError(f"unknown study point '{name}' (known: {', '.join(points)})")
    return points[name]


# ------------------------------------------------------------------------------
# Fixture slew
# ------------------------------------------------------------------------------

def fixture_slew(conventions, point):
    """Second slew index of the kit's delay template at the point's corner, in s."""
    header = conventions["corners"][point["corner"]]["header"]
    template = header["templates"][header["delay_template"]]
    index = template["index_1"]
    if len(index) < 2:
        raise PointError(f"delay template {header['delay_template']} has fewer than two slews")
    return index[1] * time_scale(header)
