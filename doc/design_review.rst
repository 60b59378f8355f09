===============================
tandem-wave design review table
===============================

Two design reviews of the plan came before the build. The first gave nine
findings (R1 to R9), and a second reading of the plan gave four cases (S1 to
S4). A review of the change that made the CCS playback the judge of the
vectors gave five more (C1 to C5), and the build of the playback four (P1 to P4).
A review of the plan for six cells in CI and the wider pi family gave five
(D1 to D5), and building that family two more (P5 and P6).
The tables below restate each finding in the project's terms and name the test or
run that covers it. A finding on a part that is not built yet says so and names the
row of ``signoff/pending`` that holds the part.

1 First review
==============

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Scaling the whole template load index by max_capacitance put the first
       point of sg13g2_ebufn_2 Z below zero once Z's own capacitance was taken
       off.
     - high
     - The first index point stays at the template's first, the others are
       scaled by the cell's max_capacitance, an extra capacitance (Z's
       off-state value) is added to every point, and a simulated load below
       0.001 pF is an error.
     - ``tests/test_load_index.py`` (every case, including the extra
       capacitance just past the limit both ways). The Z pin itself is not
       built yet (``liberty:three_state:sg13g2_ebufn_2``).
   * - R2
     - The CI budget was priced on the two-transistor inverter.
     - high
     - Characterisation uses gear, trtol 0.15, reltol 1e-3 and KLU with a
       5 ps maximum step, refined indices are committed, and CI runs no
       centre runs.
     - ``.ci/run`` timed under ``taskset -c 0,1``; the figure is in the
       datasheet, section 7.
   * - R3
     - Six of nine study points had no model file of their own.
     - high
     - One IBIS file and one capture-slew CCS library per study point.
     - The IBIS half is built: ``tandem-wave ibis`` writes
       ``build/ibis/POINT/CELL.ibs`` for each of the nine points, with that
       point as the typ column, and reads every file back
       (``tests/test_ibis_build.py`` checks the nine points and the
       columns). The playback reads a point's model from that point's own
       file and refuses a point without one
       (``tests/test_playback.py``). The capture-slew CCS library is not
       built yet (``study:temperatures``).
   * - R4
     - CCS playback froze the curve before a two-stage cell had switched.
     - high
     - Freeze only after the lightest load's vector ends (see S2 for the
       input ramp).
     - Superseded by C1: the surface keeps its time axis until the heaviest
       load's vector ends, and holds the static curve only from the moment
       at which three or more moving loads lie within 1% of the curve they
       pool to (P5);
       ``tests/test_ccs_playback.py::test_playback_on_the_heaviest_grid_load_repeats_its_own_edge``.
   * - R5
     - The disable arc measured the decay of the fixture, not the driver's
       turn-off.
     - high
     - See S4, which supersedes the weak-pull method.
     - Not built yet (``liberty:three_state:sg13g2_ebufn_2``).
   * - R6
     - A CCS vector cut at 99% of the swing lost up to 1% of its charge, and
       the charge check sat in the writer, where the unit fault is planted.
     - medium
     - Vectors end past 99.9% of the swing, resampling keeps the charge within
       0.2% and the peak within 0.3%, and the charge is checked against the
       vector's own voltage change on the stored SI results.
     - ``tests/test_linear_circuits.py::test_rc_ccs_vector_charge_equals_c_times_dv``
       and ``test_rc_ccs_vector_wrong_capacitance_fails_charge_check`` (a
       linear RC in ngspice), and the limit cases in ``tests/test_measure.py``
       (``test_check_vector_charge_just_inside_and_just_past_one_percent``,
       ``test_ccs_span_start_and_end_just_past_limits_rising``). The unit fault
       ``ccs_current_unit_x1000`` is planted by ``signoff run`` and caught by
       the timed-paths gate, because every arc stands listed as a miss of the
       unseen-points gate.
   * - R7
     - Coarse refinement left too little of the 5% bound for the delay
       calculator.
     - medium
     - Refinement to 1.5% or 0.6 ps, CCS peak within 0.3% and charge within
       0.2%, pi loads of 0.3 and 1 R_fixture in the gate.
     - ``tests/test_grid.py`` (``test_misses_relative_bound_governs_long_delays``,
       ``test_misses_absolute_bound_governs_short_delays``,
       ``test_misses_needs_both_bounds_exceeded``) and the unseen-points gate.
       The gate shows that this fix is not enough on its own: see F2 below.
   * - R8
     - The default group of a pin whose side states lie on different grids
       needs a union grid or interpolation.
     - medium
     - Every state and both edges of a related pin share one grid, and the
       default group takes the slowest state entry by entry.
     - ``tests/test_table.py::test_entrywise_max_takes_slowest_entry_in_either_order``
       and ``tests/test_writer.py::test_default_tables_take_slowest_state_and_its_ccs_vector``.
       No cell of this release has more than one side state.
   * - R9
     - A timed path compared the default group with one sensitised state.
     - medium
     - Side inputs are tied and set with set_case_analysis, and ngspice runs
       the slowest state where OpenSTA keeps the default group.
     - ``tests/test_gates.py``: tied inputs read as constants, on the rails
       in ngspice and set by set_case_analysis; report_edges parsed, the tied
       state's group the only one left, and another state's group or the
       default group left enabled failing; ties that are no side state
       refused. Not exercised in the committed design yet, because
       sg13g2_inv_1 and sg13g2_buf_8 have one state each: the timed path
       through sg13g2_xnor2_1 and sg13g2_a21oi_2 comes with those cells
       (``tandem_wave:liberty:sg13g2_xnor2_1/*/present``,
       ``tandem_wave:liberty:sg13g2_a21oi_2/*/present``); a scratch build of
       sg13g2_xnor2_1 at tt kept the group when B (datasheet, section 5).

2 Second review
===============

Each case was run in the shortest simulation that shows it, where the part
exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan took C1 as the charge from the lower slew threshold to the
       delay threshold on both edges, which exchanges receiver_capacitance1
       and 2 on a falling input. sg13g2_inv_1 at tt with a falling input
       showed it: at the slowest slew and the middle load, the 80% to 50%
       part gives 2.96 fF and the 50% to 20% part 5.59 fF, because the
       output's Miller charge arrives late in the edge.
     - high
     - C1 is the charge from the first slew threshold crossed to the delay
       threshold, and C2 from there to the last one crossed, in time order.
     - ``tests/test_linear_circuits.py::test_receiver_capacitance_falling_edge_time_order_in_ngspice``
       (a voltage-dependent capacitor with unequal halves on both edges) and
       ``tests/test_measure.py::test_receiver_capacitance_falling_edge_time_order``.
   * - S2
     - CCS playback froze sg13g2_inv_1's curve before its input ramp had
       ended, so heavy loads played back too slowly.
     - high
     - Freeze at the later of the lightest vector's end and the input ramp's
       end, and require playback on a heavy grid load to reproduce that load's
       own CCS vector.
     - Superseded by C1 (section 4): the surface is never frozen.
   * - S3
     - The plan let an accuracy gate be widened to twice the specification's
       bound for a class of arcs.
     - high
     - The gates hold the specification's bounds (5% or 2 ps for unseen
       points, 10% for timed paths) and have no option to widen them. An arc
       that misses is left out of the written library and listed as
       ``arc:CELL/PIN/CORNER`` with its measured error.
     - ``tests/test_gates.py::test_gate_bound_is_five_percent_or_two_ps``,
       ``test_five_percent_edge``, ``test_two_ps_edge`` and
       ``test_path_bound_is_ten_percent``.
   * - S4
     - The disable delay of sg13g2_ebufn_2 through a weak pull measures the
       pull charging the pin's own C_Z at light loads.
     - high
     - Hold Z with a DC source a small fixed step inside the driven rail and
       time the driver current's fall to 10%, repeated at a second step.
     - Not built yet. The rule stands in the row
       ``liberty:three_state:sg13g2_ebufn_2``.

3 Findings of the first build
=============================

Two faults were found while the first two cells were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A CCS vector began at the input's coupling kick, which flows against
       the switching direction, so it opened up to the whole input ramp
       before the output moved.
     - medium
     - The vector opened on the current in the switching direction. This fix
       lost the coupled dip and is superseded by C2 (section 4).
     - ``tests/test_measure.py::test_ccs_span_falling_output_with_negative_current``.
   * - F2
     - OpenSTA 3.1.0's ccs_ceff overstates the effective capacitance of a
       resistively shielded load. On sg13g2_inv_1 at ff with 30 fF, R_fixture
       and 90 fF, it gives 111.6 ps against 77.6 ps in ngspice. Its Elmore
       response of the far node uses 2 to the power of minus t over tau in
       place of the exponential.
     - high
     - No fix is possible in the library. The arcs that miss the
       unseen-points gate are left out of the written library and listed with
       their measured errors and this cause.
     - The unseen-points gate (``tandem-wave gates``) and the ``arc:`` rows of
       ``signoff/pending``.

4 Review of the CCS playback change
===================================

The first build left every arc out of the written library, because no OpenSTA
calculator could judge the current vectors on the gate's pi loads. The plan
made the CCS playback in ngspice the consumer that judges them there, and a
review of that change gave five cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The playback froze its current surface once the lightest vector had
       ended, so a heavy load made its whole transition on a frozen curve
       (sg13g2_inv_1 at tt, 0.3 pF: slew 41% too slow).
     - high
     - The surface keeps its time axis until the heaviest vector ends, and a
       load whose vector has ended stands at the final rail with no current.
     - ``tests/test_ccs_playback.py`` (the heaviest grid load of a linear
       driver reproduces its own delay and slew within 1%) and the
       unseen-points gate.
   * - C2
     - The vector opened where the current in the switching direction passed
       0.5% of its peak, which dropped the coupled dip, so a light vector
       integrated from the rail ended past VDD and its playback missed.
     - high
     - The vector opens on the magnitude of the current, its charge is checked
       against C times the change from the starting rail, and refinement also
       judges the playback at every probe point.
     - ``tests/test_measure.py::test_ccs_span_keeps_the_coupled_dip_in_both_senses``,
       ``test_ccs_span_opens_on_a_dip_just_past_half_a_percent``,
       ``test_ccs_vector_with_a_dip_integrates_from_the_starting_rail``;
       ``tests/test_grid.py::test_playback_miss_just_past_one_and_a_half_percent``
       and ``test_playback_miss_just_past_0_6_ps``; the committed grids of
       ``tandem-wave lib --refine``, three of which do not meet the bound at
       every centre (row ``playback:ccs``, design review P8).
   * - C3
     - Once the playback alone judged the pi loads, OpenSTA could be far off
       on them while CI stayed green.
     - high
     - Every OpenSTA calculator is run on the pi loads at every landing and
       printed beside the gate, each pi case is recomputed with e^(-t/RC)
       beside the playback, each calculator stands in ``signoff/pending`` as a
       'tool:' row with its measured worst error, and ccs_ceff stays gated on
       realistic RC nets by the timed-paths gate.
     - ``tests/test_calculators.py`` and the gate's calculator table.
   * - C4
     - A fault that starves the current would end the playback without a
       crossing, which a missing measurement turned into a run error, and a
       crash is no catch.
     - medium
     - A playback that never crosses a threshold is a measured miss of its
       case.
     - ``tests/test_ccs_playback.py`` (a starved vector raises a miss),
       ``tests/test_gates.py::test_playback_miss_is_a_failing_row_without_a_figure``,
       and the two CCS faults in ``signoff/tandem_wave.toml``.
   * - C5
     - The disable current of sg13g2_ebufn_2 held by a DC source was not the
       driver's own, because TE_B couples into the held node.
     - medium
     - Subtract a zero-step run at the same slew and time the last fall of the
       remaining current through 10%.
     - Not built yet. The rule stands in the row
       ``liberty:three_state:sg13g2_ebufn_2``.


5 Findings while building the playback
======================================

Two cases came up while the playback was run on the gate's cases, after the
review of section 4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A vector holds the current into its load only, while the driver also
       charges the pin's own capacitance, so at one pin voltage and time the
       light loads carried a far smaller share of the driver's current than
       the heavy ones, and the surface between them was not one I-V curve
       (sg13g2_buf_8 at tt, 2.9 fF inside a first load interval of 1 to
       24 fF: slew 33% too slow, delay 8% too fast).
     - high
     - The playback reads the pin's own capacitance from the vectors of the
       fastest slew, scales each vector to the driver's whole current, and
       puts that capacitance on the pin in the deck. The estimate needs a
       saturated output stage, checked by both halves of its window agreeing
       within a factor of 1.5.
     - ``tests/test_ccs_playback.py``: the saturating driver's own 10 fF
       read within 1%, the linear driver read as none, the halves' rule
       just inside and past 1.5 in both orders, a value that cannot be
       computed refused, a light load in the first
       interval within 1% in delay, and none or twice the value missing it;
       the unseen-points gate.
   * - P2
     - After the input edge the surface kept the largest current that any
       earlier row held at each voltage. That maximum took up the few percent
       by which the lightest loads' scaled samples stand above the heavier
       ones, so a pi load came out 6.6% fast (sg13g2_inv_1 at ss, R =
       1 R_fixture).
     - high
     - The maximum is dropped. Each time row is the monotone cubic through
       the loads' samples, which follows the bend toward the rail that
       straight lines cut under, and the voltage axis has 5 mV rows.
     - ``tests/test_ccs_playback.py``: the slice's cubic against hand values
       on a line and at a bend, never outside its two neighbours, and the
       heaviest grid load of the linear driver within 1%; the unseen-points
       gate.
   * - P3
     - A vector was picked from the raw samples until the straight lines
       between picks strayed less than 1% of the peak from the raw current.
       Those chords cut under the bowed current, and the playback of a grid
       point's own vectors came out about 0.5% slow in slew and 0.2% early in
       delay (sg13g2_inv_1 at ss), which took a third of the 1.5% that
       refinement allows and sent marginal centres of the playback (1.0 to
       1.2 times the bound) to the load axis, until no table met the bound
       within 15 points an axis.
     - high
     - The picks go on until the chords stray less than 0.2% of the peak or
       the vector holds 60 points; the charge and peak limits are unchanged,
       and where the shape points push the charge past its limit at 60
       points, the last pick that met both limits stands. The same grid
       points then play back within about 0.1%.
     - ``tests/test_measure.py``: the chords of a smooth pulse within the
       aim, a noisy pulse that met the limits and fills the vector kept
       within them (seeds 0 and 1), the comb that fits in 59 points and the
       one that cannot fit; the refinement run of section 2 of the
       datasheet.
   * - P4
     - Between two slew indices each pair of vectors was aligned at its
       half-swing time and the currents were mixed by the slew share, which
       adds two shifted pulses instead of moving one. On the slew midpoints
       at grid loads (sg13g2_inv_1 at ss) the playback missed by up to 1.98
       times the refinement bound, with slews 1.5% fast at slow input slews and
       light loads, where linear interpolation of the tables missed by 0.4%.
       Refinement charged those misses to the load axis, which could not
       mend them.
     - high
     - Each edge is stepped through its dip in time and through its rise in
       share of the swing: the first tenth of the rise's steps bring it back
       to the starting rail, and the rest are levels of the swing, the same
       levels for both edges. The time of each step and the change per step
       are mixed by the slew share, so the mixed edge reaches every level at
       the mix of the two times, as linear interpolation places a delay and a
       slew. The surface's time rows start from the two indices' own vector
       times. Refinement judges the slew midpoints by the playback too, a
       centre's miss goes to the axis whose edge probes miss, and in the last
       round a missing centre splits both axes where they have room.
     - ``tests/test_ccs_playback.py``: an edge moved, not smeared; the 20-80%
       time of two unequal bells mixed by the share in both orders with the
       charge kept; the dips of two edges mixed; ``tests/test_grid.py``: a
       playback miss between two slews splits the slew axis and one between
       two loads the load axis, and the last round splits both;
       ``tests/test_grid.py::test_candidates_in_the_last_round_split_both_axes_with_room``.


6 Review of six cells in CI and the wider pi family
===================================================

The plan for the whole library in CI and for the gate's wider pi family was
read once more, with the figures measured on the first two cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The CI budget took 18,000 edge runs on 12 by 12 grids, while refined
       grids hold about 200 points a table and a pin's grid is shared by its
       states, so six cells came to 105 to 134 core-minutes at the plan's own
       rates and about 280 at the measured ones.
     - high
     - The budget is rebuilt from the committed grid sizes and measured rates,
       with a fixed case set for each fault and a forecast that stands in
       ``signoff/pending`` while it passes 45 minutes.
     - ``benchmarks/grid_point.py`` on the switching pin of each cell at ss
       beside the code of *98b3160*, the gate's profile, ``.ci/run`` on 2
       cores, and the budget table with its forecast (datasheet, sections 8.1
       to 8.3). The forecast for six cells is 84 minutes, so it stands in
       ``signoff/pending`` with the rows of the four cells not built yet. A
       trial of the three multi-input cells on the kit's grids (*f194336*,
       datasheet section 8.3) took 36 core-minutes of arc runs and missed the
       unseen-points gate at every arc, so their refined grids would put the
       arc runs alone near 67 minutes on 2 cores.
   * - D2
     - sg13g2_buf_8 at ss, falling output, a pi load of R = 3 R_fixture and
       C2 = 0.3 C_max: the playback's slew lagged by up to 7.8% past 60% of
       the swing, and refinement could not mend it.
     - high
     - Rows past the moment the driver is static hold one I-V curve pooled
       from every vector's samples after that moment. The moment is read from
       the vectors, not taken as the input's end, because sg13g2_buf_8 turns
       its output stage on for some 100 to 200 ps more at a fast input slew
       (P5).
     - The gate's four pi loads at every arc, state and corner;
       ``tests/test_ccs_playback.py``: the linear driver into R = 3 R_fixture
       within 1% in delay and slew, the static curve of the committed
       sg13g2_inv_1 sample against the cell's own DC current at three pin
       voltages (second simulation, within 0.5%), the static moment of a
       driver that strengthens until 50 or 200 ps, just inside and past its
       spread, and with too few loads in both orders.
   * - D3
     - sg13g2_inv_1 at tt, rising output, R_fixture to 0.6 V: with no current
       before the edge or after the heaviest vector the pin started at 0.6 V,
       rose and fell back.
     - medium
     - The row before the edge holds the starting state's static curve, read
       from the opposite edge's vectors, and the rows once the driver is
       static the final state's. The run starts at the level where the
       starting curve meets the load, and delay and slew are measured on the
       actual swing between the two levels.
     - ``tests/test_ccs_playback.py``: the linear driver into 2 kohm to VDD/2
       with 150 fF, its levels within 0.2% of VDD and its time constant within
       2% of the hand values; delay and slew at the crossings of the actual
       swing; a heavy load short of its swing a miss; a resistor to a voltage
       outside the rails refused.
   * - D4
     - sg13g2_ebufn_2, TE_B disable at tt on a pi load: a disabled pin floats
       and never crosses 50%, and the disable group holds no vector.
     - high
     - A disable arc's cases are the two unseen slews at the lumped cases'
       loads, through OpenSTA's disable delay against the held-node
       measurement, with no playback or pi case.
     - Not built yet: it comes with sg13g2_ebufn_2
       (``liberty:three_state:sg13g2_ebufn_2``).
   * - D5
     - Refinement of the two single-state pins took 36 minutes on 8 cores with
       the playback judging every probe; twenty states at multi-input cost
       would not finish in two hours.
     - medium
     - Refinement stays out of CI, and its time is forecast from a profile of
       one multi-input pin.
     - ``make refine`` runs apart from ``make run`` and CI, and its forecast
       for six cells comes from a profile of the refinement of sg13g2_mux2_1 S
       at ss (datasheet, section 8.3).


7 Findings while building the wider pi family
=============================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P5
     - The plan took the driver as static once the input had settled. With the
       static curve from that moment on, 30 of the gate's 192 pi figures
       missed, all of sg13g2_buf_8 at the fast slew (tt, falling, R = 1
       R_fixture and C2 = 0.6 C_max: slew 12.2% slow, delay up to 10% off).
       At an input slew of 18.6 ps (tt, falling) the samples from the input's
       end, 15.5 ps after the reference, still lay up to 42% of the peak
       current off the later curve, and within about 1% only from some 210 ps
       on (probes on the candidate libraries of *98b3160*).
     - high
     - The moment is read from each slew index's vectors: the first moment,
       from the input's end on, at which every sample of three or more moving
       loads lies within 1% of the peak current of the curve they pool to.
       Where no moment qualifies, the heaviest vector's end stands, and where
       no slew index has one the case is a miss.
     - ``tests/test_ccs_playback.py``: the static moment of a strengthening
       driver, the spread just inside and past its limit, and none or twice
       the own capacitance of the saturating driver giving no static curve
       (a miss); the gate's pi figures (datasheet, section 5).
   * - P6
     - A CCS vector with two samples at one time stamp could loop the
       resampler without end, and the branch that moved on past a segment of
       two neighbouring samples could only be reached by such a vector (a
       fault in it survived every test).
     - medium
     - A vector whose time does not rise is refused with its sample, and the
       branch is gone, because with rising time a segment of two neighbouring
       samples loses no charge and is never the worst.
     - ``tests/test_measure.py``: the pulse with a repeated stamp in
       ``tests/cases/ccs_vector_step_at_repeated_time.csv`` refused in both
       signs, and time that falls refused.



8 Findings while closing the refinement
=======================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P7
     - Each interval that a missing centre split took the centre's miss as its
       claim on the axis, whichever edge probes had missed. On sg13g2_inv_1 at
       ff the centres of the lightest load interval missed by 5 to 10 times at
       every slew, and each slew interval whose edges missed at all took that
       as its claim. In the second round the last two slew points went to two
       rows whose slew edges missed by 1.03 and 1.32 (claims 6.81 and 6.13),
       while the fastest row's slew edges missed by 1.92 (claim 3.91). The
       table ended with both axes full and 21 centres above the bound, worst
       2.10 times (a trace of the refinement on the sources of *d0123ce*,
       which ended as the committed indices of *bc4ed57* did, with one slew
       point elsewhere).
     - high
     - An interval's claim is the miss of its own edge probes, and the
       centre's miss only where those probes show no error at all (ratio 0),
       so that an axis close to full takes the intervals whose own edges miss
       most.
     - ``tests/test_grid.py``: the claims of an interval whose edges miss, of
       one whose edges both miss, of the closer axis in both orders, off a
       full axis and in the last round, the larger of two centres' edge
       misses in both orders, and a centre whose edges show no error; the
       refinement run of section 2 of the
       datasheet.
   * - P8
     - Refinement cannot bring every table within 1.5% or 0.6 ps, because the
       playback misses at light loads by more than that on the grid points
       themselves. On sg13g2_buf_8 at ss, falling output, the playback of the
       table's own vectors at the grid point of 1263 ps and 1 fF gave a slew
       4.7% short (64.6 ps against 67.8 ps) and 2.6% at 12.6 fF; at 1418.55 ps
       and 1 fF the played edge passed 5% of its swing 13.3 ps after the
       vector and 80% 0.6 ps after it. While the input's coupled dip holds
       every load within 2.5 mV of the starting rail, the loads sample
       currents 20 times apart at almost the same voltage (at 161.7 ps, the
       1 fF load's 0.6 uA at 1.0808 V beside the heaviest loads' 12 to 13 uA
       at 1.0806 and 1.0809 V), as a current coupled through a capacitance
       follows rates of change and not the pin's voltage, and one I-V curve a
       moment cannot hold both. Finer voltage
       nodes within 0.3% of the rails and leaving out the loads whose vectors
       have not begun changed the 5% time by less than 1.3 ps (probes on the
       sources of *a300a22*).
     - high
     - Not mended. The library's vectors do not separate the coupled current
       from the driver's (in sg13g2_buf_8 it comes through the internal stage,
       whose node the library does not hold), so a model of it would be a
       change of the playback's design. The tables that miss stand in the row
       ``playback:ccs`` with their figures.
     - The refinement run of section 2 of the datasheet and the row
       ``playback:ccs``.
