# ==============================================================================
# ccs_ceff_region.py    OpenSTA's CCS region Ceff iteration, recomputed
# ==============================================================================
#
# Recomputes the driver-pin delay and slew that OpenSTA 3.1.0's ccs_ceff finds
# for a pi load, from the output_current vectors of a written Liberty, once with
# the far node following 2^(-t/RC) as OpenSTA does and once with e^(-t/RC).
#
#   python tools/ccs_ceff_region.py LIB CELL rise|fall SLEW_NS C_NEAR_PF R_KOHM C_FAR_PF VDD

import math
import sys

import numpy as np
from liberty.parser import parse_liberty

MILLI = 1e-3                 # uA times ns over pF gives mV
REGION_COUNT = 7
ITERATIONS = 5


# ------------------------------------------------------------------------------
# Vectors and voltage waveforms
# ------------------------------------------------------------------------------

def read_vectors(path, cell_name, edge):
    library = parse_liberty(open(path).read())
    cell = library.get_group("cell", cell_name)
    output = [p for p in cell.get_groups("pin")
              if str(p.get("direction")).strip('"') == "output"][0]
    group = output.get_groups("timing")[0].get_groups(f"output_current_{edge}")[0]
    vectors = {}
    for vector in group.get_groups("vector"):
        slew = float(vector.get_array("index_1").flatten()[0])
        load = float(vector.get_array("index_2").flatten()[0])
        vectors[(slew, load)] = (float(vector["reference_time"]),
                                 vector.get_array("index_3").flatten(),
                                 vector.get_array("values").flatten())
    return vectors


class Waveforms:
    def __init__(self, vectors, vdd):
        self.slews = sorted({key[0] for key in vectors})
        self.loads = sorted({key[1] for key in vectors})
        self.voltage = {}
        self.reference = {}
        for (slew, load), (reference, time, current) in vectors.items():
            charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2
                                                      * np.diff(time))])
            volts = np.abs(MILLI * charge / load)
            volts[-1] = vdd
            self.voltage[(slew, load)] = (time, volts)
            self.reference[slew] = reference

    @staticmethod
    def _bracket(axis, value):
        k = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])

    def time_at(self, slew, load, volt):
        i, u = self._bracket(self.slews, slew)
        j, w = self._bracket(self.loads, load)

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


def main(argv):
    path, cell, edge = argv[:3]
    slew, c_near, r, c_far, vdd = (float(x) for x in argv[3:8])
    waves = Waveforms(read_vectors(path, cell, edge), vdd)
    for base_two, label in ((True, "2^(-t/RC)"), (False, "e^(-t/RC)")):
        delay, drive_slew = driver_delay(waves, slew, c_near, r, c_far, vdd, base_two)
        print(f"{label:10} delay {delay * 1e3:7.1f} ps  slew {drive_slew * 1e3:7.1f} ps")


if __name__ == "__main__":
    main(sys.argv[1:])
