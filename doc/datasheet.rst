=====================
tandem-wave datasheet
=====================

tandem-wave characterises cells of the ihp-sg13g2 kit's sg13g2_stdcell
library in ngspice and writes a CCS/NLDM Liberty library per corner. Every
figure below names the run that made it, by the commit it ran on. All runs
were made on 2026-12-19 or 2026-12-20, on an 8-core machine unless the table
says otherwise. The IBIS-style driver tables of all six cells are written
(section 6), and their playback runs on the study's check set (section 7).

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
every arc of both cells meets the unseen-points gate at all three corners
(section 5), so the written libraries hold both cells whole, with their
timing, CCS and internal power groups, and no arc is listed.

sg13g2_a21oi_2, sg13g2_mux2_1 and sg13g2_xnor2_1 are not in this release
(their rows in ``signoff/pending``). In a copy of *f58ecb2* with
sg13g2_xnor2_1 marked built, the refinement of its pin B at ff stopped on a CCS vector (A = 0, input
falling, 1.263 ns, 1 fF: a coupled dip, 400 ps near zero, the edge and a long
tail) that needs 72 raw samples to keep its charge within 0.2%, while a vector
holds at most 60. A full vector that never met the charge limit now has its
values scaled to the raw charge where the peak stays within 0.3%; this one
then moves its peak by 0.28% (*b33a455*, the test of
``tests/cases/ccs_vector_xnor2_1_B_ff.csv``). No vector of sg13g2_inv_1 or
sg13g2_buf_8 takes that path: ``tandem-wave lib`` on *b33a455* wrote libraries
byte-identical to those of *f58ecb2*.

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

Every run uses the kit's schematic SPICE netlist of the cells
(``sg13g2_stdcell.spice``), whose transistors carry their drain and source
areas and perimeters but no wiring resistance or capacitance. No layout is
extracted, so the library and the IBIS tables hold no layout parasitics, and
every accuracy figure in this datasheet is against the schematic netlist.

Thresholds (50% delay, 20% and 80% slew), slew_derate_from_library (1),
units (ns, pF, uA, V, kohm, pW) and the template indices are read from each
kit Liberty header at run time. The load index keeps the template's first
point (0.001 pF) and scales the others by the cell's max_capacitance over the
template's largest load. Each simulated point is a straight input ramp whose
20% to 80% time is the slew index, driving the cell with an external
capacitor equal to the load index. Runs use gear integration, trtol 0.15,
reltol 1e-3, KLU and a maximum step that follows the output edge (section 8.1:
the output slew over 60, and no more than the delay over 30 where the delay
is shorter than half the slew), and a CCS vector whose charge misses C times its voltage change by
more than 1% runs again with half the step. A CCS vector opens at the last sample before the magnitude of the
current passes 0.5% of its peak, so the dip that the input edge couples onto
the output stays in it, and it ends at the first sample past 99.9% of the
swing. Its charge is checked against C times the change from the starting
rail, where a reader integrates it from.

The indices were refined by ``tandem-wave lib --refine`` (sources of
*a300a22*, one process a cell and corner beside each other on the 8 cores, 2
workers for sg13g2_buf_8, 753 to 863 s, and 1 worker for sg13g2_inv_1, 1,552
to 1,667 s). Each round simulates the centre of every grid cell, the slew
midpoints on every grid load and the load midpoints on every grid slew, and
judges each of them twice against its own transistor run: by bilinear
interpolation of the tables, and by the CCS playback of the grid's vectors into
a lumped load of the probe's capacitance at the probe's slew (section 5). A
centre that misses 1.5% or 0.6 ps either way adds a midpoint to the axis whose
edge probes miss, and each interval's claim on the points an axis has left is
the miss of its own edge probes (design review P7), for at most four rounds and
15 points an axis. A point simulated in one round is kept for the next, so a
probe that becomes a grid point is not run again. The table gives the indices
that are committed and each table's worst centre, as a multiple of the bound,
after its last round.

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Slews by loads
     - Rounds
     - Centres missing
     - Worst, either way
     - Worst, playback
   * - sg13g2_inv_1, tt
     - 15 by 15
     - 4
     - 2
     - 1.06
     - 1.06
   * - sg13g2_inv_1, ss
     - 15 by 15
     - 4
     - 3
     - 1.19
     - 1.19
   * - sg13g2_inv_1, ff
     - 15 by 15
     - 4
     - 0
     - 0.98
     - 0.90
   * - sg13g2_buf_8, tt
     - 15 by 12
     - 4
     - 0
     - 0.97
     - 0.97
   * - sg13g2_buf_8, ss
     - 15 by 12
     - 4
     - 5
     - 1.62
     - 1.62
   * - sg13g2_buf_8, ff
     - 15 by 11
     - 4
     - 0
     - 0.76
     - 0.76

Three of the six tables meet the bound at every centre, against two on the
indices committed before (run *bc4ed57*), and the worst centre fell from 2.10
to 1.62 times the bound. sg13g2_inv_1 at ff, which missed at 21 centres by up
to 2.10 times with both axes full, now meets it: the fastest slew interval
and the lightest load interval, where it missed, took their points once each
interval claimed by its own edges. The row ``playback:ccs`` of
``signoff/pending`` holds the three that miss. Probes of the committed indices,
each centre and chosen grid points run afresh and played back (sources of
*a300a22*, but of *d0123ce* for the centres of sg13g2_buf_8 at ss, whose
indices did not change), place the misses as follows. Both tables of
sg13g2_inv_1 miss between the slew indices 57.6 and 96.6 ps, an interval that
did not split because the slew axis was full: at ss by the playback at loads
of 1.7 to 4.5 fF, which between the two slews comes out early in delay and
slow in slew (falling output, 77.1 ps, 3.1 fF: delay 58.33 ps against 59.08
ps, slew 30.81 ps against 30.12 ps) while it plays both indices' own points
within 0.45%; at tt by 1.01 times at two centres in the probe, one by the
tables (rising delay, 1.7 fF) and one by the playback (8.0 fF), where the
refinement's own last round, whose points ran with other neighbours, read
1.06. On sg13g2_buf_8 at ss four of the five lie at 6.8 fF between slews of
1.34 and 1.81 ns, where the playback misses the grid points themselves
(falling slew at 1263 ps: 4.7% short at 1 fF, 2.6% at 12.6 fF), so no index
could mend them (design review P8); the fifth is the tables' (1.10 times at
251.7 ps and 6.8 fF). Against the indices of *bc4ed57*, sg13g2_inv_1 at ss and
sg13g2_buf_8 at ss and ff kept theirs, sg13g2_inv_1 at tt gained one load
(51.9 fF) and sg13g2_buf_8 at tt moved one slew (77.1 to 990.8 ps). On nearly
the same indices the worst centre of sg13g2_inv_1 grew at ss (1.13 to 1.19)
and at tt (1.01 to 1.06); the coarse first run of section 8.1 moves a point's
figures within the sample's 0.1% or 0.05 ps, and a ratio this close to 1 can
move with them, but which point moved these two was not traced. The bound leaves the margin to the specification's
5% or 2 ps for the delay calculator and for the playback.

3 Signoff verdict
=================

``make test`` runs ``signoff run signoff/tandem_wave.toml`` whole on the
written libraries, and that verdict is the one that counts. When
``signoff/pending`` leaves an arc out of the written library, the candidate
libraries are judged first by the model checks alone, so that the left-out
table is still checked against ngspice and the kit. The figures below come
from ``.ci/run`` on *f6cfb4a*, which still ran both (the whole run after
``tandem-wave ibis`` and the study's coefficients, as ``make test`` orders
them), and runs *f58ecb2* and *594b34b* gave the same. No arc was left out, so both sets of
libraries held the same tables. In this release no arc is left out either, so
``make test`` runs the whole check alone.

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
     - open: the four cells not built yet
   * - arcs
     - pass, 78 of 78 items (delay and slew on and between grid points,
       capacitance, leakage, energy)
     - pass, 78 of 78 items
   * - reference
     - pass, 3 of 3 corners
     - pass, 3 of 3 corners
   * - faults
     - not run
     - pass, 4 of 4 (sections 5 and 7)
   * - verdict
     - SIGNOFF PARTIAL (model checks only)
     - SIGNOFF OPEN

The written library is not signed off. Its open items are the rows of
``signoff/pending``.

4 Kit median per corner
=======================

The median error of delays and slews against the kit's own tables of the
same corner is taken by ``signoff run`` on *f58ecb2*, over both cells. The
bound for plain netlists is 25%. The figures of run *f945e5f*, on the indices
that came before, stand beside them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Written libraries, *f58ecb2* (%)
     - Written libraries, *f945e5f* (%)
   * - tt
     - 6.75 (sg13g2_buf_8 furthest, 7.04)
     - 6.19
   * - ss
     - 5.98 (sg13g2_buf_8 furthest, 6.86)
     - 5.59
   * - ff
     - 6.28 (sg13g2_inv_1 furthest, 6.40)
     - 5.68

The kit's tables are not the project's reference; ngspice is. The medians
rose by 0.4 to 0.6 points between the two runs; where in the tables that
change lies was not looked into.

5 Unseen points and timed paths
===============================

``tandem-wave gates`` (run *f6cfb4a*) judges each arc, every related pin in
every side state, on cases that no grid point holds: slews and loads one third
of the way, in log, into the first and last grid intervals of the pin's
indices (four lumped cases), and four pi loads at the same two slews, each of
C1 = 0.1 C_max at the pin and R to C2 at the far end, with (R, C2) of
(0.3 R_fixture, 0.3 C_max), (1 R_fixture, 0.3 C_max), (3 R_fixture,
0.3 C_max) and (1 R_fixture, 0.6 C_max). The side inputs of a state
are held at their rails by sources in ngspice and by set_case_analysis on
their ports in OpenSTA, and the playback reads the vectors of that state's
timing group; an arc's verdict is the worst over its states. R_fixture is
the cell's output resistance at mid-swing at typ: 2730 ohm for sg13g2_inv_1
and 342 ohm for sg13g2_buf_8. Each case is compared at the driver pin with a
direct ngspice run of the same load, in delay and in slew, against 5% or 2 ps,
whichever is larger. The lumped cases run through OpenSTA 3.1.0 (ccs_ceff,
which takes a lumped load from the NLDM tables) and through the CCS playback,
and the pi cases through the playback alone.

The CCS playback plays the candidate library's own output_current vectors
into the load in ngspice. A vector holds the current into its load only; the
rest of the driver's current charges the pin's own capacitance (diffusion and
the output stage's gate-drain capacitance), which is about 1.8 fF at
sg13g2_inv_1 and 11 to 13 fF at sg13g2_buf_8, against a first load point of
1 fF (table below). The
playback reads that capacitance from the vectors of the fastest slew. While
the lightest load's pin is between 5% and 30% of its swing, a CMOS output
stage is saturated, so each load takes the share C / (C + C_own) of one
current, and the lightest load's charge against each of the next three loads'
charge over the same moments gives C_own; the median of the three stands. Both
halves of that window must give the same value within a factor of 1.5. A
resistive driver, whose current falls as the pin moves, gives halves a factor
of 2.8 apart, and no own capacitance is read from its vectors.

Each vector at the case's slew index is integrated from the starting rail into
a trajectory of pin voltage, and its current is scaled by 1 + C_own / C to the
driver's whole current, so that at any time the trajectories of all loads
sample one I-V curve of the driver; the deck puts C_own on the pin beside the
load. A load before its vector sits at the starting rail with no current,
after it the final rail stands for it with no current, and at and past the
final rail the current is zero. Once the driver is static, the rows hold one
I-V curve pooled from every vector's samples (below), and the row before the
edge holds the starting state's. Each time row is the monotone cubic (PCHIP)
through the loads' samples, which follows the curve's bend toward the rail
where straight lines between a dozen samples cut under it, on a voltage axis of
5 mV rows and on time rows that no trajectory crosses faster than 0.5% of VDD,
until the heaviest vector ends. The table is played by XSPICE's table2D with a
clock node for time. Between two slew indices each pair of vectors is stepped
through its edge, the dip in time and the rise in share of the swing, and the
time of each step and the change per step are mixed by the slew share, so that
the mixed edge reaches every level at the mix of the two times, as linear
interpolation of the tables places a delay and a slew (design review, P4); the
time rows then start from the two indices' own vector times. A playback that never
passes its last slew threshold, or a vector that does not carry its load within
5% from rail to rail, is a miss of that case.

On a linear driver (a ramp through 2 kohm) the playback gives the heaviest grid
load's own delay and slew within 0.9%, and a pi load within 1% of a direct
ngspice run. On a saturating driver with an own capacitance of 10 fF (a current
source that falls only near the final rail), the vectors give C_own as 10.01 fF,
and a load of 2.7 fF inside the first load interval of 1 to 20 fF plays back
within 0.3% in delay and 2.4% in slew; with no own capacitance the same load
comes out 7.6% slow, and with twice the value 3.8% to 4.2% fast
(``tests/test_ccs_playback.py``). With the static rows of *f6cfb4a*, none or
twice the own capacitance leaves the light loads' samples more than 1% of the
peak off the heavy loads' curve at every moment, so no static curve is found
and the case is a miss. The linear driver into the pi load of R =
3 R_fixture plays back within 1% of a direct run in delay and in slew.

The playback also drives a resistor from the pin to a fixed voltage between
the rails, with or without a capacitor beside it, which is the study's
resistor to mid-rail. The run starts at the level where the starting state's
static curve meets the resistor, and delay (50%) and slew (20% to 80%) are
measured on the actual swing, from that level to the one where the final
state's curve meets it. Into 2 kohm to VDD/2 with 150 fF, the linear driver
starts and ends within 0.2% of VDD of the hand levels (a quarter of VDD inside
each rail) and settles with the hand time constant (1 kohm times 150 fF)
within 2%. A playback that never passes the last slew threshold of its actual
swing within 40 ns of the heaviest vector's end is a miss of that case, and a
resistor to a voltage outside the rails is refused.

The surface of *b6e4838* kept, after the input edge, the largest current that
any earlier row had held at each voltage. With the own capacitance taken out,
that maximum picked up the few percent by which the lightest loads' scaled
samples stand above the heavier ones at one voltage (sg13g2_inv_1 at ss, half
swing: 118 uA from the 1 fF vector against 112 uA from the 23 fF vector), and
the pi load with R = 1 R_fixture came out 6.6% fast; the maximum was dropped
for the monotone cubic.

On the pi loads the error lay in the tail of the edge. With the surface of
*0a5a94f* (no static rows) on the candidate libraries of *98b3160*, 1 of the
192 pi figures of the gate's family missed: sg13g2_buf_8 at tt, falling, R =
1 R_fixture and C2 = 0.6 C_max at 23.62 ps, slew 537.4 ps against 511.7 ps in
ngspice (5.0%), with the delay within 1%. Read along the transistor run's own
trajectory, the surface gave the driver's current within 1% up to 70% of the
swing, and 4.6% and 5.4% too little at 80% and 90%, some 600 and 1000 ps after
the reference. By then every light load had ended at the rail, so each time
row held a few heavy loads' samples and the rail's zero, and the cubic between
them cut under the driver's linear-region current. The plan took the driver
as static once its input had settled, and rows from then on held one curve
pooled from every vector's samples after that moment. For sg13g2_buf_8 that
is wrong at a fast input slew: at 18.6 ps (tt, falling) the samples from the
input's end, 15.5 ps after the reference, lay up to 42% of the peak current
off the later curve, because the first stage is still turning the output
stage on, and within about 1% only from some 210 ps. Held from the input's
end, the pooled curve made 30 of the 192 figures miss, every one of
sg13g2_buf_8 at the fast slew (up to 13.5% in slew and 10% in delay). The
moment is therefore read from each slew index's vectors: the first moment from
the input's end on at which every sample of three or more moving loads lies
within 1% of the peak current of the curve they pool to (design review, P5).
At the fastest slew that moment lies 130 to 378 ps after the reference for
sg13g2_buf_8 over the three corners and both edges, and 56 to 146 ps for
sg13g2_inv_1, whose input ends at 15.5 ps too; why the single-stage cell's
samples take that long to agree within 1% was not looked into. At the slow
slews, where fewer than three loads are still moving when the input ends, the
heaviest vector's end stands. With the moment read so, none of the 192
figures misses and the case above plays 1.1% slow in slew; the largest change
for the worse is 0.03 of the bound, in delays of sg13g2_inv_1. These are
probes with the sources of *f6cfb4a* on the candidate libraries of *98b3160*,
which the library stage of *f6cfb4a* writes anew (section 3). On the committed sg13g2_inv_1 sample at tt the pooled curve
gives the cell's own DC current, from the I-V sweep of the IBIS tables, within
0.1% from 10% to 90% of VDD and within 1% at 97%.

The table gives the worst error of each class in percent, delay and slew, on
``.ci/run`` of *594b34b* (the indices refined on *a300a22*; section 2). A
figure marked (2 ps) is judged against the 2 ps floor, and an asterisk marks a
miss.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Lumped, OpenSTA
     - Lumped, playback
     - Pi, playback
     - Verdict
   * - sg13g2_inv_1
     - tt
     - 1.0 / 2.9 (2 ps)
     - 0.9 / 3.6 (2 ps)
     - 0.4 / 1.5
     - pass, written
   * - sg13g2_inv_1
     - ss
     - 1.3 (2 ps) / 2.2 (2 ps)
     - 1.2 (2 ps) / 2.0 (2 ps)
     - 0.4 / 1.0
     - pass, written
   * - sg13g2_inv_1
     - ff
     - 1.1 / 6.8 (2 ps)
     - 0.7 / 6.5 (2 ps)
     - 0.5 / 0.8
     - pass, written
   * - sg13g2_buf_8
     - tt
     - 0.3 / 2.4 (2 ps)
     - 1.1 / 3.7 (2 ps)
     - 1.0 / 4.6
     - pass, written
   * - sg13g2_buf_8
     - ss
     - 0.2 / 2.1 (2 ps)
     - 1.3 / 4.0 (2 ps)
     - 0.8 / 2.3
     - pass, written
   * - sg13g2_buf_8
     - ff
     - 0.3 / 1.9 (2 ps)
     - 0.7 (2 ps) / 2.8 (2 ps)
     - 0.6 / 2.7
     - pass, written

Every arc meets the bound at every corner and is written, and the playback
holds all 192 pi figures. The closest is the pi load of R = 1 R_fixture and
C2 = 0.6 C_max at the slow slew (2073 ps) of sg13g2_buf_8 at tt, 4.6% in slew
(0.92 of its bound), as on run *f6cfb4a*, which judged earlier indices
before the step rule of section 8.1. Against that run the largest moves were
at sg13g2_inv_1: at ff the lumped slews fell from 8.8% to 6.8% through
OpenSTA and from 6.7% to 6.5% through the playback, all within the 2 ps floor
(0.63 ps at most), with the fast slew case now at 23.62 ps because the first
slew interval ends at 38.1 ps; at ss, on the same indices, the lumped slew
through OpenSTA rose from 1.1% to 2.2% and the pi slew from 0.3% to 1.0%,
which of the changes between the two runs moved them was not taken apart. There the input is still moving while the pin passes 80%
of its swing, so the static rows do not reach it, and the cubic between the
heavy loads' samples and the rail cuts under the current as before. On
*f58ecb2*, with the two pi loads of R = 0.3 and 1 R_fixture, the closest was
the fast slew of the same arc at 3.5%; on the indices of *f945e5f* it was the
lumped case of sg13g2_inv_1 at ff, 5.4% in slew inside the 2 ps floor. Run
*b6e4838*, before the own capacitance and the monotone cubic, left four arcs
out: sg13g2_buf_8 missed on its light lumped cases inside a first load
interval of 1 to 19 or 24 fF (up to 39% in slew) and on the pi load at the
slow slew (11.3%), and sg13g2_inv_1 at ff on a pi load (6.4%). The lumped
cases through OpenSTA take the NLDM tables.

The own capacitance that the playback reads from each library, in fF, is set
(run *f58ecb2*) beside C_comp of the IBIS tables (section 6, run *f945e5f*), which is measured
with the input held and a small AC signal on the output, the mean of the
driver high and low. The IBIS typ, min and max columns are the tt, ss and ff
corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Rising output
     - Falling output
     - C_comp
   * - sg13g2_inv_1
     - tt
     - 1.827
     - 1.803
     - 1.801
   * - sg13g2_inv_1
     - ss
     - 1.836
     - 1.815
     - 1.867
   * - sg13g2_inv_1
     - ff
     - 1.784
     - 1.795
     - 1.760
   * - sg13g2_buf_8
     - tt
     - 11.53
     - 13.41
     - 10.28
   * - sg13g2_buf_8
     - ss
     - 11.95
     - 13.53
     - 10.46
   * - sg13g2_buf_8
     - ff
     - 11.34
     - 13.05
     - 10.21

At sg13g2_inv_1 the two agree within 3%. At sg13g2_buf_8 the vectors give 10%
to 30% more, most on the falling output: C_comp is taken with the output stage
held, while the playback reads the pin during the edge, near the starting rail,
where the drain junctions are least reverse-biased and the output stage's gate
still moves.

OpenSTA's calculators cannot judge the vectors on pi loads, so every one of
them is run on the 192 pi figures at every landing and printed beside the gate,
and the region iteration of ccs_ceff is recomputed from the vectors with the
far node following 2^(-t/RC), as OpenSTA 3.1.0's rampElmoreV has it, and with
e^(-t/RC). The table gives each one's worst error over both cells and the
three corners, and the count of figures within the bound (``.ci/run`` of
*594b34b*; the figures of run *f6cfb4a*, on the indices before, lay within 2
points and 2 counts of these, but for prima's worst delay, 206.8% then).

.. list-table::
   :header-rows: 1

   * - Model of the pi loads
     - Worst delay error (%)
     - Worst slew error (%)
     - Within the bound
   * - OpenSTA ccs_ceff
     - 102.3 (inv_1, ff, R = 1 R_fixture, C2 = 0.6 C_max)
     - 61.3 (inv_1, ff, R = 3 R_fixture)
     - 59 of 192
   * - OpenSTA dmp_ceff_elmore
     - 21.1 (inv_1, ff, R = 1 R_fixture, C2 = 0.6 C_max)
     - 18.6 (inv_1, ff, the same load)
     - 123 of 192
   * - OpenSTA dmp_ceff_two_pole
     - 21.1 (inv_1, ff)
     - 18.6 (inv_1, ff)
     - 123 of 192
   * - OpenSTA prima
     - 195.3 (inv_1, ff, R = 3 R_fixture, a negative delay)
     - 44.6 (buf_8, ff, R = 1 R_fixture, C2 = 0.6 C_max)
     - 80 of 192
   * - OpenSTA arnoldi
     - 86.8 (inv_1, tt, R = 1 R_fixture, C2 = 0.6 C_max)
     - 85.2 (inv_1, ss, R = 3 R_fixture)
     - 73 of 192
   * - ccs_ceff recomputed, 2^(-t/RC)
     - 102.3 (inv_1, ff)
     - 61.3 (inv_1, ff)
     - 59 of 192
   * - ccs_ceff recomputed, e^(-t/RC)
     - 12.7 (inv_1, ss, R = 1 R_fixture, C2 = 0.6 C_max)
     - 20.2 (buf_8, ff, R = 1 R_fixture, C2 = 0.6 C_max)
     - 131 of 192
   * - CCS playback in ngspice
     - 1.0 (buf_8, tt, R = 1 R_fixture, C2 = 0.6 C_max)
     - 4.6 (buf_8, tt, the same load)
     - 192 of 192

The recomputation with 2^(-t/RC) gives OpenSTA's ccs_ceff figures on every
case, and e^(-t/RC) removes most of its delay error but not its slew error,
because the region iteration fits one ramp per region at the driver pin. The
two new pi loads, with R = 3 R_fixture or C2 = 0.6 C_max, are where every
calculator is furthest off. arnoldi ran on the design of the pi cases alone;
on the design that holds the lumped cases too it exits 139 (seen on
*f58ecb2*, not tried again). Each calculator stands in ``signoff/pending`` as
a 'tool:' row with these figures.

The timed-paths gate runs a chain of the two cells (in, buf_8, inv_1, inv_1,
buf_8, inv_1, out, with two taps) with RC on every net through OpenSTA with
ccs_ceff and through ngspice on the transistor netlists. All 18 paths (three
endpoints, two edges, three corners) lie within the 10% bound. The worst is
3.9% (ss, in to out, input rising) on ``.ci/run`` of *594b34b*, as on
*f6cfb4a* and *f58ecb2*, against
3.5% on *f945e5f*.
Yosys maps the RTL of the same design with each written library to
2 sg13g2_buf_8 and 5 sg13g2_inv_1. ABC refuses a library of fewer than three
cell classes, so the mapping goes through a techmap generated from the
library's own function attributes; it maps $_NOT_, $_BUF_ and each of Yosys's
gates of two to four inputs that a cell computes. ABC in Yosys 0.69 also stops
on a library without an AND2, NAND2, OR2 or NOR2 equivalent (map: "Could not
match both phases of AIG node"; &nf: an assertion in Nf_ManCutMatch), which
the fixed cell set holds none of, so the techmap stays the flow for the whole
set (row ``yosys:abc``). OpenSTA reads every written and candidate Liberty,
SPEF and SDF with no warning.

Side inputs tied to a constant in the design (``1'b0`` or ``1'b1``) sit on the
rails in ngspice and are set by set_case_analysis in OpenSTA, and for each
such instance the gate reads report_edges and requires that only the timing
group of the tied state stays enabled, the default group disabled too. Tried
(``tandem-wave gates`` on a copy of this release's sources before *f58ecb2*
was committed) on a scratch build of sg13g2_xnor2_1 at tt on the kit's 7 by 7
grid, with the
stage ``sg13g2_xnor2_1 u8 (.A(n2), .B(1'b1))`` added to the chain, OpenSTA kept
the group ``when B``, the path through it lay within 3.5% of ngspice, and SDF
and report_dcalc counted the three groups of each pin (two edges for each
unate group, four for the non_unate default). That stage comes into the
committed design with the cell (``tandem_wave:liberty:sg13g2_xnor2_1/*/present``).

Two CCS faults are planted by ``signoff run`` in a copy of the project, and
the unseen-points gate catches both on arcs that pass without them. The one
that writes the currents 1000 times too large makes every vector carry its
load 1000 times its swing, so every playback misses, and the gate reports
``arc:sg13g2_inv_1/A/tt`` as a miss that is not listed. The one that writes
the rising and falling vectors of sg13g2_buf_8 in place of each other makes
each vector carry its load away from its final rail, so every playback of that
cell misses and the gate reports ``arc:sg13g2_buf_8/A/tt`` (and ss and ff);
the timed-paths gate misses all 18 paths under it as well. The exchanged
vectors were tried by hand in a copy of the tree before the change of
*f945e5f* was committed, and both faults pass in signoff's own runs on
*f945e5f* and *f58ecb2* (section 3).

6 IBIS driver tables
====================

``tandem-wave ibis`` (run *490664d*, 8 cores, 42 s) writes one IBIS 3.2
file per cell for all six cells of the set, with the typ, min and max columns
of section 2, and one file per cell at each of the nine study points (the
three corners' process and VDD at -40 C, 25 C and 125 C), with that point as
the typ column. Each of the 60 files is read back by the project's own reader
and compared with the tables it was written from. The samples of
sg13g2_inv_1 and sg13g2_ebufn_2 in ``ibis/samples/`` are compared by
signoff's rebuilt check.

The I-V tables share one voltage column of 98 rows from -1.32 V to 2.64 V
(-VDD to 2 VDD of the highest corner), in 25 mV steps between -0.3 V and
1.625 V and about 0.1 V beyond. Pull-up and POWER clamp voltages are taken
from VDD, and currents are positive into the pin. The five cells without an
enable are Output models, whose junction currents stay in their pull-up and
pull-down tables. sg13g2_ebufn_2 is a 3-state model. Its off-state current
(TE_B = 1) is split by the supply it leaves through into the GND and POWER
clamp tables, each referred to zero at its own rail, and both are taken off
the raw pull-up and pull-down tables.

The driver of each cell is set high, low and switching through one input,
with the other inputs tied as the table below gives, for the I-V tables,
C_comp and the waveforms alike. The tables of a multi-input cell describe its
driver under these conditions only, so a board simulation must drive the
model as if through that input.

.. list-table::
   :header-rows: 1

   * - Cell
     - Switching input
     - Inputs tied
   * - sg13g2_inv_1
     - A
     - -
   * - sg13g2_buf_8
     - A
     - -
   * - sg13g2_a21oi_2
     - B1
     - A1 = 0, A2 = 0
   * - sg13g2_mux2_1
     - A0
     - S = 0, A1 = 0
   * - sg13g2_xnor2_1
     - A
     - B = 1
   * - sg13g2_ebufn_2
     - A
     - TE_B = 0 (driver on), TE_B = 1 and A = 0 (off state)

C_comp comes from an AC analysis of the pin at 100 MHz with the driver high
(pin at VDD), low (pin at 0 V) and, for sg13g2_ebufn_2, off (pin at VDD/2).
The mean of high and low is written. On sg13g2_inv_1 at typ the AC values
differ from a transient charge measurement of a 10 mV trapezoid by 0.09%
(driver low) and 0.06% (driver high), against the 1% bound of its test in
``tests/test_ccomp.py`` (run *490664d*).
R_fixture is the mean of the two mid-swing output resistances at typ, to three
figures. It serves every column, both fixtures, R_load of [Ramp] and Rref.

The waveforms are driven by a straight input ramp whose 20% to 80% time is the
kit's second slew index (96.6 ps), with time zero at the input's 50%
crossing. Each run ends when the output has settled within 0.1% of its swing.
The tables hold 29 to 57 rows, placed so that linear interpolation stays
within 0.2% of each column's swing, and their first and last rows lie within
1% of the swing of the DC levels that the I-V tables give for the same
fixture. [Ramp] is the 20% to 80% voltage over its time, unreduced, rising
into R_fixture to ground and falling into R_fixture to VDD. The table below
gives the figures of each cell and column from the same run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Column
     - R_fixture (ohm)
     - C_comp high (fF)
     - C_comp low (fF)
     - C_comp off (fF)
     - C_comp written (fF)
     - dV/dt_r (unreduced)
     - dV/dt_f (unreduced)
   * - sg13g2_inv_1
     - typ
     - 2730
     - 1.883
     - 1.718
     - -
     - 1.801
     - 0.3271/47.41p
     - 0.4017/44.33p
   * - sg13g2_inv_1
     - min
     - 2730
     - 1.950
     - 1.785
     - -
     - 1.867
     - 0.2022/44.97p
     - 0.2351/43.23p
   * - sg13g2_inv_1
     - max
     - 2730
     - 1.844
     - 1.675
     - -
     - 1.760
     - 0.4853/47.01p
     - 0.5535/43.03p
   * - sg13g2_buf_8
     - typ
     - 342
     - 10.884
     - 9.681
     - -
     - 10.283
     - 0.3276/19.86p
     - 0.4023/29.08p
   * - sg13g2_buf_8
     - min
     - 342
     - 11.051
     - 9.862
     - -
     - 10.457
     - 0.2026/26.15p
     - 0.2355/39.24p
   * - sg13g2_buf_8
     - max
     - 342
     - 10.835
     - 9.588
     - -
     - 10.211
     - 0.4858/18.13p
     - 0.5539/21.70p
   * - sg13g2_a21oi_2
     - typ
     - 1750
     - 4.687
     - 3.713
     - -
     - 4.200
     - 0.2869/50.00p
     - 0.4749/43.47p
   * - sg13g2_a21oi_2
     - min
     - 1750
     - 4.762
     - 3.785
     - -
     - 4.274
     - 0.1717/47.63p
     - 0.2925/43.46p
   * - sg13g2_a21oi_2
     - max
     - 1750
     - 4.655
     - 3.683
     - -
     - 4.169
     - 0.4465/49.25p
     - 0.6106/39.91p
   * - sg13g2_mux2_1
     - typ
     - 2730
     - 1.883
     - 1.718
     - -
     - 1.801
     - 0.3270/28.09p
     - 0.4016/73.49p
   * - sg13g2_mux2_1
     - min
     - 2730
     - 1.950
     - 1.785
     - -
     - 1.867
     - 0.2022/44.50p
     - 0.2351/114.71p
   * - sg13g2_mux2_1
     - max
     - 2730
     - 1.844
     - 1.675
     - -
     - 1.760
     - 0.4852/21.39p
     - 0.5534/41.32p
   * - sg13g2_xnor2_1
     - typ
     - 3700
     - 2.850
     - 3.233
     - -
     - 3.042
     - 0.4058/26.62p
     - 0.3161/26.56p
   * - sg13g2_xnor2_1
     - min
     - 3700
     - 2.969
     - 3.358
     - -
     - 3.164
     - 0.2629/41.33p
     - 0.1775/34.05p
   * - sg13g2_xnor2_1
     - max
     - 3700
     - 2.784
     - 3.151
     - -
     - 2.968
     - 0.5597/20.22p
     - 0.4662/21.48p
   * - sg13g2_ebufn_2
     - typ
     - 2620
     - 4.275
     - 3.647
     - 5.273
     - 3.961
     - 0.3135/20.07p
     - 0.4211/27.24p
   * - sg13g2_ebufn_2
     - min
     - 2620
     - 4.327
     - 3.688
     - 5.087
     - 4.008
     - 0.1875/24.71p
     - 0.2461/35.42p
   * - sg13g2_ebufn_2
     - max
     - 2620
     - 4.271
     - 3.640
     - 5.478
     - 3.956
     - 0.4800/18.61p
     - 0.5636/20.34p

sg13g2_mux2_1 has the output stage of sg13g2_inv_1, so its R_fixture and
C_comp are the same to three figures, while its slower internal stages give a
falling ramp of 73 ps at typ and 115 ps at min.

7 IBIS playback on the check set
================================

Every IBIS-style method plays back one die model in ngspice 45, not in a
board simulator. The current into the pin is a(t) I_low(V) + b(t) I_high(V)
+ I_clamp(V), with C_comp from the pin to ground. The tables enter as
``pwl()`` functions inside B sources, which interpolate linearly and carry the
end slopes beyond the last rows, and a(t) and b(t) are PWL voltage sources.
The model is read back from the study point's own file
(``build/ibis/tt_25C/CELL.ibs`` for typ), and a point without its own file
is refused. The methods differ only in a(t) and b(t), as the following table
shows.

.. list-table::
   :header-rows: 1

   * - Method
     - a(t) and b(t)
   * - ramp
     - Straight from one state to the other over dt/0.6, where dt is the
       20% to 80% time of [Ramp].
   * - smoothed_ramp
     - The same slope between parabolic corners over its first and last 10%,
       so that its 20% to 80% time is still dt.
   * - single_waveform
     - b = 1 - a, solved on a 1 ps grid from the waveform whose fixture
       opposes the edge (rising into R_fixture to ground, falling into
       R_fixture to VDD), with C_comp de-embedded.
   * - single_waveform_other_fixture
     - As single_waveform, from the other fixture's waveform.
   * - dual_waveform
     - a and b solved independently from both waveforms of the edge. Where
       the 2 by 2 system's condition number passes 1e6, the previous values
       are held and counted.

Both ramps start where their own 50% crossing into the fixture meets that of
the fixture waveform, found by one playback into the fixture. No point was
held by either solver on the check set. The check set is sg13g2_inv_1 and
sg13g2_buf_8 at typ, each on one load of every class that no fit saw: 0.44
C_max, a pi load of 0.1 C_max, R_fixture and 0.3 C_max, and R_fixture to
VDD/2. The same loads are run on the transistor netlist with the fixture's
input ramp. Delay runs from the input's 50% crossing to 50% of the output's
actual swing, and slew from 20% to 80% of it. Errors are model minus
transistor.

``tandem-wave study --record`` (run *190a6d0*) wrote the 60 cases to
``reports/findings.csv``. The table below gives, for each method, the share
of its 24 delay and slew figures within 5% of the transistor netlist, and
per load class the delay error of largest magnitude with its share and the
slew error of largest magnitude, over both cells and edges.

.. list-table::
   :header-rows: 1

   * - Method
     - Within 5%
     - 0.44 C_max: delay / slew
     - Pi: delay / slew
     - R_fixture to VDD/2: delay / slew
   * - ramp
     - 58%
     - -15.8 ps (-3.8%) / -1.3%
     - -13.2 ps (-6.2%) / -2.3%
     - +34.9 ps / -51.2%
   * - smoothed_ramp
     - 58%
     - -15.7 ps (-3.8%) / -1.3%
     - -13.1 ps (-6.2%) / -2.3%
     - +34.9 ps / -51.2%
   * - single_waveform
     - 67%
     - -12.2 ps (-2.9%) / -1.2%
     - -8.2 ps (-3.6%) / -1.6%
     - +32.4 ps / -53.9%
   * - single_waveform_other_fixture
     - 33%
     - -70.0 ps (-16.8%) / -0.9%
     - -61.8 ps (-27.3%) / -1.7%
     - -31.2 ps / -41.2%
   * - dual_waveform
     - 79%
     - -2.3 ps (-0.6%) / -1.2%
     - -1.8 ps (-0.7%) / -1.7%
     - +2.4 ps / -9.7%

The dual waveform is the only method within 3 ps of the transistor netlist
on every capacitive and pi case. The ramps lose the cell's own edge shape,
and the corners change almost nothing on these loads. The resistor to mid-rail
is the hardest load for every method. Into it sg13g2_inv_1 switches while its
input is still crossing the inverter's threshold, so its rising delay is only
0.76 ps on the transistor netlist, and percent errors of delay are not given
for that class. Every method but the dual waveform gives that load a slew
20% to 54% shorter than the transistor netlist, and the dual waveform lies
within 10%. These are findings on two cells at one point, and they gate
nothing. The study over all six cells, the nine points and the nine loads is
given in section 9.

CI replays the check set on every landing (``make study``) and compares each
delay and slew error with the record, within 0.5 ps or 1% of the transistor
delay, whichever is larger. The check states no accuracy. It detects a change
in what the methods produce. Two faults are planted in ``ibis/solve.py``. With
the ground-load and VDD-load waveforms swapped in the dual solve, a and b of
sg13g2_inv_1 come out between -3.1 and -1.5, and every one of the 12 dual-waveform playbacks
fails to converge, which is recorded as a miss of that case. With C_comp
doubled in de-embedding only, 40 figures leave their bound. Both were tried
in a copy of the tree of run *190a6d0* before they went into
``signoff/tandem_wave.toml``.

8 Speed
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
   * - sg13g2_inv_1 at ss, 15 by 15 grid of *f945e5f*
     - 0.185 core-s per grid point (41.7 s for 225 points)
     - at most 0.3
     - *0e7c883*, three runs on a quiet machine
   * - sg13g2_inv_1 at ss, 15 by 14 grid of *b7885a1*, same code
     - 0.206 core-s per grid point (43.4 s for 210 points)
     - at most 0.3
     - *0e7c883*, two runs
   * - sg13g2_inv_1 at ss, 15 by 14 grid
     - 0.098 core-s per grid point (20.6 s for 210 points)
     - at most 0.3
     - *1f5db6c*, three runs
   * - sg13g2_buf_8 at ss, 11 by 14 grid of *f945e5f*
     - 0.339 core-s per grid point (52.3 s for 154 points)
     - at most 0.3
     - *0e7c883*, three runs beside ``.ci/run`` on two other cores
   * - sg13g2_buf_8 at ss, 12 by 11 grid
     - 0.178 core-s per grid point (23.6 s for 132 points)
     - at most 0.3
     - *1f5db6c*, three runs
   * - sg13g2_mux2_1 at ss, A0 and S on the kit's 7 by 7 grid, two side states
       each, so four edge runs a grid point
     - 1.47 and 1.53 core-s per grid point (71.8 s and 75.2 s for 49 points,
       0.37 and 0.38 s an edge run)
     - at most 0.3
     - *0e7c883* with the benchmark reading the kit for a cell not built,
       three runs each beside ``.ci/run``
   * - ``make run`` on 4 cores (``taskset -c 4-7``, no ``JOBS``, so the pool took
       4 workers), from a fresh clone with an empty HOME, its steps timed one
       by one
     - 7,134 s, 1 h 59 min (install 82 s, refinement and library 6,908 s,
       IBIS files 48 s, study record 14 s); peak resident set 243 MB; 16.3 MB
       under ``build/``, of it 12 run folders holding their ``.spiceinit``
       alone (11.5 kB); indices and findings byte for byte the committed ones
     -
     - *88c60c9*, one run beside ``.ci/run`` on two other cores
   * - Refinement within that ``make run``, 4 workers
     - 16,665 core-s of CPU in 6,908 s, so the 4 cores were 60% busy and 40%
       idle
     -
     - *88c60c9*, the same run
   * - ``tandem-wave lib --refine`` with the playback judging every probe
       point, both cells at three corners, 5 workers
     - 73 minutes (refinement, then the library)
     -
     - sources of *f945e5f* before the gate printed the own capacitance,
       one run beside other work on the remaining cores
   * - ``tandem-wave lib --refine``, both cells at three corners, one process a
       corner with 2 workers, every probe judged by the playback, points kept
       from round to round
     - 36 minutes (refinement, then the library)
     -
     - *f58ecb2*, beside three runs of sg13g2_xnor2_1 on the same 8 cores for
       its first 16 minutes
   * - ``tandem-wave lib --refine`` of sg13g2_xnor2_1, pin A, two side states,
       one process a corner with 2 workers
     - 11 minutes for the first two rounds at each corner (12 by 9, 11 by 9
       and 12 by 8 after them); stopped there, so its whole time is not
       measured
     -
     - *f58ecb2* with the cell marked built in a copy, beside the run above
   * - ``tandem-wave ibis``, six cells at nine points, 8 cores
     - 42 s
     -
     - *490664d*, one run
   * - ``.ci/run`` on 2 cores (taskset -c 0,1), empty HOME, fresh clone
     - 763 s (unit tests 81 s, unseen points and timed paths 70 s, IBIS files
       75 s, study reproduction 22 s, signoff's four faults 242 s)
     - at most 45 minutes
     - *11f6eab*, one run
   * - ``.ci/run`` on 2 cores (taskset -c 0,1), empty HOME, fresh clone
     - 1022 s for ``make test`` (unit tests 113 s, the gates 169 s, IBIS files
       55 s, signoff's four faults 396 s), 17 minutes in all
     - at most 45 minutes
     - *0e7c883*, one run beside the benchmarks on four other cores
   * - ``.ci/run`` on 2 cores (taskset -c 0,1), empty HOME, fresh clone
     - 738 s for ``make test`` (unit tests 70 s, the gates 111 s, IBIS files
       56 s, signoff's four faults 278 s), 12 minutes 18 s in all
     - at most 45 minutes
     - *db71205*, one run beside three refinement runs on the other six cores
   * - ``tandem-wave lib --refine`` of both cells, one process a corner with 2
       workers each on 6 cores
     - 56, 58 and 43 minutes (tt, ss, ff); 86%, 86% and 85% of the two cores
       busy
     -
     - *677fde8*, three runs, the machine's other two cores idle
   * - ``.ci/run`` on 2 cores (taskset -c 0,1), empty HOME, fresh clone
     - 1,233 s (unit tests 223 s, arc runs 276 s, the gates 139 s, IBIS files
       87 s, study reproduction 21 s, signoff's four faults 350 s), 20 minutes
       33 s in all
     - at most 45 minutes
     - *f6cfb4a*, one run beside ``make run`` on four other cores and probes
       on the remaining two
   * - ``.ci/run`` on 2 cores (taskset -c 0,1), empty HOME, fresh clone
     - 1,230 s (937 unit tests 201 s, arc runs 292 s, the gates 135 s, of it
       the unseen-points gate with OpenSTA's calculators 125 s for 144 cases,
       IBIS files 87 s, study reproduction 23 s, signoff's four faults 352 s),
       20 minutes 30 s in all; 19.6 MB under ``build/``
     - at most 45 minutes
     - *677fde8*, one run beside ``make run`` on four other cores
   * - ``.ci/run`` on 2 cores (taskset -c 0,1), empty HOME, fresh clone
     - 864 s for ``make test`` (1,202 unit tests 227 s, the gates 69 s, IBIS
       files 84 s, study reproduction 17 s, signoff's four faults 119 s);
       19.4 MB under ``build/``
     - at most 45 minutes
     - *594b34b*, one run beside benchmarks of one pinned core each on the
       other six cores

The ``.ci/run`` time grew from 157 s with the IBIS files, the study's check
set and its two faults, the CCS playback and the calculators on the pi loads.
The core-seconds per grid point of sg13g2_inv_1 doubled between the runs of
*1f5db6c* and *0e7c883* on the same indices. The code of *1f5db6c*, run again
on the machine of *0e7c883*, takes 41.7 core-s for its 210 points (0.199
core-s per grid point, one run), so that machine is about twice as slow, and
the code did not change the figure. In a profile of sg13g2_mux2_1/A0 at ss
with one worker, ngspice took 67 of 71 s and the measurements 3.5 s. The three multi-input cells hold 30 edge tables a
corner. At 0.37 s an edge run, they add about 27 core-minutes to CI on the
kit's 7 by 7 grids and about 125 core-minutes on refined grids of 15 by 15,
which would take ``.ci/run`` on 2 cores well past 45 minutes.
``.ci/run`` on 2 cores was also timed on *490664d* (534 s) and *40e4a04*
(627 s), while other runs shared the machine's remaining cores.

Each worker of the pool takes a run folder from a list of free ones and hands
it back, emptied but for its ``.spiceinit``, once its task has stored its
results, so a build holds at most one folder a worker for each of its four
pools (``build/runs``, ``build/gates/runs``, ``build/ibis/runs`` and
``build/study/runs``). A task that fails keeps its folder as it was, because
its error names it, and the next task takes a new one. Without ``--jobs`` the
pool takes the cores the process may use (``os.sched_getaffinity``), so
``taskset`` or a CI runner's limit sets the worker count. Refinement kept 4
workers 60% busy in ``make run`` and 2 workers of a process 85% to 86% busy in
the runs of one process a corner. The pool waits at the end of every map for
its slowest task, and each round holds seven maps (the grid, the three probe
sets and their three playbacks), so the more workers wait on one map's last
task, the more of them stand idle; how much of the idle time each map holds was
not measured.

Before the runs below, the gate of *677fde8* cost 1.73 core-s a case, an edge
run cost 0.24 core-s on the two built cells and 0.38 core-s on the
multi-input cells, and each CCS fault reran the whole gate, so six cells were
forecast at about 150 minutes of ``.ci/run`` on 2 cores.

8.1 Arc runs
------------

A deck loads the models and the cell once and runs up to 64 points, each
changed from the last by ``alter`` on the load capacitor, the input source's
corners, the side inputs and the two sources that set the settle flag, with
no ``reset``. On sg13g2_inv_1 at ss the 450 points of the 15 by 15 grid gave
the same delays and slews to the last digit with and without the reset (a probe
while *5026ea0* was made, at the old step). The
input ramp is written with 10 equal segments, because ngspice places a time
point at every corner of a pwl source, so the input edge is resolved whatever
the maximum step.

The maximum step is the output slew over 60, held between 0.2 ps and 50 ps,
and no longer than the delay over 30 where the delay is shorter than half the
slew, down to 50 ps of delay (the span whose 0.1% is the sample's 0.05 ps
floor). The lightest and the heaviest load of each slew row run first from the
input ramp's time, and again where their measured slew and delay ask for a
finer step. The heaviest load of a row whose input ramp asks for a step under
12.5 ps (a quarter of the largest step) first runs once at 50 ps without its
vectors, and its measured slew and delay over 1.25 set its first step where
that is coarser than the ramp's. Before, such a point ran at the ramp's step,
and since a run finer than the rule asks is never run again, its result stood:
on sg13g2_mux2_1 S at ss the runs of the fastest row (18.6 ps) averaged 1,833
time points against 373 with the coarse run (one process, kit grid, sources
of *d0123ce* and of *a300a22*). The estimate only moves the cost, because
the step it sets is checked against the measured figures as any other, and a
coarse run that cannot be measured leaves the ramp's step. The loads between them start from the straight line between those
two slews in load, divided by 1.25, because on sg13g2_inv_1 at ss that line
lies up to 20% above and 36% below the measured slews. A point whose measured
figures still ask for a finer step runs again at it. A run stops once the
output is within 0.1% of the swing of its final rail after the input ramp has
ended, which is the last level that a measurement reads (the end of the CCS
vector). A run whose output crosses a measured level again after passing it
runs again at half its step, at most four times, and then stops the build, as
a CCS charge miss does.

Right after a corner of the input ramp ngspice can take steps far below the
resolution that ``wrdata`` prints, so several rows print one time. A transient
read keeps the last of them, and a time that runs back is an error. Before
*24d0ba5* such rows stopped a CCS vector as time that does not rise, which
showed at 60 steps an edge on sg13g2_inv_1 at tt (38.1 ps, 1 fF, four rows at
21.5875 ps), while no run of the two built cells at 40 steps met it.

The fixed 5 ps step did not resolve a fast input. Against runs of every point
at a 1 ps maximum step, the tables of the old rule missed 0.1% or 0.05 ps at
79 of the 450 points of sg13g2_inv_1 at ss, by up to 5.1 times the bound
(fastest slew, 23 fF). A step of the shorter of the input ramp and the output
slew over 25 still missed by up to 1.8 times the bound, over 40 it used 0.7 of
it. The rule above missed at none of the 450 points (probes while *5026ea0*
was made), nor at any of the 98 points of the kit grid of sg13g2_buf_8 at tt
or of sg13g2_inv_1 at ff against 1 ps runs of the same points (probes on *dff7c37*).

The rule of *5026ea0*, 40 steps an edge and a 40-segment ramp, did not hold
for the multi-input cells. In a trial with sg13g2_a21oi_2 marked built in a
copy of *dff7c37*, the sample below stopped the build at pin B1, state
A1&!A2, at tt, the slowest slew and 1 fF: 116.34 ps against 116.15 ps, 0.16%.
At 60 steps an edge that trial passed, but ``tandem-wave lib`` stopped on
sg13g2_buf_8 at tt with ngspice's "Timestep too small" at the third corner of
the 40-segment ramp (11 of 60 outer-load runs), which 20, 10 or one segment
avoided. With 10 segments and 60 steps an edge, a trial of the five cells
on the sources of *f194336* with the multi-input cells marked built stopped
twice more. On sg13g2_mux2_1 S at ss (640.8 ps, 1 fF, a 17.8 ps first step)
the output crossed 99.9% of its swing again 1.8 ps after passing it, at a
corner of the ramp, while the same point ran at 8, 4 or 1 ps with a monotonic
tail, so such a run now goes again at half the step. On sg13g2_a21oi_2 B1 at
ff (state A1&!A2, 2.507 ns, 1 fF) the delay was 76.73 ps at the rule's 4.2 ps
step against 76.80 ps at 1 ps and 76.81 ps at 0.25 ps, while the slew of
249.7 ps was resolved, so the step now also follows a short delay. The
following table sets the adopted rule against runs of every point at 1 ps or
half the point's own step (``benchmarks/step_rule.py``, one worker on one
pinned core a pin, CCS charge counted from the start of the run as the sample
counts it). The points, worst shares and the first column of core-seconds
come from the sources of *a300a22*, which hold the coarse first run of a fast
row's heaviest load, on the indices that its refinement committed (run
2026-12-21 beside the refinement runs on other cores); the next column is the
same rule without the coarse run, on the sources of *f194336* and the indices
committed then.

.. list-table::
   :header-rows: 1

   * - Pin
     - Grid, states
     - Points, both edges
     - Worst share of the bound
     - Core-s of the rule, *a300a22*
     - Core-s of the rule, *f194336*
     - Core-s at 40 steps and 40 segments
   * - sg13g2_inv_1 A at ss
     - committed 15 by 15, 1
     - 450
     - 0.30 (slew, 1885 ps, 1 fF)
     - 27.6
     - 37.9
     - 28.1
   * - sg13g2_buf_8 A at tt
     - committed 15 by 12, 1
     - 360
     - 0.41 (delay, 1885 ps, 2400 fF)
     - 65.5
     - 81.6
     - 63.5
   * - sg13g2_a21oi_2 B1 at tt
     - kit 7 by 7, 3
     - 294
     - 0.56 (delay, A1&!A2, 1263 ps, 1 fF)
     - 34.6
     - 41.4
     - 51.2
   * - sg13g2_a21oi_2 B1 at ff
     - kit 7 by 7, 3
     - 294
     - 0.56 (delay, A1&!A2, 640.8 ps, 1 fF)
     - 44.4
     - 51.4
     - not run
   * - sg13g2_mux2_1 S at ss
     - kit 7 by 7, 2
     - 196
     - 0.78 (delay, A0&!A1, 1263 ps, 300 fF)
     - 56.6
     - 78.0
     - 75.5
   * - sg13g2_xnor2_1 B at ff
     - kit 7 by 7, 2
     - 196
     - 0.38 (CCS charge, A, 18.6 ps, 108 fF)
     - 48.2
     - 51.5
     - 58.2

No point of the six pins passed its bound, on either set of sources. The
last column is the rule of *5026ea0* on the sources of *affd3d6*, one pass a
pin in the same hour as the *f194336* column, and all three columns ran beside
other work on the machine, so their ratios hold to about 10%; the timed pairs
below are the measure of the coarse run's gain. Against the same 1 ps runs the
rule of *5026ea0* missed three points, two of sg13g2_a21oi_2 B1 at tt (1.62
times the bound) and one of sg13g2_buf_8 at tt, whose CCS charge at 951.9 ps
and 1 fF counted from the vector's own start moved with the step as the start
above does.

The coarse first run was timed as whole processes, ``benchmarks/grid_point.py``
on the kit's 7 by 7 grid of each pin, the sources of *a300a22* and of
*d0123ce* in turn, three of each on one pinned core (2026-12-21, beside other
work on the other cores). The medians of core-seconds an edge run, as the
benchmark prints them, and of the whole process's CPU time were:

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge run, *a300a22* (core-s)
     - Edge run, *d0123ce* (core-s)
     - Whole process, ratio of the pairs' CPU time (median)
   * - sg13g2_mux2_1 S at ss
     - 0.325
     - 0.406
     - 0.86
   * - sg13g2_buf_8 A at tt
     - 0.149
     - 0.185
     - 0.83
   * - sg13g2_inv_1 A at ss
     - 0.088
     - 0.094
     - 0.96

Why sg13g2_inv_1 gains least was not taken apart.

Two other ways to spend fewer time points were tried and not taken. ngspice
sets no step from the truncation error of these decks at the default
``chgtol`` (1e-14 C is far above the charge of a femtofarad load), so the
maximum step alone sets the time points: with a 20 ps maximum step and trtol
from 0.15 down to 0.02, at reltol 1e-3 or 1e-4, sg13g2_mux2_1 S at ss
(2507 ps, 1 fF) ran 254 to 278 points and missed its slew by 2% to 3.3%
(probes on the sources of *d0123ce*). With ``chgtol`` at 1e-20 the truncation
error does set the step, and the points whose edge is far shorter than their
input ramp were run so, at the ramp's step and trtol 0.005; one such point
took 1.68 core-s against 2.72 within the sample's bound, but whole pins cost
more (sg13g2_a21oi_2 B1 at tt 46.3 core-s against 34.6, sg13g2_inv_1 A at ss
29.5 against 27.6 with its worst point at 0.81 of the sample's bound against
0.30; single runs beside other work); where the cost went was not taken apart (probes on the sources of
*2b34ad4*).

Every ``tandem-wave lib`` runs the four corners and the centre of each table
again, both input edges, at a maximum step of 1 ps or half the point's own
step where that is finer, and each delay, slew and CCS charge (the raw current
integrated from the start of the run to the end of the vector) must agree
within 0.1% or 0.05 ps. A point that misses stops the build. The charge runs
from the start of the run because the vector's own start can move by hundreds
of ps without any fault of the step. Where the current that the input edge
couples onto the output lies near 0.5% of the peak, the vector opens either
before it or after it (sg13g2_a21oi_2 A2 at ff, 329.4 ps, 129.6 fF: at
22.8 ps at steps of 2.5 ps and more, at 270.6 ps at 2 ps and less, 0.14% of
the vector's charge). On the five-cell trial of *f194336* the worst sampled
figure used 81% of its bound (sg13g2_xnor2_1 A at ss), and the sample took
2 to 17 s a table on 6 workers.

The following table gives the core-seconds an edge run of the switching pin
of each cell at ss, from ``benchmarks/grid_point.py`` with one worker, on the
committed grid of the built cells and on the kit's 7 by 7 grid of the others,
beside the code of *98b3160* in the same session. Each figure is the median of
three runs, run in turn with the old code on one pinned core, and the ratio is
the median of the whole-process CPU time, new over old, pair by pair.

.. list-table::
   :header-rows: 1

   * - Pin at ss
     - Grid, states
     - Core-s an edge run
     - *98b3160*
     - Ratio
   * - sg13g2_inv_1 A
     - 15 by 15, 1
     - 0.064
     - 0.118
     - 0.57
   * - sg13g2_buf_8 A
     - 15 by 12, 1
     - 0.114
     - 0.175
     - 0.76
   * - sg13g2_a21oi_2 B1
     - 7 by 7, 3
     - 0.140
     - 0.230
     - 0.66
   * - sg13g2_mux2_1 A0
     - 7 by 7, 2
     - 0.287
     - 0.347
     - 0.90
   * - sg13g2_mux2_1 S
     - 7 by 7, 2
     - 0.341
     - 0.382
     - 0.82
   * - sg13g2_xnor2_1 A
     - 7 by 7, 2
     - 0.224
     - 0.374
     - 0.65
   * - sg13g2_ebufn_2 A
     - 7 by 7, 1
     - 0.212
     - 0.326
     - 0.71

The average over the six switching pins is 0.174 core-s an edge run, against
the budget's 0.08, so the figure stands in ``signoff/pending`` with the rows
of the cells it concerns. The multi-input cells gain least, because their
output stage sharpens a slow input into a fast edge. On sg13g2_mux2_1 S at the
slowest slew the output edge is about 35 ps long while the run must cover the
whole 4.2 ns input ramp, whose charge the pin capacitance and the energy
read, so a run at 0.9 ps holds up to 8,800 time points (profile on the
sources of *5026ea0*, median 394 a run). Fine time points around the predicted
output edge alone, with a 50 ps step elsewhere, took 20% less time but missed
the 1 ps runs by up to 4.9 times the bound in slew, so they were not taken.

The profile below counts the runs and time points of one pin on the kit's 7 by
7 grid at ss, one worker, with the ngspice time of each deck (sources of
*5026ea0*, and of *98b3160* for the last row). The window of a run ends at the
later of the input ramp's end and the output's settling, so a slow input holds
a run open long after a buffered output has switched.

.. list-table::
   :header-rows: 1

   * - Pin at ss
     - Runs (edge runs and reruns)
     - Time points a run, mean
     - ms a time point
     - ngspice (s)
   * - sg13g2_inv_1 A
     - 116
     - 531
     - 0.115
     - 7.1
   * - sg13g2_buf_8 A
     - 116
     - 627
     - 0.168
     - 12.2
   * - sg13g2_mux2_1 S
     - 237
     - 683
     - 0.447
     - 72.3
   * - sg13g2_mux2_1 S, *98b3160*
     - 224
     - 654
     - 0.570
     - 83.4

The reset was priced apart: 24 runs of one point of sg13g2_mux2_1 S (100 ps,
10 fF, 2 ps step) after a first one took 5.5 s in one deck both with the old
deck's ``alterparam`` and ``reset`` and with the new deck's ``alter``, so on
these decks the reset costs too little to measure and the gain comes from the
step and the window.

8.2 Gate cases
--------------

A gate case is one unseen-points case and output edge, with its direct
transistor run, its CCS playback and its share of the OpenSTA runs. The
following table gives the unseen-points stage with OpenSTA's calculators on
2 cells at 3 corners (144 cases), one core, before and after the changes of
*2ebd1f1*, as the mean of three and of two runs.

.. list-table::
   :header-rows: 1

   * - Step
     - Before (s)
     - After (s)
   * - Direct transistor runs, 12 decks
     - 17.9
     - 17.3
   * - OpenSTA for the gate, 6 runs
     - 0.9
     - 1.0
   * - I(V, t) surfaces, 24
     - 39.4
     - 10.2
   * - Playback runs in ngspice, 144
     - 84.6
     - 50.0
   * - Reading the library's vectors
     - 5.7
     - 3.0
   * - OpenSTA's calculators and the region recomputation
     - 10.4
     - 9.2
   * - Unseen-points stage
     - 158.2 (1.10 core-s a case)
     - 91.7 (0.64 core-s a case)

The surfaces now reuse the library's vectors, the driver's own capacitance and
its static curves once an arc, fit every time row at once, and write no row
or column that equals the two on each side of it. A playback stops once the
driver is static and the pin has passed its last threshold. The direct runs
change their loads by ``alter``. No gate figure moved by more than 0.001 ps,
and every row kept its pass or miss. The whole ``tandem-wave gates`` command,
with the read-back, the timed paths and Yosys, came to 0.72 core-s a case.
Most of a playback run is ngspice reading the table file, which it reads anew
at every ``tran``, and most of a direct run on a pi load is the far node
settling at 5 ps steps after the pin has crossed.

Each CCS fault now replays three named cases of the cell and corner it
touches (two lumped loads and a pi load, listed in
``tests/cases/replay_*.txt``), which the clean candidate library passes. A
replay took 13 s and 16 s on 2 cores, against about 135 s for the whole gate.
signoff's model checks on the candidate libraries run only when
``signoff/pending`` holds an ``arc:`` row.

8.3 Budget and forecast
-----------------------

The budget holds ``.ci/run`` on 2 cores to 90 core-minutes. The following
table sets each line of it beside ``make test`` of *3322d73* on 2 cores
(``.ci/run``, fresh clone, empty HOME, two cells at three corners) and beside
the forecast for six cells. The forecast takes the core-seconds an edge run of
section 8.1 at every corner, times 1.33, which is what the arc runs of the
two built cells cost in that ``.ci/run`` over their benchmark figures (the
workers of a pin wait on one another at the end of each map, and the
measurements share one Python process). It takes grids of 15 by 14 for the 18
related-pin states not refined yet, three states for sg13g2_ebufn_2 with one
run an edge, and the gate's rate of that ``.ci/run`` for 24 cases a state and
corner.

.. list-table::
   :header-rows: 1

   * - Work in CI
     - Budget (core-min)
     - *3322d73*, 2 cells (s)
     - Six cells (count)
     - Forecast (min on 2 cores)
   * - Installation and unit tests
     - 6
     - 168 (unit tests alone, the installation not timed apart)
     -
     - 4.2
   * - Arc runs, with receiver and pin capacitance, leakage and energy
     - 36
     - 137 (2,400 edge runs)
     - 25,080 edge runs
     - 59.7
   * - Corners and centre again at a 1 ps step
     -
     - 15 (60 edge runs)
     - 600 edge runs
     - 6.2
   * - Unseen-points gate, timed paths, read-back, Yosys
     - 20
     - 63 (144 cases)
     - 1,440 cases
     - 10.5
   * - IBIS tables and files, the study check set
     - 5
     - 86
     -
     - 1.4
   * - signoff run, whole, less its faults
     - 15
     - about 15
     -
     - 0.8
   * - Four planted faults, each on its fixed cases
     - 4
     - 93
     -
     - 1.6
   * - signoff's model checks on the candidate libraries
     - 4
     - not run, no arc left out
     -
     - 0
   * - Total
     - 90
     - 672 s of ``make test``, 11 min 12 s
     -
     - 84

The gate case meets its budget at 0.64 core-s (0.87 in ``.ci/run``, with the
read-back, timed paths and Yosys), and the faults fit theirs. The edge run
does not. The six switching pins average 0.174 core-s against 0.08, and the
arc runs of the four cells not built yet would take about 57 minutes of
``.ci/run`` on their own. The forecast of 84 minutes stands in ``signoff/pending`` with the
rows of the four cells not built yet, and it is also past the 60-minute limit
of CI, so those cells cannot join CI on the committed code without a cheaper
edge run or fewer edge runs a table. The ``make test`` of *3322d73* failed
at its end only because the committed Liberty sample still held the tables of
the old step, which *bc4ed57* replaced.

The coarse first run of a fast row's heaviest load (section 8.1, *a300a22*)
cut the edge run to 0.80 of its time on sg13g2_mux2_1 S at ss and on
sg13g2_buf_8 A at tt, and to 0.94 on sg13g2_inv_1 A at ss, in timed pairs on
the kit's grids. Were every pin to gain as sg13g2_mux2_1 S did, the arc runs
of the forecast above would fall by about 12 minutes, and the forecast for
six cells to about 72 minutes, still past both the 45 minutes of the budget
and the 60-minute limit of CI. Three runs of each switching pin at ss on
these sources, while all eight cores were busy, gave medians of 0.073 to 0.345
core-s an edge run, too loaded a machine to set beside the table of section
8.1, so that table was not rewritten.

A trial on the sources of *f194336*, with sg13g2_a21oi_2, sg13g2_mux2_1 and
sg13g2_xnor2_1 marked built and their rows taken out of the pending list in a
copy, measured what the kit's 7 by 7 grids give. ``tandem-wave lib`` of the
five cells at three corners took 14 min 31 s on 6 workers (``taskset -c
2-7``) and 41 core-minutes, about 36 of them for the three new cells, and
``tandem-wave gates`` took 280 s and 16.7 core-minutes. Those grids are far
too coarse for the new cells. Every arc of the three cells at every corner
missed the unseen-points gate (24 of 24, worst 248% in slew through OpenSTA,
sg13g2_xnor2_1 A at ff, 2.86 fF, 1587 ps), while sg13g2_inv_1 and
sg13g2_buf_8 passed on their refined grids. signoff's check between grid
points missed 11 of its tables, all of the new cells (worst -16.2% in delay,
sg13g2_a21oi_2 B1 at ff), and refinement measured the kit grids of the eight
pins at tt at 11.0 to 14.5 times its bound (``tandem-wave lib --refine
--rounds 0`` on *f194336*, 2 workers). Refined grids of about 15 by 12 hold 3.7 times the
points, which puts the arc runs of the three cells alone near 67 minutes of
``.ci/run`` on 2 cores, past its 60-minute limit, so the cells stay out of
this release and their rows in ``signoff/pending`` give these figures.

``make run`` on 8 cores (``taskset -c 0-7``), from a fresh clone of *30a7e96*
with an empty HOME, took 20 min 22 s with a peak resident set of 279 MB and
left 34 MB under ``build/``, within the 30 minutes that the budget gives it
on 8 cores. Of that, the whole study took 572 s and the C_comp sweep 396 s
(sections 9 and 10). The check set's findings it recorded were byte for byte
the committed ones. On *3322d73*, before the whole study, the same target
took 264 s on 4 cores.

Refinement runs apart from CI, by ``make refine``. Its forecast for six cells
comes from a profile of the refinement of sg13g2_mux2_1 S at ss (two side
states, 2 workers on 2 cores, sources of *5026ea0*, which hold the new arc
runs but not yet the faster surfaces and playback of *2ebd1f1*). It took
3,243 s for four rounds and ended at 15 by 11 with 8 centres above the bound,
worst 2.37 times. It ran 3,476 edge runs (901 s of run time), 716 surfaces
(1,363 s) and 6,200 playbacks (4,039 s), so the playback, not the cell, set
its time. At the surface and playback rates of *2ebd1f1* (section 8.2) the
same counts come to about 3,600 core-s, or 1,800 core-s a state and corner.
The 18 states not refined yet, at three corners, then take about 27
core-hours, and the two built cells 2.5 more (the run of *bc4ed57* in section
2, 26, 27 and 22 minutes on 2 cores a corner), so
``make refine`` for six cells is forecast at about 30 core-hours, some 4 hours
on 8 cores. The forecast takes every new state at the cost of a state of
sg13g2_mux2_1 S, which overstates the cheaper cells in their edge runs, a
quarter of the time.

The same refinement on the sources of *1f79e58* (the claims of design review
P7 and the coarse first run; 4 workers on 4 cores, beside ``.ci/run`` on two
others) took 19 min 14 s and 3,552 core-s, and ended again at 15 by 11 with 8
centres above the bound, worst 2.41 times, all by the playback. After its
third round it stood at 15 by 10 with 5 centres at 1.34 times; which of the
fourth round's points moved which centre was not traced. On this one pin a
multi-input cell's refined grid comes to 15 by 11 and does not meet the
bound, so such a cell would bring tables of its own to ``playback:ccs``.

Four more multi-input pins were refined at ss on the sources of *4b94c9f*, one
process a pin with 2 workers, beside each other on the 8 cores. The worst
centre of each is the playback's.

.. list-table::
   :header-rows: 1

   * - Pin at ss
     - States
     - Slews by loads
     - Centres missing
     - Worst
     - Wall time, core-s
   * - sg13g2_a21oi_2 A1
     - 1
     - 15 by 15
     - 0
     - 0.95
     - 18 min 5 s, 1,990
   * - sg13g2_a21oi_2 B1
     - 3
     - 15 by 15
     - 14
     - 2.01
     - 51 min 33 s, 5,818
   * - sg13g2_mux2_1 A0
     - 2
     - 15 by 11
     - 8
     - 2.04
     - 31 min 35 s, 3,463
   * - sg13g2_xnor2_1 A
     - 2
     - 15 by 15
     - 4
     - 1.39
     - 39 min 23 s, 4,396

With sg13g2_mux2_1 S above, one of five pins meets the bound, and the refined
grids hold 165 to 225 points, 3.4 to 4.6 times the kit's 49. At these rates,
about 1,900 core-s a side state, the 15 states of the three cells at three
corners take some 24 core-hours of refinement, in line with the forecast
above of about 27 core-hours for the 18 states not refined yet.

9 The study
===========

The study plays four driver models back in ngspice on loads that no fit saw
and sets each beside a direct transistor run of the same cell, study point,
load and input ramp. It covers the six cells through their IBIS switching
input and side state, the nine study points (the three process and VDD pairs
at -40, 25 and 125 C), the nine loads of each cell (0.09, 0.44 and 0.72
C_max; pi loads of 0.1 C_max, 0.3, 1 or 3 R_fixture and 0.3 C_max; 0.5, 1 and
2 R_fixture to VDD/2) and both output edges. The IBIS-style methods are those
of section 7, each read from the point's own ``.ibs`` file. The CCS model is
the switching arc of each cell at the capture slew and the next slew index,
over the kit's load index, characterised at that point and written to
``build/study/POINT/ccs.lib``, then played back by the CCS playback of section
5 at the capture slew. A point without its own file is refused. Delay runs
from the input's 50% crossing to 50% of the output's actual swing, and slew
from 20% to 80% of it. ``tandem-wave study --whole`` (``make run``) writes
every case to ``reports/study.csv`` with the command and commit that made it,
and draws histograms of delay and slew error per method, one panel per
corner and per temperature, under ``build/study/plots/``. Four of them are
copied to ``reports/``.

The following table gives the share of delay and slew figures within 5% of
the transistor run, per method, over all cases and per corner and
temperature (``make run`` on a fresh clone of *30a7e96*, 5,832 cases, no
playback without a figure). Delays into the resistor to mid-rail are left out
of the shares, because the cell can switch there while its input still
crosses the threshold, so that delay can be under 1 ps.

.. list-table::
   :header-rows: 1

   * - Method
     - All
     - tt
     - ss
     - ff
     - -40 C
     - 25 C
     - 125 C
   * - ccs
     - 80.0%
     - 80.0%
     - 80.0%
     - 80.0%
     - 80.0%
     - 80.0%
     - 80.0%
   * - dual_waveform
     - 89.5%
     - 90.0%
     - 94.1%
     - 84.4%
     - 90.9%
     - 89.1%
     - 88.5%
   * - single_waveform
     - 77.8%
     - 78.5%
     - 79.8%
     - 75.2%
     - 77.0%
     - 77.8%
     - 78.7%
   * - ramp
     - 64.6%
     - 65.6%
     - 69.4%
     - 58.7%
     - 63.5%
     - 64.1%
     - 66.1%
   * - smoothed_ramp
     - 64.6%
     - 65.7%
     - 69.4%
     - 58.5%
     - 63.5%
     - 63.9%
     - 66.3%
   * - single_waveform_other_fixture
     - 46.5%
     - 45.2%
     - 47.4%
     - 46.9%
     - 45.6%
     - 46.7%
     - 47.2%

The load class decides more than the temperature, as the following table
shows for the same run. Each entry is the share within 5% and the worst error
in percent.

.. list-table::
   :header-rows: 1

   * - Method
     - Capacitance, delay
     - Capacitance, slew
     - Pi, delay
     - Pi, slew
     - Mid-rail, slew
   * - ccs
     - 100%, +0.3
     - 100%, +0.9
     - 100%, +1.6
     - 100%, +4.0
     - 0%, +780.0
   * - dual_waveform
     - 100%, +1.6
     - 99%, -5.5
     - 100%, -1.4
     - 100%, -4.6
     - 48%, +24.0
   * - single_waveform
     - 94%, -7.8
     - 100%, -5.3
     - 93%, -7.3
     - 100%, -4.5
     - 2%, -71.2
   * - ramp
     - 66%, -12.8
     - 94%, -9.9
     - 62%, -12.0
     - 95%, -9.8
     - 6%, -69.7
   * - smoothed_ramp
     - 66%, -12.7
     - 94%, -9.8
     - 62%, -11.9
     - 95%, -9.7
     - 6%, -69.7
   * - single_waveform_other_fixture
     - 28%, -60.3
     - 89%, -10.7
     - 10%, -53.4
     - 95%, -8.6
     - 10%, -66.2

On capacitive and RC loads the CCS model holds every figure within 5% at all
nine points, -40 C and 125 C included, and the dual waveform comes next. Into
the resistor to mid-rail the dual waveform is the only model that holds about
half of the slews (its delays there lie within 12.7 ps, median +1.0 ps), and
the CCS playback fails: every slew is off, up to +780% (sg13g2_ebufn_2 at
ff_m40C, 2 R_fixture, falling), and its delays run early by a median of
10.6 ps and up to 181.8 ps. The playback leaves its starting level before the
edge. Its rows before the input's start hold the starting state's static
curve, but the first sliced rows, from the input's start until the loads
leave the rail, see only loads at the rail with almost no current and join
them to the final rail's zero, so a pin held off the rail by the resistor
finds almost no current there (sg13g2_inv_1 at tt_25C, 1 R_fixture, rising:
4.7 to 8.3 uA against the 150 uA of the starting curve at 0.185 V, from
-79.5 to -18 ps). Two fills of those rows from the starting curve were tried
on the sources of *a3e5477* and not taken: over the whole sliced window they
moved the capacitive delays by up to 1.9 ps, and restricted to the rows
before any load leaves the rail they halved the mid-rail slews against the
transistor run. The CCS figures into the resistor to mid-rail therefore
measure this limit of the playback, not of the vectors.

Where the other methods fail follows the load class more than the cell, as
the following table gives for the figures past 5% (delays into the resistor
to mid-rail left out). Each histogram and plot of the study says in its title
that the models were played back in ngspice, not in a board simulator.

.. list-table::
   :header-rows: 1

   * - Method
     - Figures past 5%, by load class
     - Worst figure
   * - dual_waveform
     - 168 mid-rail slews, 2 capacitance slews
     - slew +24.0%, sg13g2_a21oi_2 at ff_125C, 2 R_fixture to mid-rail, rising
   * - single_waveform
     - 316 mid-rail slews, 22 pi delays, 20 capacitance delays, 1 capacitance slew
     - slew -71.2%, sg13g2_ebufn_2 at ss_m40C, 0.5 R_fixture to mid-rail, rising
   * - ramp and smoothed_ramp
     - 304 mid-rail slews, 124 pi delays, 111 capacitance delays, 19 capacitance
       slews
     - slew -69.7%, sg13g2_inv_1 at ss_m40C, 0.5 R_fixture to mid-rail, falling
   * - single_waveform_other_fixture
     - 290 mid-rail slews, 290 pi delays, 234 capacitance delays, 36 capacitance
       slews
     - slew -66.2%, sg13g2_mux2_1 at ss_m40C, 1 R_fixture to mid-rail, falling
   * - ccs
     - 324 mid-rail slews
     - slew +780.0%, sg13g2_ebufn_2 at ff_m40C, 2 R_fixture to mid-rail,
       falling

The ramps carry no shape of the driver's edge and miss most on delays into
capacitive and RC loads. The single waveform taken into the fixture that does
not oppose the edge misses on every class. Into the resistor to mid-rail the
pin swings only part of the way, and every method but the dual waveform
misses most of those slews. Beyond the CCS playback's, whose cause is given
above, the causes behind these counts were not measured case by case.

Reference documents temper the 5% aim. The reply in Re: Rising Waveform
Loading Effects (point 3) doubts that a fixed 5% match between a SPICE model
and a behavioural model can be reached for many devices, and no method here
kept every figure within 5%. The whole study took 572 s and 3,339 core-s of
``make run`` on 8 cores. Run again on a fresh clone of *b9c4e44*, whose plots
state the ngspice playback in their titles, it gave every figure of the
record unchanged in 793 s and 3,631 core-s on 6 cores (``taskset -c 2-7``,
one timed run of the whole process), and the committed record and plots are
those of that run.

10 C_comp sensitivity
=====================

IBIS: Issues with Interpolation (the section on de-embedding and its Point to
Remember) predicts that a model built with a wrong die capacitance still
reproduces the conditions it was measured under, because de-embedding folds
the error into a(t) and b(t), and grows wrong on loads away from them. The
sweep scales C_comp by 0.5, 0.8, 1.25 and 2 in both the de-embedding and the
playback of the single waveform (from the opposing fixture) and the dual
waveform, for the six cells at the typ, min and max columns, each read from
its point's own file, beside the unscaled model. The loads run from the
fixture outward, R_fixture to ground and to VDD with 0, 0.01, 0.03, 0.1 and
0.3 C_max beside the pin, and on through the nine study loads, both edges.

Each load is placed by the ratio of its time constant to the fixture's,
R_fixture times C_comp (unscaled). The following table defines the load's
time constant.

.. list-table::
   :header-rows: 1

   * - Load
     - Time constant
   * - R_fixture to a rail with C beside the pin
     - R_fixture (C_comp + C)
   * - Capacitance C
     - R_fixture (C_comp + C)
   * - Pi load C1, R, C2
     - R_fixture (C_comp + C1) + R C2
   * - R to VDD/2
     - R C_comp

A scaled case holds where its delay and slew lie within 1 percentage point
of the unscaled model's, as shares of the transistor figure. Delay is not
judged where the swing ends short of a rail (a resistor to mid-rail, or
R_fixture to the rail that the edge ends at), because the transistor delay
there can be under 1 ps or negative. The span of a scale is the range of the
ratio around the model's own fixture over which every load holds. The
figures below come from ``make run`` on a fresh clone of *30a7e96* (6,840
cases, none without figures, 396 s on 8 cores), whose summary is
``reports/ccomp_sensitivity.csv`` and whose plots are
``reports/ccomp_single_waveform.png`` and ``reports/ccomp_dual_waveform.png``
(drawn again on *b9c4e44* with the same figures, 470 s on 6 cores).

The first half of the prediction holds. At every scale each model reproduces
its own fixture: 36 of 36 single-waveform and 72 of 72 dual-waveform cases of
each scale lie within 1 point of the unscaled model (sg13g2_inv_1 at typ,
single waveform, falling into R_fixture to VDD: 50.88, 50.92 and 51.01 ps at
0.5, 1 and 2 times C_comp, against 50.91 ps on the transistors). A second
simulation of the fixture with the committed sample of sg13g2_inv_1 departs
from the fixture waveform by 0.10% to 0.12% of the swing at every scale,
against 5.7% when C_comp is doubled in the playback alone.

The second half holds only near the fixture. The following table gives, per
method and scale, the share of the other cases that hold in each band of the
ratio and the median of each cell column's worst shift.

.. list-table::
   :header-rows: 1

   * - Method, scale
     - Ratio 1, other loads
     - 1 to 10
     - 10 to 40
     - Above 40
     - Median worst shift (points)
   * - single, 0.5
     - 31%
     - 36%
     - 26%
     - 66%
     - 3.3
   * - single, 0.8
     - 79%
     - 63%
     - 71%
     - 95%
     - 1.3
   * - single, 1.25
     - 65%
     - 58%
     - 57%
     - 90%
     - 1.7
   * - single, 2
     - 32%
     - 18%
     - 5%
     - 21%
     - 6.9
   * - dual, 0.5
     - 47%
     - 10%
     - 20%
     - 71%
     - 5.6
   * - dual, 0.8
     - 67%
     - 45%
     - 70%
     - 94%
     - 2.4
   * - dual, 1.25
     - 61%
     - 43%
     - 55%
     - 89%
     - 3.0
   * - dual, 2
     - 14%
     - 4%
     - 1%
     - 22%
     - 11.9

The median span is the fixture's own ratio alone for every method and scale
(0.5 to 1 for the dual waveform at 0.8 and 1.25), and no span at 0.5 or 2
reaches past a ratio of 1. The error does not grow steadily with the ratio.
It peaks between ratios of 2 and 40 (2 R_fixture to mid-rail, R_fixture with
0.01 to 0.1 C_max, 0.09 C_max), where C_comp is still a large share of the
pin's capacitance, and falls back under 1 point on most loads above 40, where
the load swamps it (sg13g2_inv_1 at typ, single waveform at twice C_comp,
rising: 0.09 C_max at a ratio of 16 moves the slew by 5.3 points, 0.72 C_max
at 121 by 0.6). The pi load of 3 R_fixture rises again near a ratio of 200,
because its Elmore constant counts C2 behind the resistor while the pin sees
only C1. Loads at the fixture's own ratio do not hold either: the other
fixture and 1 R_fixture to mid-rail already fail at twice C_comp. The largest
shift is 25.6 points, sg13g2_ebufn_2 at min, single waveform at twice C_comp,
2 R_fixture to mid-rail, rising slew. The prediction therefore holds on the
fixture itself and fails on every other class of load within a ratio of
about 2. A C_comp 20% off (0.8 or 1.25) already moves 29% to 57% of the
loads between ratios of 1 and 40 by more than a point.
