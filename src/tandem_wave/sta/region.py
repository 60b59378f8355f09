# ==============================================================================
# region.py    OpenSTA's ccs_ceff region iteration, recomputed
# ==============================================================================

import math
import re

import numpy as np

from ..cells import get_cell
from ..measure import running_integral
from ..playback import ccs
from ..table import bracket

MILLI        = 1e-3         # uA times ns over pF gives mV
REGION_COUNT = 7
ITERATIONS   = 5
EDGES        = ("rise", "fall")
BASES        = {"exp2": True, "exp": False}

# library units the arithmetic below is written in
TIME         = 1e-9         # s per ns
CAP          = 1e-12        # F per pF
RESISTANCE   = 1e3          # ohm per kohm
MICRO        = 1e-6         # A per uA
UNITS        = {"time_unit": "ns", "current_unit": "ua", "capacitive_load_unit": "pf"}

# the region voltages are fixed at 20, 50 and 80 percent of VDD
THRESHOLDS   = {"output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
                "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
                "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
                "slew_derate_from_library": 1.0}


class RegionError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def read_library(path):
    """Parsed library whose units and thresholds the recompute is written in."""
    try:
        library = ccs.parse_library(path)
    except ccs.CcsError as error:
        raise RegionError(str(error)) from None
    check_header(library, path)
    return library


def check_header(library, path):
    for key, expected in UNITS.items():
        value = library.get(key)
        parts = value if isinstance(value, list) else [value]
        text = "".join(str(part) for part in parts).strip('"').replace(" ", "").lower()
        match = re.fullmatch(r"(\d+(?:\.\d*)?)([a-z]+)", text)
        if value is None or not match or float(match.group(1)) != 1.0 \
                or match.group(2) != expected:
            raise RegionError(f"{path}: {key} is {value}, the recompute needs 1{expected}")
    for key, expected in THRESHOLDS.items():
        try:
            value = float(library[key])
        except (KeyError, TypeError, ValueError):
            raise RegionError(f"{path}: {key} missing or not a number") from None
        if value != expected:
            raise RegionError(f"{path}: {key} is {value:g}, the recompute needs {expected:g}")


# ------------------------------------------------------------------------------
# Vectors and voltage waveforms
# ------------------------------------------------------------------------------

def read_vectors(path, cell_name, edge, pin=None, when=""):
    """(slew, load) -> (reference time, time, current) of one arc (by default the cell's
    first related pin), in the library units the recompute is written in (ns, pF, uA)."""
    if edge not in EDGES:
        raise RegionError(f"edge '{edge}' is neither rise nor fall")
    read_library(path)
    try:
        pin = pin or get_cell(cell_name).related[0].pin
        vectors = ccs.read_vectors(path, cell_name, pin, edge, when)
    except (KeyError, ccs.CcsError) as error:
        raise RegionError(str(error).strip('"')) from None
    found = {}
    for (i, j), reference in vectors.reference.items():
        found[(vectors.slews[i] / TIME, vectors.loads[j] / CAP)] = (
            reference / TIME, vectors.time[(i, j)] / TIME, vectors.current[(i, j)] / MICRO)
    return found


class Waveforms:
    def __init__(self, vectors, vdd):
        self.slews = sorted({key[0] for key in vectors})
        self.loads = sorted({key[1] for key in vectors})
        self.voltage = {}
        self.reference = {}
        for (slew, load), (reference, time, current) in vectors.items():
            charge = running_integral(time, current)
            volts = np.abs(MILLI * charge / load)
            volts[-1] = vdd
            self.voltage[(slew, load)] = (time, volts)
            self.reference[slew] = reference

    def time_at(self, slew, load, volt):
        i, u = bracket(self.slews, slew, 1)
        j, w = bracket(self.loads, load, 2)

        def single(s, c):
            time, volts = self.voltage[(s, c)]
            k = int(np.clip(np.searchsorted(volts, volt) - 1, 0, len(volts) - 2))
            return time[k] + (time[k + 1] - time[k]) * (volt - volts[k]) / (volts[k + 1] - volts[k])

        s, c = self.slews, self.loads
        return ((1 - u) * (1 - w) * single(s[i], c[j]) + u * (1 - w) * single(s[i + 1], c[j])
                + u * w * single(s[i + 1], c[j + 1]) + (1 - u) * w * single(s[i], c[j + 1]))

    def reference_time(self, slew):
        return float(np.interp(slew, self.slews, [self.reference[s] for s in self.slews]))


# ------------------------------------------------------------------------------
# Region iteration
# ------------------------------------------------------------------------------

def driver_delay(waves, slew, c_near, r, c_far, vdd, base_two):
    """Driver-pin delay and 20-80 slew in ns from slew (ns), C (pF) and R (kohm)."""
    low, mid, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    volts = [0.0, low, mid, mid + 0.3 * (high - mid), mid + 0.6 * (high - mid), high,
             high + 0.5 * (vdd - high), vdd]
    ceff = [c_near + c_far] * REGION_COUNT
    tau = r * c_far

    def stitch():
        times, offsets, ends = [0.0] * (REGION_COUNT + 1), [0.0] * REGION_COUNT, [0.0] * REGION_COUNT
        for k in range(REGION_COUNT):
            t1 = waves.time_at(slew, ceff[k], volts[k])
            t2 = waves.time_at(slew, ceff[k], volts[k + 1])
            offsets[k] = 0.0 if k == 0 else t1 - (ends[k - 1] - offsets[k - 1])
            ends[k] = t2
            if k == 0:
                times[0] = t1
            times[k + 1] = t2 - offsets[k]
        return times

    # OpenSTA 3.1.0 (rampElmoreV) decays the far node with 2^(-t/RC)
    def far_node(t, times):
        total = 0.0
        for k in range(REGION_COUNT):
            slope = (volts[k + 1] - volts[k]) / (times[k + 1] - times[k])
            for start, sign in ((times[k], 1.0), (times[k + 1], -1.0)):
                if t >= start:
                    x = t - start
                    decay = 2.0 ** (-x / tau) if base_two else math.exp(-x / tau)
                    total += sign * slope * (x - tau * (1.0 - decay))
        return total

    times = stitch()
    previous = times[5] - times[1]
    for _ in range(ITERATIONS):
        for k in range(REGION_COUNT):
            q1 = volts[k] * c_near + far_node(times[k], times) * c_far
            q2 = volts[k + 1] * c_near + far_node(times[k + 1], times) * c_far
            ceff[k] = (q2 - q1) / (volts[k + 1] - volts[k])
        times = stitch()
        if abs((times[5] - times[1]) - previous) < 0.01 * previous:
            break
        previous = times[5] - times[1]
    return times[2] - waves.reference_time(slew), times[5] - times[1]


# ------------------------------------------------------------------------------
# SI entry
# ------------------------------------------------------------------------------

def recompute(liberty, cell_name, edge, slew_s, c_near_f, r_ohm, c_far_f, vdd, pin=None,
              when=""):
    """Driver-pin (delay, slew) in s, far node with 2^(-t/RC) ("exp2") and e^(-t/RC) ("exp")."""
    values = {"slew": slew_s, "near capacitance": c_near_f, "resistance": r_ohm,
              "far capacitance": c_far_f, "vdd": vdd}
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise RegionError(f"{name} {value!r} must be a positive number for a pi load")
    waves = Waveforms(read_vectors(liberty, cell_name, edge, pin, when), vdd)
    found = {}
    for label, base_two in BASES.items():
        delay, slew = driver_delay(waves, slew_s / TIME, c_near_f / CAP, r_ohm / RESISTANCE,
                                   c_far_f / CAP, vdd, base_two)
        if not (math.isfinite(delay) and math.isfinite(slew)):
            raise RegionError(f"{liberty} {cell_name} {edge}: recompute gave no finite figure")
        found[label] = (float(delay) * TIME, float(slew) * TIME)
    return found
