# ==============================================================================
# ccs_ceff_region.py    OpenSTA's CCS region Ceff iteration, recomputed
# ==============================================================================
#
# Prints the driver-pin delay and slew that OpenSTA 3.1.0's ccs_ceff finds for
# a pi load, once with the far node following 2^(-t/RC) as OpenSTA does and
# once with e^(-t/RC). Arguments are in library units (ns, pF, kohm).
#
#   python tools/ccs_ceff_region.py LIB CELL rise|fall SLEW_NS C_NEAR_PF R_KOHM C_FAR_PF VDD

import sys

from tandem_wave.sta import region

USAGE = "usage: ccs_ceff_region.py LIB CELL rise|fall SLEW_NS C_NEAR_PF R_KOHM C_FAR_PF VDD"
LABELS = {"exp2": "2^(-t/RC)", "exp": "e^(-t/RC)"}


def main(argv):
    if len(argv) != 8:
        print(USAGE, file=sys.stderr)
        return 2
    path, cell, edge = argv[:3]
    try:
        slew, c_near, r, c_far, vdd = (float(x) for x in argv[3:8])
    except ValueError as error:
        print(f"ccs_ceff_region.py: {error}\n{USAGE}", file=sys.stderr)
        return 2
    try:
        found = region.recompute(path, cell, edge, slew * region.TIME, c_near * region.CAP,
                                 r * region.RESISTANCE, c_far * region.CAP, vdd)
    except region.RegionError as error:
        print(f"ccs_ceff_region.py: {error}", file=sys.stderr)
        return 1
    for base, (delay, drive_slew) in found.items():
        print(f"{LABELS[base]:10} delay {delay * 1e12:7.1f} ps  slew {drive_slew * 1e12:7.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
