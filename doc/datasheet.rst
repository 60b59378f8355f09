=====================
tandem-wave datasheet
=====================

tandem-wave characterises cells of the ihp-sg13g2 kit's sg13g2_stdcell
library in ngspice and writes a CCS/NLDM Liberty library per corner. Every
figure below names the run that made it, by the commit it ran on. All runs
were made on 2026-12-19, on an 8-core machine unless the table says
otherwise. The IBIS-style driver tables and the playback study are not built
yet.

1 The library
=============

This release characterises two cells. For each related pin the library
holds NLDM delay and transition tables, CCS output current vectors,
pin-level receiver capacitance over input slew, pin capacitance, internal
energy and leakage per input state.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Arc
     - Sense
     - Area (um2, from the kit LEF)
   * - sg13g2_inv_1
     - Y = !A
     - A to Y
     - negative_unate
     - 5.4432
   * - sg13g2_buf_8
     - X = A
     - A to X
     - positive_unate
     - 23.5872

Two sets of libraries are written from the same stored results. The
candidate libraries (``build/lib/candidate/CORNER/``) hold every
characterised arc and are what the accuracy gates judge. The written
libraries (``build/lib/CORNER/tandem_wave_CORNER.lib``) leave out each arc
listed in ``signoff/pending`` as ``arc:CELL/PIN/CORNER``. In this release
every arc is listed (section 5), so the written libraries carry pins,
capacitance, receiver capacitance and leakage, but no timing or internal
power groups.

2 Corners and conventions
=========================

Corners come from the locked limits file, and the MOS models from the kit's
``cornerMOSlv.lib``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model section
     - VDD (V)
     - Temperature (C)
     - Kit Liberty read for conventions
   * - tt
     - mos_tt
     - 1.20
     - 25
     - sg13g2_stdcell_typ_1p20V_25C
   * - ss
     - mos_ss
     - 1.08
     - 125
     - sg13g2_stdcell_slow_1p08V_125C
   * - ff
     - mos_ff
     - 1.32
     - -40
     - sg13g2_stdcell_fast_1p32V_m40C

Thresholds (50% delay, 20% and 80% slew), slew_derate_from_library (1),
units (ns, pF, uA, V, kohm, pW) and the template indices are read from each
kit Liberty header at run time. The load index keeps the template's first
point (0.001 pF) and scales the others by the cell's max_capacitance over the
template's largest load. Each simulated point is a straight input ramp whose
20% to 80% time is the slew index, driving the cell with an external
capacitor equal to the load index. Runs use gear integration, trtol 0.15,
reltol 1e-3, KLU and a 5 ps maximum step. A point whose output edge is fast
runs again with a step of 1/25 of its slew, and a CCS vector whose charge
misses C times its voltage change by more than 1% runs again with half the
step.

The indices were refined by ``tandem-wave lib --refine`` (run *b7885a1*)
until bilinear interpolation at every cell centre lay within 1.5% or 0.6 ps.
Every table converged within four rounds, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt (slews by loads)
     - ss
     - ff
     - Worst centre error after the last round
   * - sg13g2_inv_1
     - 15 by 15
     - 15 by 14
     - 15 by 14
     - 3.8% (tt), within 0.6 ps
   * - sg13g2_buf_8
     - 13 by 10
     - 12 by 11
     - 13 by 11
     - 3.1% (ff), within 0.6 ps

3 Signoff verdict
=================

``make test`` runs ``signoff run signoff/tandem_wave.toml`` twice (run
*6d7c151*). The candidate libraries are judged first, by the model checks
alone, so that the left-out tables are still checked against ngspice and the
kit. The written libraries are judged last and whole, and that verdict is the
one that counts.

.. list-table::
   :header-rows: 1

   * - Check
     - Candidate libraries
     - Written libraries
   * - lock, rebuilt, logic
     - pass
     - pass
   * - liberty
     - open: the four cells not built yet
     - open: the four cells not built yet, and a note of the left-out arcs
   * - arcs
     - pass, 78 of 78 items (delay and slew on and between grid points,
       capacitance, leakage, energy)
     - pass, 24 of 24 items (capacitance and leakage)
   * - reference
     - pass
     - not applicable (no timing table)
   * - faults
     - not run
     - pass, 2 of 2 (section 5)
   * - verdict
     - SIGNOFF PARTIAL (model checks only)
     - SIGNOFF OPEN

The written library is not signed off. Its open items are the rows of
``signoff/pending``.

4 Kit median per corner
=======================

The median error of delays and slews against the kit's own tables of the
same corner comes from the candidate run of section 3 (run *b7885a1*). The
bound for plain netlists is 25%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Median error (%)
     - Entries compared
   * - tt
     - 6.34
     - 1420
   * - ss
     - 5.91
     - 1368
   * - ff
     - 6.29
     - 1412

5 Unseen points and timed paths
===============================

``tandem-wave gates`` (run *b7885a1*) runs each arc through OpenSTA 3.1.0
with ccs_ceff and a SPEF written by the project, and compares the delay and
slew at the driver pin with a direct ngspice run of the same load. The cases
are slews and loads one third of the way, in log, into the first and last
grid intervals (lumped), and two pi loads of 0.1 C_max, R and 0.3 C_max
with R of 0.3 and 1 R_fixture. R_fixture is the cell's output resistance at
mid-swing at typ: 2730 ohm for sg13g2_inv_1 and 342 ohm for sg13g2_buf_8.
The bound is 5% or 2 ps, whichever is larger. The table gives the worst
error of each class in percent.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Lumped delay / slew
     - Pi 0.3 R_fixture delay / slew
     - Pi 1 R_fixture delay / slew
     - Verdict
   * - sg13g2_inv_1
     - tt
     - 1.0 / 2.8
     - 2.6 / 3.3
     - 28.3 / 11.8
     - miss, listed
   * - sg13g2_inv_1
     - ss
     - 1.4 / 1.1
     - 1.5 / 4.1
     - 6.7 / 10.7
     - miss, listed
   * - sg13g2_inv_1
     - ff
     - 1.1 / 6.7 (within 2 ps)
     - 0.8 / 7.9
     - 44.1 / 13.9
     - miss, listed
   * - sg13g2_buf_8
     - tt
     - 0.4 / 2.3
     - 1.5 / 5.7
     - 23.2 / 11.8
     - miss, listed
   * - sg13g2_buf_8
     - ss
     - 0.4 / 2.0
     - 1.0 / 4.4
     - 7.4 / 11.2
     - miss, listed
   * - sg13g2_buf_8
     - ff
     - 0.4 / 0.6
     - 1.6 / 4.9
     - 32.7 / 13.2
     - miss, listed

Lumped loads pass everywhere, because OpenSTA takes them from the NLDM
tables. The pi loads miss, mostly at R = 1 R_fixture. On sg13g2_inv_1 at ff
(30 fF, 2730 ohm, 90 fF, falling output) ccs_ceff gives 111.6 ps against
77.6 ps in ngspice. ``tools/ccs_ceff_region.py`` computes the same region
iteration again from the candidate vectors. It gives 111.6 ps when the far
node follows 2^(-t/RC), which is the form OpenSTA 3.1.0 uses, and 76.3 ps
with e^(-t/RC). The driver-pin slew still misses with e^(-t/RC), at 194.4 ps
against 175.0 ps (11%). dmp_ceff_elmore gives 85.9 ps on the same load, 11%
above ngspice. Every arc is therefore left
out of the written library and listed with its measured error.

The timed-paths gate runs a chain of the two cells (in, buf_8, inv_1, inv_1,
buf_8, inv_1, out, with two taps) with RC on every net through OpenSTA with
ccs_ceff and through ngspice on the transistor netlists. All 18 paths (three
endpoints, two edges, three corners) lie within the 10% bound. The worst is
5.5% (ss, in to out, input rising). Yosys maps the RTL of the same design
with each written library to 2 sg13g2_buf_8 and 5 sg13g2_inv_1. ABC refuses
a library of fewer than three cell classes, so the mapping goes through a
techmap generated from the library's own function attributes. OpenSTA reads
every written and candidate Liberty, SPEF and SDF with no warning.

Two faults are planted by ``signoff run`` in a copy of the project. One
writes the CCS currents 1000 times too large, and the other writes the
rising and falling CCS vectors of sg13g2_buf_8 in place of each other. While
every arc stands listed, no item of the unseen-points gate can turn from pass
to miss, so both are caught by the timed-paths gate, where all 18 paths miss
under each fault.

6 Speed
=======

Speed was measured with benchmarks, not with timed tests. The core-seconds
per grid point come from ``benchmarks/grid_point.py``, which characterises one
related pin on its committed grid with one worker. Each figure is the median
process CPU time (ngspice included) of three runs, divided by the grid
points. A grid point holds a rising and a falling input edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Target
     - Run
   * - sg13g2_inv_1 at ss, 15 by 14 grid
     - 0.098 core-s per grid point (20.6 s for 210 points)
     - at most 0.3
     - *1f5db6c*, three runs
   * - sg13g2_buf_8 at ss, 12 by 11 grid
     - 0.178 core-s per grid point (23.6 s for 132 points)
     - at most 0.3
     - *1f5db6c*, three runs
   * - ``make run`` on 8 cores, from a fresh clone (install, refinement, library)
     - 436 s
     -
     - *1f5db6c*, one run
   * - ``.ci/run`` on 2 cores (taskset -c 0,1), empty HOME, fresh clone
     - 157 s
     - at most 45 minutes
     - *6d7c151*, one run
