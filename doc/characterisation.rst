Characterisation
================

The Liberty and Verilog views of the library are made from the project's own ngspice runs on the netlists that ``signoff extract`` writes, because other extractions differ from the one that signoff simulates by more than the 5% it allows on an arc. You build them with::

   make extract
   make -j2 liberty
   make update-views

``make extract`` writes build/extracted/CELL.spice for every cell. ``make liberty`` characterises each cell that has logic at both corners of the specification and writes build/lib/diffvoter_CORNER.lib and the Verilog models in build/verilog. ``make update-views`` copies them, with the LEF views, into lib/ and verilog/, where they are committed. signoff's ``rebuilt`` check holds the committed files equal to the rebuilt ones.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - MOS models
     - VDD
     - temperature
   * - typ_1p20V_25C
     - mos_tt
     - 1.2 V
     - 25 C
   * - slow_1p08V_125C
     - mos_ss
     - 1.08 V
     - 125 C

The corners are read from signoff/diffvoter.limits.toml, so the characteriser and signoff cannot disagree on them.

How a cell is run
-----------------

``python -m diffvoter.characterise CELL --corner NAME`` starts one ngspice process in pipe mode for the cell and corner, in its own run folder build/char/CORNER/CELL with a copy of the kit's .spiceinit, set to one thread. The models and the netlist load once, and every table point is a transient run in that session, with the input ramp and the load changed by ``alter``. A make target exists for each cell and corner, so ``make -j`` runs them side by side.

The input is a straight ramp whose 20 to 80% time is the table's input slew, as signoff drives it. Other inputs are held at a side state, and the arc's output carries the table's load as a capacitor. Any other output carries the smallest table load, except in the evaluate edge of a precharged cell, where both outputs carry the table's load, because they race each other (the DFCML voter's feedback device is gated by Y_N). signoff's arcs check loads both outputs alike too. The precharge edge of a precharged cell starts from an evaluated state, as under Precharged cells. A run lasts 1 ns plus 25 ns per pF of load after the ramp. If the output has not settled within 1% of its rail by then, the run is repeated with twice the time, three times at most, and the cell fails after that.

.. list-table:: Measurements
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input at 50% of VDD to output at 50% of VDD
   * - slew
     - output from 20% to 80% of VDD
   * - rise_power, fall_power
     - energy from VDD from the start of the ramp to the end of the run, less the leakage over that time, and less C_load VDD\ :sup:`2` on a rising output
   * - pin capacitance
     - charge delivered by the input source over the whole run, over VDD, at the centre point, for a rising and a falling input
   * - leakage
     - power from every source, the inputs included, in a DC operating point, for every input state

Note that fall_power is negative at fast ramps and light loads, because the rising input pushes charge back into VDD through the gate-drain capacitance. The sum of rise_power and fall_power, which signoff checks, is positive.

Tables and side states
----------------------

The tables are indexed by input slew and load. The index points are in diffvoter/characterise/tables.toml.

.. list-table::
   :header-rows: 1

   * - index
     - points
   * - input slew (ns)
     - 0.02, 0.07, 0.2, 0.6, 1.5
   * - load (pF)
     - 0.001, 0.01, 0.04, 0.12, 0.3

An arc whose output responds to its input in more than one state of the other inputs is first run in each of those side states at the centre point (0.2 ns, 0.04 pF) and at the four corners of the index, separately for a rising and a falling output. The state with the longest delay at the centre gets the table.

The table can hold the index points and the midpoints between them. A midpoint is kept as an index point where interpolation between the kept points around it misses the simulated delay or slew by more than both 5% and 2 ps, which is the tolerance of signoff's arcs check, and its row or column then joins the table. A kept midpoint is added to that table's index_1 or index_2, so the index points in the committed Liberty files can differ between arcs and corners.

Midpoints are simulated only where a bend can show. The slowest state is first run at the index points and at the centre of each cell of the index (the midpoint in slew and in load). A cell centre that bilinear interpolation from its four corners misses puts the four midpoints on the edges of its cell under test, and so does an index point that misses the straight line through its two neighbours in a row or column by twice the tolerance, for the midpoints beside it. For a smooth bend a midpoint misses its interpolation by a quarter of that distance. Every point of a kept row or column is simulated. This keeps exactly the index points that the full grid of midpoints kept on every table of the library (38 tables at both corners), at 1978 of the 3078 points. The full grids came from a work-tree run of the code of commit 4a2bc84, which rebuilt that commit's Liberty files exactly, and each was replayed through the new selection. A bend that shows at a single midpoint on the edge of a cell, and neither at the cell centres nor at the index points, is not seen (case test_lone_bump_at_an_edge_midpoint in tests/test_characterise.py, a listed miss).

Any other state that has the longest delay, or a longer slew than the first state, at one of the five points is then run at every point the table keeps, and each point takes the longest delay and the longest slew of those states, with the energy of the state that gives the delay. The Liberty delay is thus that of the slowest state at every table point, which signoff's arcs check asks for. dv_maj3_1 has two side states on each arc (the other two inputs unequal). The order can change across a table: on the precharge edge of Y_N of dv_ldcml_maj3_1, A = B = C = 1 is the slowest state at 20 ps and 1 fF but not at the centre, which signoff's arcs check found in a run of the work tree before commit 422988e, when only the centre's slowest state was tabled.

max_capacitance of each output is the largest table load and max_transition of each input the largest table slew.

Searches
--------

Every setup, hold, recovery, removal and pulse width is the edge between the values at which the cell works and those at which it is disturbed, searched between a passing and a failing bound. Its resolution is that of ten bisections of the bracket between the bounds, a 1024th of it, and the value written is a simulated value that worked, at most one resolution above a simulated value that was disturbed (both are in the characteriser's output, as values_ns and disturbed_ns).

Each run gives a margin, not just a pass or a fail: the share of its limit that is left (the push-out allowed against the reference, the height of an output above its dip limit, the distance of Q from its rail), negative where the run is disturbed and held between -1 and 1.

- The first point of a kind of constraint and data edge in a cell starts from both bounds. Every later point starts from a guess, the shape of the last table of the same kind and edge moved to this table's centre and corrected by what the points found so far differ from that shape.
- The second run lies as far from the guess as the cell's recent guesses missed by (the median of the last eight misses, or 16 resolutions before there are any), or just beyond the edge that the margin's slope at the neighbouring point predicts where that is further. The distance doubles until the edge is bracketed or a bound is reached, so a guess that misses costs a few runs and never the answer. The search fails, with a message, only where the failing bound is not disturbed or the passing bound is.
- Inside the bracket each step is a false position on the two margins (the Illinois method), kept half a resolution inside the bracket. A bracket wider than 64 resolutions, one with an end whose margin is saturated at -1 or 1, and one that three steps have not halved is bisected instead. A search that has not ended after 44 steps fails.
- A margin need not change sign only once. On dv_ldcml_maj3_1 at slow_1p08V_125C, the hold of A falling with A_N (at 0.02 ns on both pins) is disturbed below -83 ps, where the data change pulls the output that stays high down, and again from 47 to 72 ps, where it pushes out the precharge edge of the other output (a scan of the margin in 5 ps steps on the extracted layout of commit 4a2bc84). The constraint is the upper edge, above which every value works. So, where the middle of the bounds lies above the edge found, it is run too, as a plain bisection would run it first, and a disturbance there moves the search between the middle and the passing bound. A window that holds neither the middle nor a step of the search is not seen.

Where one slew is 1.5 ns the margin of a precharged cell is shallow, and the simulator's own noise makes its edge a few picoseconds wide. On dv_ldcml_ug_1 at slow_1p08V_125C the setup of A rising at 0.2 ns data and 1.5 ns CLK slew works at 113.0 ps, is disturbed at 114.0 ps and works again from 115.0 ps (a scan in 0.5 ps steps on the extracted layout of commit 4a2bc84). A value at such a point can move by that much between searches that take different steps, which is less than the resolution there.

A smooth margin, such as the push-out of a precharged cell's output, ends a search that starts close to the edge in three or four runs. The flip-flop's Q either captures or not, so its margin is nearly a step (a Q that ends on the wrong side of half swing gives -1), and its searches cost about as many runs as bisection from the guess. A run that repeats one already made, for example the complement moving together with a pin, which is the same run for the pin and for its complement, is taken from a cache.

Precharged cells
----------------

dv_ldcml_ug_1, dv_ldcml_maj3_1, dv_dcml_maj3_1 and dv_dfcml_maj3_1 precharge Y and Y_N high while CLK is low and pull one of them low while CLK is high, so CLK is part of their function (``Y = !CLK | f``, ``Y_N = !CLK | !f``). The characteriser (diffvoter/characterise/dynamic.py) drives each complement opposite its true input, so only the legal vectors are ever simulated, and the sign-off configuration states the same pairs as ``legal`` with ``precharge = "!CLK"``. The DFCML voter has single-ended inputs, so every vector is legal and its configuration gives only ``precharge``.

.. list-table::
   :header-rows: 1

   * - Liberty entry
     - how it is measured
   * - CLK to Y and CLK to Y_N, negative_unate, with ``when``
     - cell_fall is the evaluate edge (CLK rising from a precharged state) and cell_rise the precharge edge (CLK falling from an evaluated state). The ``when`` is the data condition under which that output falls, for example ``!(A & B)`` on Y of the universal gate. Every vector that meets it is a side state, chosen as under Tables and side states, separately for each edge.
   * - capacitance of a data pin
     - charge over swing with CLK low, the complement switching the other way at the same time, the largest over the vectors in which the pin decides the outputs
   * - capacitance of CLK
     - charge over swing of the CLK source in the CLK arcs at the centre point
   * - leakage
     - every legal vector with CLK low and with CLK high
   * - setup_rising and hold_falling on every data pin
     - see below
   * - min_pulse_width_high and min_pulse_width_low on CLK
     - see below
   * - max_capacitance of Y and Y_N
     - the largest table load, 0.3 pF, beyond which the precharge is not measured

Setup is taken against the rising edge of CLK and hold against the falling edge, because the data must be still for the whole evaluate phase. A search moves the 50% point of one data pin against the CLK edge and judges each run:

- The cell is disturbed when the output that must stay high dips below half the swing, or when the observed edge comes more than 1% later than in a reference run with the data settled. The observed edge is the evaluate edge for setup and the precharge edge of the output that evaluated low for hold.
- The complement of the pin is moved in two ways: together with the pin, and apart from it, settled before the passing bound for setup and moving after it for hold. A and A_N are driven by different cells in a design (the block takes A_N from a dv_inv_1), so either can arrive last. A pin that falls apart from its complement only opens a path and cannot disturb a hold, so that case gives no constraint.
- The search starts from a passing bound, where the data ramp and the CLK ramp are 0.3 ns apart on the safe side, and a failing bound on the other side of the CLK edge, where the data changes half a window plus both half ramps after the rising edge (setup) or before the falling edge (hold). The window is three times the slowest CLK-to-output evaluate delay at the constraint load and CLK slew, plus 0.1 ns. The reference run is the one at the passing bound. The search, described under Searches, fails if the passing bound is disturbed or the failing bound is not.
- Each table is 3 by 3, over the data slew and the CLK slew at 0.02, 0.2 and 1.5 ns, at the smallest table load (1 fF), where a disturbed output moves fastest. Every data pin, true or complement, has its own tables. Each vector in which the pin decides the outputs (the other inputs unequal, for the voter) is run at the centre point with the complement together and apart, and the case with the largest constraint gets the table. The case chosen in the last table of the same kind and data edge is searched first, after a run at the failing bound that finds a case with no constraint. Every other case is first run at the largest value found so far, and at the middle of the bounds where that is higher, and a case that works there cannot be larger, so it is not searched. Near a shallow edge a case can work at its own value and be disturbed a picosecond above it, so every case that was searched is run again at the chosen value, and one that is disturbed there is searched upward from it and can become the chosen case (on setup of C falling of dv_dfcml_maj3_1 at typ_1p20V_25C one case worked at 129.8 ps and was disturbed at the other's 130.5 ps, which the constraint bench found in a work-tree run).

A single-ended pin of the DFCML voter has no complement, so each of its vectors is run once, with the pin moving alone. A falling data pin only opens a path of the MAJ network. Where no vector of a data edge is disturbed at the failing bound, that edge has no constraint, and the Liberty group has no table for it (the hold_falling group of A, B and C of dv_dfcml_maj3_1 holds only rise_constraint, for data that rises after CLK falls). The constraint bench runs every case of such an edge at the failing bound and fails if one is disturbed there.

Keep the data of the DFCML voter still while CLK is high, as its setup and hold tables say. Its MAJ network has inner nodes that no device precharges, and a data pin that rises in evaluate without completing a path shares the charge of Y_N with a node left low by an earlier evaluate. In signoff's logic check with its own input sequence, which moves single-ended inputs during evaluate, this pulled Y_N to 0.869 V at slow_1p08V_125C (a run of the work tree before this cell was committed, with MN5 0.7 um long). The sign-off configuration therefore gives the cell a sequence of its own that moves the data only while CLK is low and holds every pair of consecutive vectors once, as the complementary pairs do for the other precharged cells.

The evaluate delay of the DFCML voter depends on how long CLK was low before it, because the inner nodes of the MAJ network and the node t above the footer charge slowly through the devices that connect them to the outputs. Every run starts from the DC point with CLK low, the state after a long low phase, which is the slower one. Plain ngspice decks of the extracted cell at slow_1p08V_125C, 0.2 ns CLK slew and 1 fF on both outputs, from A=0 B=1 C=1, put Y_N's fall 154.6 ps after CLK from the DC point, as the Liberty table does, and 143.8, 146.6, 148.2 and 153.0 ps after an evaluate and a precharge of 2.85, 10, 25 and 1000 ns (work-tree runs of the committed layout). signoff's arcs check reaches the state through its own sequence: with its own 2.85 ns step it measured 143.4 ps and failed the table by 7.8%, and with each vector as long as the cell's pulse widths allow (the step_ns that the sign-off configuration gives each precharged cell) it measured 125.3 to 148.3 ps over the sequence, within 5% of the table.

The precharge edge starts from a state that a clocked cell reaches. Once the evaluate tables and min_pulse_width_high are known, one run for each vector starts from the precharged DC point, raises CLK with the largest table slew (1.5 ns) and holds it high for min_pulse_width_high, with the smallest load on both outputs. ngspice's ``wrnodev`` then records both outputs and every node of the cell, each record is loaded as ``.ic`` lines into its own copy of the circuit, and the precharge runs of that vector start there with CLK high, selected with ``setcirc``. The output that fell must lie within 1% of VDD of ground at the end of that evaluate, and the other above half the swing, or the cell fails. The DC point with CLK high is not such a state: the DCML and DFCML voters have no keepers, so there the output that stays high has leaked (Y_N of dv_dfcml_maj3_1 at 0.634 of VDD with A B C = 010 at typ_1p20V_25C, in an ngspice op run of the extracted cell in a work tree on commit 48ce238), and on the DFCML voter that output gates the feedback device MN5. The evaluate edge of the records takes the largest slew because it gave the latest precharge edge of the three constraint slews: on dv_dfcml_maj3_1 at typ_1p20V_25C, A B C = 010, a 1.5 ns CLK fall and 1 fF, Y rose 3.8, 4.8 and 5.7 ps after CLK when the evaluate edge of the record had 0.2, 0.02 and 1.5 ns, and 5.9 ps in one run in which both CLK ramps had 1.5 ns with min_pulse_width_high between them; at 0.3 pF the record gave 916.2 ps, and one run with both ramps at 1.5 ns and a 40 ns evaluate, long enough for Y to settle, 913.6 ps (work-tree runs on commit 48ce238). tests/test_dfcml.py holds this entry at both corners to a plain deck with a 1 ps step that runs the evaluate of min_pulse_width_high itself, within the 5% or 2 ps of signoff's arcs check.

The DFCML voter's outputs need about the same load. Its tables start at 1 fF, as those of the other cells do: at the smallest and the largest table load the feedback ratio sweep found the output that must stay high above 90% of VDD through the race between the feedback device and the MAJ network (see the study document, section DFCML feedback ratio). A light Y beside a heavy Y_N is not covered, which Liberty cannot state (signoff/pending, brief:case:dfcml_unequal_loads).

The table gives the smallest and the largest hold_falling entry of each cell in the committed Liberty files, over every data pin, both data edges and every table point. A negative hold lets the data change that long before CLK falls, and a positive one means that the data must be held until after CLK has fallen.

.. Block precharge-holds, generated by ``python -m diffvoter.figures`` from the committed Liberty files. Do not edit it by hand.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - smallest hold (ps)
     - largest hold (ps)
   * - dv_ldcml_ug_1
     - typ_1p20V_25C
     - -1020.1
     - -23.6
   * - dv_ldcml_ug_1
     - slow_1p08V_125C
     - -1390.2
     - -31.8
   * - dv_ldcml_maj3_1
     - typ_1p20V_25C
     - -1012.1
     - -34.3
   * - dv_ldcml_maj3_1
     - slow_1p08V_125C
     - -1410.2
     - 72.8
   * - dv_dcml_maj3_1
     - typ_1p20V_25C
     - -274.6
     - 69.4
   * - dv_dcml_maj3_1
     - slow_1p08V_125C
     - -372.5
     - 70.7
   * - dv_dfcml_maj3_1
     - typ_1p20V_25C
     - -353.4
     - -28.0
   * - dv_dfcml_maj3_1
     - slow_1p08V_125C
     - -460.7
     - -42.4

.. End of block precharge-holds

Note that a constraint is the edge of disturbance as defined above, so a data change exactly at the hold limit can pull the output that stays high down by up to half the swing just before it is precharged. Keep the data still until CLK has fallen where a following stage needs the full level to the end of evaluate.

min_pulse_width_high is the shortest CLK pulse, from 50% to 50%, after which the falling output still reaches 10% of VDD at most 1% later than under a long pulse, at the largest table load (0.3 pF). At each of the CLK slews 0.02, 0.2 and 1.5 ns the vector that evaluates slowest under a long pulse is searched from both bounds with real pulses, because the falling ramp of a slow CLK starts the precharge before its 50% point. The longest of the three is the Liberty figure.

min_pulse_width_low is the shortest CLK low phase, from 50% to 50%, after which both outputs are within 10% of VDD when CLK starts to rise, at the largest table load. The outputs are judged at the start of the rising ramp, not at its 50% point, because the footer starts to conduct during the ramp and the next evaluate has begun by then. Each run evaluates one vector until its output is near ground (twice its time to 10% of VDD under a long pulse), lets CLK fall, and moves the data to the next vector at the earliest point that every hold of the cell allows at that CLK slew, and never before CLK has crossed 50%, so the next vector is held through the low phase. The precharge time is the last time either output is below 90% of VDD. Every output with every vector that pulls it low is run against every next vector at each of the three CLK slews. The slowest pair at each slew is searched from both bounds with real pulses and rounded up to a whole picosecond, and the longest of the three is the Liberty figure.

The long-pulse runs that give the time to 10% of VDD and the precharge time stop twice the CLK table's delay plus transition (at the CLK slew and 0.3 pF) after the CLK ramp, and after the latest data change. They keep the time step of a run of the full length, 1 ns plus 25 ns per pF after the ramp, so they measure what the full run measures, and a run whose output has not finished by then is repeated at twice the length. Every pulse-width run takes a 400th of its length as its longest time step. The delay tables also hold the step to a quarter of the input ramp, and dropping that quarter ramp here moved no width of the Liberty files of dv_dcml_maj3_1, moved its widths at 0.02 ns CLK slew by at most 0.1 ps, and cut the CPU time of its pulse widths by a quarter at typ_1p20V_25C and by a third at slow_1p08V_125C (work-tree runs on 4ab9437).

The table gives the min_pulse_width_high and min_pulse_width_low attributes of CLK in the committed Liberty files. Each is the largest of the widths found at the CLK slews 0.02, 0.2 and 1.5 ns, at 0.3 pF.

.. Block precharge-widths, generated by ``python -m diffvoter.figures`` from the committed Liberty files. Do not edit it by hand.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - min_pulse_width_high (ps)
     - min_pulse_width_low (ps)
   * - dv_ldcml_ug_1
     - typ_1p20V_25C
     - 4171.9
     - 3878.0
   * - dv_ldcml_ug_1
     - slow_1p08V_125C
     - 6214.2
     - 4970.0
   * - dv_ldcml_maj3_1
     - typ_1p20V_25C
     - 4224.3
     - 3902.0
   * - dv_ldcml_maj3_1
     - slow_1p08V_125C
     - 6298.9
     - 5008.0
   * - dv_dcml_maj3_1
     - typ_1p20V_25C
     - 4211.9
     - 3892.0
   * - dv_dcml_maj3_1
     - slow_1p08V_125C
     - 6277.2
     - 4991.0
   * - dv_dfcml_maj3_1
     - typ_1p20V_25C
     - 12961.5
     - 3378.0
   * - dv_dfcml_maj3_1
     - slow_1p08V_125C
     - 23101.0
     - 4209.0

.. End of block precharge-widths

The precharge time itself changes by at most 2% between next vectors (1.954 to 2.003 ns over all 64 pairs of dv_ldcml_maj3_1 at 0.02 ns and typ_1p20V_25C, in the 2-core ``.ci/run`` of commit fc241a4), because only the small inner nodes of the pull-down networks are added to the 0.3 pF load. At the slowest CLK slew about a quarter of the 2.5 ns ramp is added to it, because the precharge PMOS opens fully only when CLK reaches ground, and the judging point adds another half ramp. Where every hold at the centre data slew is at or below zero, the data moves at the 50% point of the CLK fall.

The width is a conservative bound. The next evaluate still decides correctly, on time and without a dip, after low phases about half as long at a fast CLK and about 30% shorter at 1.5 ns (finding W2 of the design review), so a clock with a fast edge loses most in the single Liberty value. Two effects near the bound are known and not covered by it. A data change late in the low phase, just before setup, adds a small charge-sharing dip, which leaves the lower output up to 1.3 mV under 90% of VDD at the width on dv_ldcml_ug_1 (W1). After a low phase of exactly the width at a 1.5 ns CLK slew, the next evaluate comes up to 7.0% earlier than cell_fall at 0.3 pF (dv_ldcml_maj3_1 at slow_1p08V_125C, W4), so derate the minimum delay where a hold check downstream depends on it.

Constraint bench
~~~~~~~~~~~~~~~~

signoff's arcs check does not simulate the setup, hold and pulse widths of a cell with ``precharge``. Its report says so for both latched DCML cells at both corners:

    entry types that are not simulated: min_pulse_width

    not simulated, since no allowed input sequence shows them: dv_ldcml_ug_1 setup/CLK-A/fall, dv_ldcml_ug_1 setup/CLK-A/rise, dv_ldcml_ug_1 hold/CLK-A/fall, ... and 32 more

The 40 entries are the setup and hold tables of the four data pins of dv_ldcml_ug_1 and the six of dv_ldcml_maj3_1 (report.json of ``.ci/run`` at commit ee56d8e).

These entries are therefore applied by the project's own bench, diffvoter/characterise/bench.py, which you run with ``make constraints`` and which CI runs after the Liberty step. It reads each constraint from the Liberty file and applies it at one table point: setup and hold at the centre (0.2 ns data and CLK slew, 1 fF), and the two pulse widths at the largest constraint CLK slew (1.5 ns, 0.3 pF), where they bind. Every vector and complement case of the characteriser must work at the Liberty value, and at least one must be disturbed at the value less the largest of 30% of its magnitude, 10% of the CLK-to-output delay and 2 ps. For a hold at or below zero this moves the data change further before the edge. A shortened low width is never taken below 1.01 times the CLK ramp, because a shorter low phase has no flat part. For the precharged cells the bench uses the characteriser's own waveforms and judges, so it checks what the Liberty file holds (its value, sign, edge and table point) against them, not the waveforms themselves. The plain decks in tests/test_figures.py and tests/test_precharge_figures.py check one point of each kind apart from that code.

For dv_tmrdff_1, whose setup, hold, recovery and removal signoff's arcs check applies at one grid point each, the bench applies every entry at three slew pairs of its table at 1 fF: the centre (0.2 ns on both pins) and the two far corners (0.02 ns on the constrained pin with 1.5 ns on CLK, and the reverse). Each case is one plain transient with the tables' options and at most 10 ps steps, which starts from the DC point with RESET_B low, writes the race's start state with the characteriser's edges (the clear released, a clock pulse, D moved), and then runs the race with the constrained pin at its Liberty value. A second such run at the passing bound is its reference, and the case is judged by the definition under Flip-flop. Its start state and its step are therefore not the characteriser's. In runs of the work tree on commit 48ce238 on an 8-core machine, the flip-flop cases failed 11 of 18 at each corner on the Liberty files of 48ce238, every one on the optimistic side, and ``make constraints`` then passed all 102 constraints at each corner on the Liberty files written with the guard (the 84 of the precharged cells and the 18 of dv_tmrdff_1), in 161 s at typ_1p20V_25C and 160 s at slow_1p08V_125C side by side.

The bench writes build/bench/constraints_CORNER.txt with one line for each constraint and fails when a line fails or a constraint is missing from the Liberty file.

In a run of the work tree with the code of commit b4320df all 44 constraints passed at each corner (40 setup and hold entries and four pulse widths), in 104 s at typ_1p20V_25C and 102 s at slow_1p08V_125C with both corners side by side. The pulse widths were disturbed at the shortened value in every low-phase case and in 3 of 4 (universal gate) and 6 or 8 of 8 (voter) high-pulse cases. In the 2-core ``.ci/run`` of commit 52029a9, with the DCML and DFCML voters, all 84 constraints passed at each corner, in 257 s at typ_1p20V_25C and 255 s at slow_1p08V_125C: the setup and hold of every data edge of the four precharged cells (the three falling data edges of the DFCML voter that have no hold table among them, run at the failing bound) and their eight pulse widths.

Logic on the layout's own extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract`` writes a netlist only for a layout that matches its schematic, so a layout that fails lvs cannot be simulated through it. ``make truth`` (diffvoter/characterise/truth.py) extracts each layout with Magic and the kit's Magic set-up, with no comparison to the schematic, and simulates it at typ_1p20V_25C in one transient that holds every pair of consecutive input vectors once (the legal vectors, for a precharged cell). Each vector lasts a cycle of a 4 ns precharge and a 13 ns evaluate, at least the longest CLK pulse widths of the precharged cells at that corner, and the data moves 0.2 ns into the low phase of CLK. A precharged cell is judged at the end of both phases, a static cell at the end of the cycle, and each output must lie within 10% of VDD from the rail that its Liberty function gives. The outputs carry the smallest table load. The command names each output that differs and fails. It covers the combinational and precharged cells (``TRUTH_CELLS`` picks some), and the fault dcml_swapped_input uses it on its copy.

Flip-flop
---------

dv_tmrdff_1 holds three D flip-flops that take D on the rising edge of CLK and are cleared while RESET_B is low, with a majority gate from their outputs to Q. Liberty describes it with ``ff (IQ, IQN)``, where ``next_state`` is ``D``, ``clocked_on`` is ``CLK`` and ``clear`` is ``!RESET_B``, and Q has the function ``IQ``. diffvoter/characterise/sequential.py characterises it.

Every run starts from an operating point that already holds the state it needs, so no edge is spent on writing it. At the start of the session, short runs write each state (the clear released, a clock pulse, D moved), and ngspice's ``wrnodev`` records every node of the cell. For the delay tables, the energy and the pulse widths, eight records, one for each combination of stored level, CLK level and D level, are loaded as ``.nodeset`` lines into their own copies of the circuit, and each run selects the copy that matches its inputs with ``setcirc``. A run that starts with RESET_B low has a single operating point and uses the netlist without nodesets. Note that a nodeset taken at other input levels is not safe, because the held clock buffers, or the stack under the clocked inverter that takes D, can tip a latch when ngspice releases them. On the schematic netlist a single set of nodesets lost the stored 1 with CLK high in this way. Every run checks that Q starts at the level it should, and fails otherwise.

The setup, hold, recovery and removal runs start with CLK low from five more records, loaded as ``.ic`` lines, which the operating point keeps: each stored level with D at either level, and the clear held through a clock pulse with D high. In these states the node between the two PMOS devices of some stacks of the clocked inverters is cut off from both rails, or joined to a low node only through a PMOS device, so it keeps the level that the clock pulse left, where a nodeset lets it start from its leakage level. A constraint found from nodesets lies a few picoseconds on the optimistic side of one found after a clock pulse: at typ_1p20V_25C, with D falling after CLK and both slews 0.2 ns, Q was late by 10% with D at 45.2 ps from nodesets and at 48.2 ps after a clock pulse 1.5 ns earlier (work-tree runs on commit 48ce238).

.. list-table::
   :header-rows: 1

   * - Liberty entry
     - how it is measured
   * - Q from CLK, ``rising_edge``: cell_rise, cell_fall and both transitions
     - CLK rises with D at the level the cell does not store, 5 by 5 over CLK slew and load, refined at sharp bends as under Tables and side states
   * - Q from RESET_B, ``clear``, ``positive_unate``: cell_fall and fall_transition
     - RESET_B falls with the cell storing 1, 5 by 5. The four levels of CLK and D are side states, chosen as under Tables and side states, except that a state is only added when it is slower than those already chosen by more than 0.2%
   * - ``setup_rising`` and ``hold_rising`` on D
     - rise_constraint (D rising) and fall_constraint (D falling), 3 by 3 over D slew and CLK slew
   * - ``recovery_rising`` and ``removal_rising`` on RESET_B
     - rise_constraint (the release of the clear), 3 by 3 over RESET_B slew and CLK slew
   * - ``min_pulse_width`` on CLK and RESET_B
     - rise_constraint is the high pulse and fall_constraint the low pulse, over the pulsed pin's slew. The cell has no ``min_pulse_width_high`` or ``min_pulse_width_low`` attribute, because OpenSTA would apply its single value, the width at the slowest ramp, to every clock
   * - internal_power of Q
     - energy of the CLK rise that switches Q, less the energy of a CLK rise that leaves Q alone, and the energy of the clear
   * - internal_power of CLK
     - energy of a CLK rise and of a CLK fall with D equal to the stored level, the mean of both levels
   * - capacitance
     - D moving with CLK low and high, CLK from its rising runs and the edges that leave Q alone, RESET_B from the clear runs and from its release, the largest of each at 0.2 ns
   * - leakage
     - every input vector with each level the cell can store in it (12 states), with Q in ``when``

Setup, hold, recovery and removal are searched at the smallest load (1 fF) with the constraint slews 0.02, 0.2 and 1.5 ns. The constrained pin reaches 50% the searched time before the rising CLK (setup, recovery) or after it (hold, removal). Each search starts from a state in which the clock edge changes Q, except removal, where Q must stay cleared.

.. list-table::
   :header-rows: 1

   * - constraint
     - start
     - Q must
   * - setup, D rising
     - storing 0, D low
     - rise
   * - setup, D falling
     - storing 1, D high
     - fall
   * - hold, D rising
     - storing 1, D low
     - fall (take the old D)
   * - hold, D falling
     - storing 0, D high
     - rise (take the old D)
   * - recovery
     - RESET_B low, D high
     - rise
   * - removal
     - RESET_B low, D high
     - stay low

A run works when Q ends within 10% of VDD of the level it must take and crosses half the swing at most 10% later than in a reference run at the passing bound. Where Q must stay low, it must also never move by more than 10% of VDD. The passing bound has both ramps apart by 0.3 ns on the safe side, and the failing bound by 0.3 ns on the other side. The reference run must work, and the search follows as under Searches. The recovery and removal tables start from the shape of the setup and hold tables of a rising D, because the release of the clear races the clock as D does. This definition is what signoff's arcs check asks for. At the value plus its margin the cell stores the level, and at 30% short of the value (or at least 10% of the fastest CLK-to-Q delay) Q is either lost or pushed out well beyond the 1% that the check allows, since it is already pushed out by 10% at the value.

A pulse works when Q takes its new level at most 10% later than after a pulse one window long. The high and the low CLK pulse are timed from the rising edge that captures, and each is run towards both levels (D opposite the stored level). The RESET_B pulse is timed from its falling edge and run with CLK low and high. A width must work in each of these cases. A pulse of 1.01 times its own ramp that works is taken as it is, because a shorter pulse has no flat part, and signoff does not shorten a pulse below its ramp either.

Searches take the tables' options and at least 40 time steps instead of 100. A setup, hold, recovery or removal entry is the edge that its search found plus two resolutions of that search, and one more run at that value must work, or the cell fails. The two resolutions cover what the step count and the recorded start leave: at the three slew pairs that the constraint bench applies, at both corners of the extracted cell, edges searched from the passing and failing bounds lay between 0.74 resolutions above and 1.00 resolution below the edges of plain transients that write the state with a clock pulse and take at most 5 ps steps (work-tree runs on commit 48ce238). The pulse widths are the searched edges as they are.

The table gives the figures of dv_tmrdff_1 in the committed Liberty files, each at the index point named in its row.

.. Block tmrdff, generated by ``python -m diffvoter.figures`` from the committed Liberty files. Do not edit it by hand.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to Q rise, fall (ps) at CLK slew 0.2 ns and 0.04 pF
     - 707.5, 497.7
     - 1096.7, 767.5
   * - RESET_B to Q fall (ps) at RESET_B slew 0.2 ns and 0.04 pF
     - 415.5
     - 630.8
   * - setup, D rising and falling (ps) at D and CLK slew 0.2 ns
     - 74.1, 53.3
     - 115.2, 104.1
   * - hold, D rising and falling (ps) at D and CLK slew 0.2 ns
     - -52.1, 50.7
     - -84.9, 71.1
   * - recovery, removal (ps) at RESET_B and CLK slew 0.2 ns
     - 35.8, -22.9
     - 56.7, -36.8
   * - CLK high, CLK low, RESET_B low pulse width (ps) at a slew of 0.2 ns on the pulsed pin
     - 336.7, 336.7, 336.7
     - 385.7, 455.9, 363.7
   * - capacitance attribute of D, CLK, RESET_B (fF)
     - 17.1, 23.8, 23.3
     - 16.8, 23.5, 23.1

.. End of block tmrdff

A pulse width of exactly 1.01 times its ramp (336.7 ps at a 0.2 ns slew, 2525.0 ps at 1.5 ns) is not a measured edge. It means that the cell already worked with the shortest pulse that has a flat part.

The transients and CPU seconds of each part are in the profile under Run times.

The ``signoff run`` of the 2-core ``.ci/run`` of commit fc241a4 passed with these Liberty and Verilog files. Its arcs check simulated 24 items of dv_tmrdff_1 at each corner, and every setup, hold, recovery, removal and pulse width worked at its value plus margin and was disturbed 30% short of it, at one grid point each. Its logic check agreed with the Liberty function and the Verilog model in 55 steps at each corner. An earlier run of these checks during the characterisation work of commit d263fcc, on dv_tmrdff_1 alone and an earlier extraction of its layout, also carried ``min_pulse_width_high`` and ``min_pulse_width_low`` attributes, which the arcs check noted as not simulated. They were dropped afterwards for the reason given above.

SET filter
----------

dv_setfilter_1 is characterised as a static cell with the function Y = A. Its positive_unate arc from A to Y carries the filter's whole delay: at 0.2 ns and 0.04 pF the Liberty files of commit 29a79cb give 721 ps rising and 768 ps falling at typ_1p20V_25C, and 1142 and 1181 ps at slow_1p08V_125C, and the delay element is the larger part of it. The Verilog model is ``assign Y = A`` with those delays, so a simulation of the model passes short pulses that the cell removes. Note that the filter's pulse rejection is not in the Liberty files, and timing analysis sees it only as that delay.

The filter's own figures come from the project's pulse-rejection bench, ``python -m diffvoter.characterise.rejection dv_setfilter_1``, which signoff runs as the bench ``setfilter`` on the extracted cell at each corner. It drives A with a pulse between straight 20 ps ramps, measured from 50% to 50%, with 10 fF on Y, and calls the pulse rejected when Y stays within 10% of VDD of its resting rail for the rest of a run that goes on 3 ns past the pulse. It searches the widest rejected pulse by ten bisections between 25 ps and 1.5 ns (a resolution of 1.44 ps), for a high pulse on a low A and a low pulse on a high A, after simulating both bounds. A search whose lower bound is not rejected or whose upper bound is, an ngspice error, and a missing or garbled waveform all end the bench with an error and no figure. It then runs a 1 ns pulse of each kind and reports how far Y swung, as a share of VDD, which counts the overshoot past the far rail. Two rows of the specification bind the results at both corners:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - setfilter_rejected
     - the narrower of the widest rejected high and low pulses
     - at least 400 ps
   * - setfilter_passed
     - the smaller swing of Y after a 1 ns high or low pulse
     - at least 0.9 of VDD

Above the widest rejected pulse Y makes a partial glitch over a band of widths, about 30 ps wide for a high pulse on the schematic at typ_1p20V_25C (0.22 of VDD at 380 ps and 0.57 at 390 ps, in a work-tree run), and wider for a low pulse and at slow_1p08V_125C, so the rows leave room on both sides. signoff's bench on the extracted cell gave 484.5 ps and 785.55 ps at the two corners, and a swing of at least 1.0331 of VDD, in the 2-core ``.ci/run`` of commit 29a79cb. tests/test_rejection.py holds a pulse one resolution under the found width to its rejection and one 3 ps over it to its passing, and compares the width with a second simulation: a ring of five of the delay element's inverters gives one stage delay, and four of them come to 0.76 of the widest rejected high pulse and 0.74 of the low one on the schematic at typ_1p20V_25C (282.8 ps against 371.4 and 381.4 ps, a work-tree run of the test on top of commit 0bd1df0). The test bounds this ratio between 0.6 and 1.2, which a factor of 2 either way fails. The inverter in the ring has no C-element after it and no wiring, which is why four stages come short of the width.

Liberty and Verilog
-------------------

lib/diffvoter_typ_1p20V_25C.lib and lib/diffvoter_slow_1p08V_125C.lib hold every cell with logic. dv_fill_1 has no outputs, so it has no Liberty group and no Verilog model, and signoff's logic check notes it as a cell with nothing to simulate. dv_tie_1 has functions ``1`` and ``0`` and no arcs.

The Verilog models in verilog/ are written from the typical Liberty file by diffvoter/verilog.py. Each output is a continuous assignment of the Liberty function. Each specify path carries the cell_rise and cell_fall entries of its arc at 0.2 ns and 0.04 pF, and a comment above it names the two table entries, which tests/test_verilog.py holds to the Liberty file.

A cell with an ``ff`` group gets a register that an ``always`` block sets on the clock edge and clears on the clear, with Q assigned from it. Its specify block has an edge-sensitive path from CLK and one from RESET_B, a ``$setuphold`` for each edge of D, a ``$recrem`` for the release of RESET_B, and a ``$width`` for each pulse width. Constraints are taken at 0.2 ns on both pins and pulse widths at 0.2 ns, and each carries a comment that names its table entries. Icarus Verilog compiles the timing checks but does not apply them.

Failures
--------

A run fails, and writes nothing, on any ngspice error line, a time-out of 600 s on one batch of commands, a waveform file that is missing, garbled or too short, an output that does not cross a threshold, an output that never settles, a pin capacitance or leakage that is not positive, and a netlist whose ports differ from the cell's. The message names the cell, the corner, the arc, the side state and the table point. No figure is ever written as zero in place of a failed one.

Checks against hand calculations
--------------------------------

signoff simulates the delays, slews, pin capacitances, leakage and the sum of the two energies again. Three figures are also held to hand calculations in tests/test_figures.py, on the committed typical Liberty. The first table gives each hand calculation and the bound that the test puts on the Liberty figure, and the second the Liberty figures themselves. ``pytest -s tests/test_figures.py`` prints both sides of each comparison.

.. list-table::
   :header-rows: 1

   * - figure
     - hand calculation
     - bound in the test
   * - pin A capacitance of dv_inv_1
     - 4.222 fF from the gate area, the kit's PSP oxide, overlap and fringe parameters with pre_layout=0, full Miller doubling of the gate-drain part, and the extracted wiring (diffvoter/characterise/hand.py)
     - hand over Liberty from 1.0 to 1.45
   * - supply energy of one rise and one fall of dv_inv_1 at 300 fF and 20 ps, which is rise_power + fall_power + C_load VDD\ :sup:`2` in the Liberty
     - (C_load + 2 fF) VDD\ :sup:`2` = 434.9 fJ, with 2 fF for the cell's own output (drain junctions, overlap and wiring)
     - 0.95 to 1.1
   * - rise_power and fall_power of dv_inv_1 at 300 fF and 20 ps
     - 2 fF VDD\ :sup:`2` = 2.88 fJ for the rise, which charges the cell's own output, and near zero for the fall
     - rise from 0.5 to 2.5 times the hand figure, fall under half the rise

.. Block inverter-energy, generated by ``python -m diffvoter.figures`` from the committed Liberty files. Do not edit it by hand.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
   * - pin A capacitance (fF)
     - 3.529
   * - rise_power + fall_power + C_load VDD\ :sup:`2` at input slew 0.02 ns and 0.3 pF (fJ)
     - 436.5
   * - rise_power, fall_power at input slew 0.02 ns and 0.3 pF (fJ)
     - 4.74, -0.25

.. End of block inverter-energy

The hand estimate of the capacitance is high because it takes the whole oxide capacitance for the channel and a complete Miller doubling. A factor of 2 in the capacitance or the supply energy, or rise_power and fall_power swapped, falls outside its bound.

Comparison with the kit's inverter
----------------------------------

dv_inv_1 has the same two transistors as the kit's sg13g2_inv_1. ``make kit-compare`` extracts sg13g2_inv_1 with the same ``signoff extract`` commands, characterises it with the same code at both corners and writes study/kit/dv_inv_1.rst. In that report, as written at commit 6074f58, at a 70 ps input slew dv_inv_1 is 4.6% slower at 1 fF at the typical corner (4.3% at the slow corner), because the ring template's longer gate and drain wiring adds about 1.3 fF, and 0.1% slower at 300 fF. Its area is 9.6768 um\ :sup:`2` against 5.4432 um\ :sup:`2`, a ratio of 1.78.

Run times
---------

CI rebuilds every table on each landing, so the characterisation time is a budget of its own: the plan gives the Liberty step 40 minutes on 2 cores for both corners and keeps 9 minutes as a goal. Each run records in its JSON output the transients and the CPU seconds (of ngspice and of the characteriser) of each part, and ``make profile`` prints them by cell and corner. The table below was written by ``python -m diffvoter.characterise.report`` from the run that it names. The Makefile starts the slowest cells first (LIBERTY_ORDER), so that the two corners of the flip-flop run side by side.

.. Block profile, generated by ``python -m diffvoter.characterise.report`` from the characteriser's output. Do not edit it by hand.

.. list-table:: Transients and CPU seconds by part, the 2-core .ci/run of commit acfc7c6
   :header-rows: 1

   * - cell
     - part
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - dv_tmrdff_1
     - stored states
     - 13, 13 s
     - 13, 13 s
   * - dv_tmrdff_1
     - leakage
     - 0, 0 s
     - 0, 0 s
   * - dv_tmrdff_1
     - side-state probes
     - 30, 13 s
     - 30, 12 s
   * - dv_tmrdff_1
     - grid
     - 108, 49 s
     - 108, 46 s
   * - dv_tmrdff_1
     - other side states
     - 0, 0 s
     - 20, 8 s
   * - dv_tmrdff_1
     - energy and pin capacitance
     - 26, 7 s
     - 26, 7 s
   * - dv_tmrdff_1
     - setup
     - 178, 107 s
     - 186, 106 s
   * - dv_tmrdff_1
     - hold
     - 200, 106 s
     - 206, 105 s
   * - dv_tmrdff_1
     - recovery
     - 79, 47 s
     - 90, 50 s
   * - dv_tmrdff_1
     - removal
     - 88, 45 s
     - 92, 49 s
   * - dv_tmrdff_1
     - pulse widths
     - 77, 48 s
     - 131, 72 s
   * - dv_tmrdff_1
     - other
     - 0, 0 s
     - 0, 0 s
   * - dv_tmrdff_1
     - total
     - 799, 434 s
     - 902, 468 s
   * - dv_ldcml_maj3_1
     - evaluated states
     - 8, 2 s
     - 8, 2 s
   * - dv_ldcml_maj3_1
     - leakage
     - 0, 0 s
     - 0, 0 s
   * - dv_ldcml_maj3_1
     - side-state probes
     - 80, 10 s
     - 80, 10 s
   * - dv_ldcml_maj3_1
     - grid
     - 144, 15 s
     - 144, 17 s
   * - dv_ldcml_maj3_1
     - bend points
     - 74, 7 s
     - 51, 5 s
   * - dv_ldcml_maj3_1
     - other side states
     - 150, 14 s
     - 88, 11 s
   * - dv_ldcml_maj3_1
     - energy and pin capacitance
     - 24, 2 s
     - 24, 2 s
   * - dv_ldcml_maj3_1
     - setup
     - 889, 71 s
     - 853, 66 s
   * - dv_ldcml_maj3_1
     - hold
     - 781, 99 s
     - 772, 93 s
   * - dv_ldcml_maj3_1
     - pulse widths
     - 281, 40 s
     - 282, 48 s
   * - dv_ldcml_maj3_1
     - other
     - 0, 0 s
     - 0, 0 s
   * - dv_ldcml_maj3_1
     - total
     - 2431, 259 s
     - 2302, 252 s
   * - dv_dcml_maj3_1
     - evaluated states
     - 8, 2 s
     - 8, 2 s
   * - dv_dcml_maj3_1
     - leakage
     - 0, 0 s
     - 0, 0 s
   * - dv_dcml_maj3_1
     - side-state probes
     - 80, 7 s
     - 80, 7 s
   * - dv_dcml_maj3_1
     - grid
     - 144, 11 s
     - 144, 11 s
   * - dv_dcml_maj3_1
     - bend points
     - 76, 6 s
     - 59, 4 s
   * - dv_dcml_maj3_1
     - other side states
     - 150, 12 s
     - 102, 7 s
   * - dv_dcml_maj3_1
     - energy and pin capacitance
     - 24, 2 s
     - 24, 1 s
   * - dv_dcml_maj3_1
     - setup
     - 857, 49 s
     - 861, 46 s
   * - dv_dcml_maj3_1
     - hold
     - 740, 60 s
     - 754, 65 s
   * - dv_dcml_maj3_1
     - pulse widths
     - 280, 30 s
     - 284, 33 s
   * - dv_dcml_maj3_1
     - other
     - 0, 0 s
     - 0, 0 s
   * - dv_dcml_maj3_1
     - total
     - 2359, 179 s
     - 2316, 177 s
   * - dv_dfcml_maj3_1
     - evaluated states
     - 8, 2 s
     - 8, 2 s
   * - dv_dfcml_maj3_1
     - side-state probes
     - 96, 11 s
     - 108, 16 s
   * - dv_dfcml_maj3_1
     - grid
     - 174, 13 s
     - 195, 16 s
   * - dv_dfcml_maj3_1
     - bend points
     - 67, 5 s
     - 57, 4 s
   * - dv_dfcml_maj3_1
     - other side states
     - 178, 16 s
     - 234, 21 s
   * - dv_dfcml_maj3_1
     - energy and pin capacitance
     - 12, 1 s
     - 12, 1 s
   * - dv_dfcml_maj3_1
     - setup
     - 452, 23 s
     - 434, 20 s
   * - dv_dfcml_maj3_1
     - hold
     - 214, 22 s
     - 217, 20 s
   * - dv_dfcml_maj3_1
     - pulse widths
     - 293, 26 s
     - 303, 32 s
   * - dv_dfcml_maj3_1
     - other
     - 0, 0 s
     - 0, 0 s
   * - dv_dfcml_maj3_1
     - total
     - 1494, 118 s
     - 1568, 132 s
   * - dv_ldcml_ug_1
     - evaluated states
     - 4, 1 s
     - 4, 1 s
   * - dv_ldcml_ug_1
     - side-state probes
     - 40, 3 s
     - 40, 3 s
   * - dv_ldcml_ug_1
     - grid
     - 144, 11 s
     - 144, 9 s
   * - dv_ldcml_ug_1
     - bend points
     - 88, 6 s
     - 78, 4 s
   * - dv_ldcml_ug_1
     - other side states
     - 132, 13 s
     - 106, 7 s
   * - dv_ldcml_ug_1
     - energy and pin capacitance
     - 8, 1 s
     - 8, 0 s
   * - dv_ldcml_ug_1
     - setup
     - 556, 22 s
     - 549, 22 s
   * - dv_ldcml_ug_1
     - hold
     - 442, 26 s
     - 454, 28 s
   * - dv_ldcml_ug_1
     - pulse widths
     - 123, 8 s
     - 128, 11 s
   * - dv_ldcml_ug_1
     - other
     - 0, 0 s
     - 0, 0 s
   * - dv_ldcml_ug_1
     - total
     - 1537, 91 s
     - 1511, 85 s
   * - dv_maj3_1
     - side-state probes
     - 60, 5 s
     - 60, 6 s
   * - dv_maj3_1
     - grid
     - 216, 18 s
     - 216, 18 s
   * - dv_maj3_1
     - bend points
     - 15, 1 s
     - 12, 1 s
   * - dv_maj3_1
     - other side states
     - 120, 10 s
     - 120, 9 s
   * - dv_maj3_1
     - other
     - 0, 0 s
     - 0, 0 s
   * - dv_maj3_1
     - total
     - 411, 34 s
     - 408, 34 s
   * - dv_setfilter_1
     - side-state probes
     - 10, 2 s
     - 11, 2 s
   * - dv_setfilter_1
     - grid
     - 72, 10 s
     - 72, 12 s
   * - dv_setfilter_1
     - other
     - 0, 0 s
     - 0, 0 s
   * - dv_setfilter_1
     - total
     - 82, 12 s
     - 83, 14 s
   * - dv_buf_2
     - side-state probes
     - 10, 1 s
     - 10, 0 s
   * - dv_buf_2
     - grid
     - 72, 3 s
     - 72, 3 s
   * - dv_buf_2
     - bend points
     - 12, 1 s
     - 12, 1 s
   * - dv_buf_2
     - other
     - 0, 0 s
     - 0, 0 s
   * - dv_buf_2
     - total
     - 94, 5 s
     - 94, 4 s
   * - dv_inv_1
     - side-state probes
     - 10, 0 s
     - 10, 0 s
   * - dv_inv_1
     - grid
     - 72, 1 s
     - 72, 1 s
   * - dv_inv_1
     - bend points
     - 67, 1 s
     - 51, 1 s
   * - dv_inv_1
     - other
     - 0, 0 s
     - 0, 0 s
   * - dv_inv_1
     - total
     - 149, 3 s
     - 133, 3 s
   * - dv_tie_1
     - other
     - 0, 0 s
     - 0, 0 s
   * - dv_tie_1
     - total
     - 0, 0 s
     - 0, 0 s

The 20 runs took 2304 CPU seconds in all.

.. End of block profile

The step times below are those of ``.ci/run`` on clean clones with an empty HOME, pinned to two cores with ``taskset -c 0,1``, at commit d263fcc (before the searches and the bend selection of Searches and Tables and side states), at commit fc241a4 (after them), at commit 52029a9 (with the DCML and DFCML voters and dv_buf_2), at commit 0bd1df0 and at commit acfc7c6. The DCML voter costs about as much as the latched voter, and the DFCML voter less, because each of its data pins has one case and its falling data edges need no hold search. At 0bd1df0 the pulse-width runs take a 400th of the run as their time step (see Precharged cells), each fault remakes only its own cell's layout, the plain-deck tests run beside the others, and the DFCML voter's own logic step is gone. The whole run then took 3020 s and the Liberty step 2080 s. At acfc7c6 the library has the SET filter, the flip-flop's constraint searches take the tables' options from a clocked start, the precharge edges start from recorded evaluates, and the constraint bench applies the flip-flop's constraints. That run took 1685 s, and the Liberty step 1156 s, within the plan's 40 minutes and still over its 9-minute line (brief:budget:liberty_time in signoff/pending). It ran on another machine, whose cores ran the unchanged grid of dv_tmrdff_1 at typ_1p20V_25C in 49 CPU seconds where the run of 0bd1df0 took 147, so the last column compares machines as well as code.

.. list-table::
   :header-rows: 1

   * - step
     - d263fcc
     - fc241a4
     - 52029a9
     - 0bd1df0
     - acfc7c6
   * - install
     - 55 s
     - 51 s
     - 46 s
     - 53 s
     - 21 s
   * - layouts and LEF
     - 36 s
     - 32 s
     - 45 s
     - 50 s
     - 24 s
   * - storage-node spacing
     - 2 s
     - 1 s
     - 3 s
     - 2 s
     - 1 s
   * - extraction
     - 5 s
     - 5 s
     - 6 s
     - 6 s
     - 3 s
   * - ``make -j liberty``, six (nine at 52029a9 and 0bd1df0, ten at acfc7c6) cells at two corners
     - 2258 s
     - 1399 s
     - 2478 s
     - 2080 s
     - 1156 s
   * - constraint bench, two corners
     - 117 s
     - 90 s
     - 258 s
     - 195 s
     - 144 s
   * - routed block
     - 33 s
     - 24 s
     - 45 s
     - 36 s
     - 11 s
   * - DFCML logic at its least load
     -
     -
     - 23 s
     -
     -
   * - unit tests
     - 128 s
     - 110 s
     - 188 s
     - 157 s
     - 121 s
   * - sign-off
     - 332 s
     - 352 s
     - 728 s
     - 439 s
     - 204 s
   * - whole ``.ci/run``
     - 2966 s
     - 2064 s
     - 3820 s
     - 3020 s
     - 1685 s

