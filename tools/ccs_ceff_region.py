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


def main(argv):
    path, cell, edge = argv[:3]
    slew, c_near, r, c_far, vdd = (float(x) for x in argv[3:8])
    waves = region.Waveforms(region.read_vectors(path, cell, edge), vdd)
    for base_two, label in ((True, "2^(-t/RC)"), (False, "e^(-t/RC)")):
        delay, drive_slew = region.driver_delay(waves, slew, c_near, r, c_far, vdd, base_two)
        print(f"{label:10} delay {delay * 1e3:7.1f} ps  slew {drive_slew * 1e3:7.1f} ps")


if __name__ == "__main__":
    main(sys.argv[1:])
