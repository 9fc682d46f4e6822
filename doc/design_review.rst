Design review
=============

This table keeps the findings against the diffvoter plan and what in the project answers each. The first set (R, r, n) comes from the review held on the plan before any design work; its fixes were written into the plan. The second set (C) comes from a second reading of the plan, filed as an issue, and the third (S) from a fresh look at the plan with the C fixes, made for this project by one reviewer who was given only the requirements and the plan.

A finding whose part is not built yet names its row in signoff/pending, where it stays until the part and its test exist.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - pSD over the ptap ring came within 0.18 um (rail stripe) and 0.26 um (middle stripe) of NMOS gates, against pSD.j's 0.30 um.
     - serious
     - The ring's pSD encloses the ptap by 0.03 um toward the NMOS (pSD.c1) and is 0.31 um wide (pSD.a). The contacted pads of the middle stripe reach down to 1.57 um in pSD, so the NMOS window ends at 1.27 um and holds a 0.79 um finger, not 0.80.
     - signoff drc and abutment on dv_inv_1, dv_tie_1 and dv_fill_1; tests/test_template.py (a step past pSD.j at either end of the NMOS window is refused)
   * - R2
     - The dynamic cells' functions left out CLK, so the logic check fails during precharge.
     - serious
     - Functions carry the clock: ``Y = !CLK | f``, ``Y_N = !CLK | !f``.
     - signoff logic and liberty on dv_ldcml_ug_1 and dv_ldcml_maj3_1 at both corners; tests/test_dynamic.py (test_liberty_functions_precharge and test_verilog_functions_precharge hold both outputs high in every input state with CLK low, in the committed Liberty and in the committed Verilog under Icarus Verilog). The DCML and DFCML voters join these tests when they are drawn.
   * - R3
     - Hold against the rising edge lets data change during evaluate.
     - serious
     - Setup against the rising edge, hold against the falling edge, a minimum CLK high pulse width; the block clocks the dynamic cells with the inverted clock.
     - tests/test_dynamic.py (test_change_two_ns_into_evaluate_is_a_hold_violation: on the extracted dv_ldcml_ug_1 and dv_ldcml_maj3_1, A swapped 2 ns into a 4 ns evaluate is judged disturbed, and every committed hold lies after that change); setup_rising and hold_falling tables and min_pulse_width_high in lib/; block/instances.toml (u_clk_n). signoff's arcs check notes that it does not simulate the constraints of these cells, so they are open under brief:case:dynamic_constraints until the project's own constraint bench exists.
   * - R4
     - At near threshold the ss 125 C corner is faster than tt.
     - serious
     - V_NT is chosen at the worse of ss -40 C and ss 125 C, and the slow column names which.
     - not built: brief:study:supply_sweep, brief:study:vnt_confirm
   * - R5
     - An exp strike pulse falls between time steps and delivers a fraction of its charge.
     - serious
     - Forced time points for 300 ps after the strike, delivered charge measured, run voided beyond 1%.
     - not built: brief:study:critical_charge
   * - R6
     - A recovering node is never seen to flip, so the search returns its upper bound as a figure.
     - serious
     - Upset is a crossing at any time up to capture, strikes at 10, 50 and 90% of the phase, both bounds simulated, "> 200 fC" reported as such.
     - not built: brief:study:critical_charge
   * - R7
     - The rank faults were never caught, because the independent check compared against a stale ranking.
     - serious
     - The independent check is a bench of the same configuration, bound by goals between 0.9 and 1.1.
     - not built: brief:study:crosscheck, brief:fault:rank_clock_edge, brief:fault:rank_charge_scale
   * - R8
     - The SET filter's guard gate is symmetric, so no bench sees its inputs swapped.
     - serious
     - The swap must fail LVS only; a second fault bypasses the delay and must fail the pulse-rejection row.
     - not built: brief:fault:setfilter_swapped, brief:fault:setfilter_bypassed
   * - R9
     - 200 Monte Carlo samples with full searches need 142 minutes.
     - serious
     - One 8-cycle transient per sample, at tt and V_NT only.
     - not built: brief:study:monte_carlo
   * - R10
     - The supply sweep had no budget.
     - serious
     - The sweep runs in ``make study``; CI confirms V_NT and 25 mV below.
     - not built: brief:study:supply_sweep, brief:study:vnt_confirm
   * - R11
     - Critical charge over every node exceeded the CI budget.
     - serious
     - 9-step log search; CI strikes output nodes only, ``make study`` the inner ones.
     - not built: brief:study:critical_charge, brief:study:critical_charge_inner
   * - R12
     - Liberty at two corners took 16 to 152 minutes.
     - serious
     - Slowest side state at the centre point only, 3 by 3 constraints, one ngspice process per cell and corner.
     - the measured time of ``make liberty`` in doc/characterisation.rst, with 3 by 3 constraint tables on every data pin of the two latched DCML cells: 1145 s on 2 cores at commit 450d95d, over the plan's 9-minute line, which stays open as brief:budget:liberty_time in signoff/pending
   * - r1
     - Uncontacted middle stripes fail LU.d on a wide cell.
     - minor
     - Contacted pads at most 3.5 um apart and 0.24 um (pad centre) from each edge, Metal1 inside the cell.
     - tests/test_template.py (pad spacing for 1 to 39 sites); signoff drc of each cell; signoff routed runs the kit's DRC on the block's rows of abutted cells
   * - r2
     - Pins between Metal2 tracks block two tracks each.
     - minor
     - Metal2 and Metal4 tracks with a 0.24 um offset, read by the block flow from the template.
     - block/tmr_slice.tcl; signoff routed
   * - r3
     - Every gate needs its own poly contact pad, which sets the width of series stacks.
     - minor
     - Stated in doc/template.rst; the area column of the ranking carries it.
     - dv_maj3_1 is 8 sites wide for its six gate columns (doc/generation.rst); the ranking is not built: brief:study:ranking
   * - r4
     - The inverter's area was read as 4/3 of the kit's.
     - minor
     - Stated as 1.78.
     - tests/test_template.py (area ratio); doc/template.rst
   * - r5
     - Monte Carlo samples are mismatch only.
     - minor
     - Samples are mismatch; the corners cover global variation.
     - not built: brief:study:monte_carlo
   * - r6
     - Equation 11 needs a complementary input, and DFCML is single-ended.
     - minor
     - For DFCML, x is the input voltage less VDD/2.
     - not built: brief:study:noise_margin
   * - r7
     - Sizing and V_NT depend on each other.
     - minor
     - Size at 1.2 V, sweep, size again at V_NT, sweep once more.
     - not built: brief:study:sizing_1p2, brief:study:sizing_vnt
   * - r8
     - A floating DCML output droops at ff 125 C.
     - minor
     - A retention row per dynamic cell.
     - not built: brief:study:retention
   * - r9
     - The keeper-open fault had no limit signoff can judge.
     - minor
     - A command strikes the copy's and the intact cell's output and reports the lower charge.
     - not built: brief:fault:ldcml_keeper_open
   * - r10
     - All 200 samples passing still accepts 0.5% failing voters.
     - minor
     - The row is judged at 3 sigma from the mean.
     - not built: brief:study:monte_carlo
   * - n1
     - Fail each CI step on its own time line.
     - not adopted
     - Times vary between runs; each step prints its time and scope is cut against measured times.
     - .ci/run prints each step's time

Second reading (C)
------------------

The cases below were found by reading the plan and the specification. The reviewer's runs named in the last column are toy voters at schematic level on the kit's models (study/review), which show whether a case can happen and give no library figure. Every part they touch is not built yet, so each fix is written into the row of signoff/pending that stands for the part, and each case stays listed there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Nothing bounds the precharge time. A DCML voter whose low phase is shorter than its precharge starts evaluate with an output below VDD, and setup, hold and the high pulse width all pass. The case holds: the toy DCML voter at 16 fF needs 283 to 349 ps to precharge at tt 1.2 V, so precharge limits it to 1.00 to 1.24 GHz against 1.87 GHz from evaluate (phases.py).
     - serious
     - A minimum CLK low pulse width in Liberty, measured until both outputs are within 10% of VDD at the largest load with the next vector held; the toggle rate takes the lower of the evaluate and precharge limits (see S2, S3).
     - min_pulse_width_low of dv_ldcml_ug_1 and dv_ldcml_maj3_1 in lib/ at both corners; tests/test_precharge_figures.py (the width in a plain deck, 5% short of it, and a hand calculation); the toggle-rate definition in the study document; not built for the DCML and DFCML voters: brief:case:precharge_low_pulse; toggle rate not measured: brief:study:toggle_rate
   * - C2
     - One particle on a clock or reset node shared by two TMR copies upsets both, and the spacing check only measures storage nodes. The case holds and reaches outside the cell: three kit flip-flops on one clock driver all flip for a 50 fC strike on it at 1.2 V and 10 fC at 0.5 V (clock_set.py, reset_set.py).
     - serious
     - Each copy has its own local clock and reset buffers, whose nodes are listed in cells/dv_tmrdff_1.storage, and the spacing rule covers them (see S4, S5).
     - dv_tmrdff_1 with a clock buffer (ckn, ckp) and a reset buffer (r) in each copy, listed in cells/dv_tmrdff_1.storage; the spacing check in CI (``make spacing``); the faults tmr_shared_clock (lvs and the spacing check), tmr_clock_spacing and tmr_reset_spacing. The charge of the shared CLK and RESET_B nets outside the cell is not measured: brief:study:tmr_pin_charge
   * - C3
     - V_NT can be set where a floating dynamic output does not last the 500 ns evaluate of 1 MHz at ff 125 C. The case holds: the toy DCML voter with a 0.50 um precharge PMOS loses 31 to 39% of VDD at 1 to 2 fF between 0.40 and 0.50 V (retention_wp.py).
     - serious
     - At V_NT each dynamic voter holds both outputs to the end of evaluate at 1 MHz at ff 125 C, at the smallest load and the worst vector; a voter that fails is a listed miss of the ranking (see S6, S7).
     - not built: brief:case:retention_at_vnt
   * - C4
     - The charge drawn by the CLK and data inputs comes from the bench's sources, so the dynamic voters' energy is counted short, and their complement inverters are left out. The case holds: the toy DCML voter draws 16.7 fJ per cycle and its drivers 23.2 fJ at tt 1.2 V, 2 fF, 500 MHz (energy.py).
     - serious
     - Power benches drive CLK and every data pin from dv_inv_1 on the metered supply, and DCML and LDCML voters carry the area and energy of their three complement inverters (see S8).
     - not built: brief:case:driver_energy
   * - C5
     - The ranking's least critical charge comes from output nodes only, while an inner node can upset at a lower charge. Read only, not simulated.
     - serious
     - ``make study`` records each voter's least node and the state that gives it; CI strikes that node as well as the outputs, and the ranking and the independent check take the lowest (see S9, S10).
     - not built: brief:case:inner_node_charge
   * - C6
     - A Monte Carlo row judged at 3 sigma on delay and energy passes voters that decide wrongly in a few samples. Read only, not simulated.
     - serious
     - The row fails on any wrong or missing decision in any sample, with every input vector in each sample's sequence; delay keeps a 3 sigma bound (see S11, S12).
     - not built: brief:case:mc_function

Fresh look at the fixes (S)
---------------------------

One reviewer who had taken no part in the plan was given the requirements, the plan and the fixes of C1 to C6, and worked concrete cases through them. The runs are in study/review. Every finding is on a part not built yet, so each is carried by a row of signoff/pending and enters the part's own tests when it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The reviewer reports that signoff does not simulate setup, hold or pulse width of a cell with ``precharge = "!CLK"`` and only notes it, so the constraints of C1 and R3 would pass unchecked. This was read from signoff's behaviour and will be seen in the arcs note once the LDCML cells have Liberty.
     - serious
     - Confirmed by the arcs check of ``.ci/run`` at commit ee56d8e, whose report notes "entry types that are not simulated: min_pulse_width" and "not simulated, since no allowed input sequence shows them", followed by the 40 setup and hold tables of the two cells. The project's own bench applies each constraint of every dynamic cell at one table point (setup and hold at the centre and smallest load, the pulse widths at the largest load and CLK slew). Every case must work at the value and one must be disturbed at the value less the largest of 30% of its magnitude, 10% of the delay and 2 ps (t6), in place of the 70% first written here.
     - diffvoter/characterise/bench.py, run by ``make constraints`` in CI; tests/test_bench.py; the 'tool:' row brief:case:dynamic_constraints
   * - S2
     - The precharge time depends on the vector held through the low phase: 283, 304 and 349 ps at 16 fF and tt 1.2 V for 111, 110 and 000. The study and the independent check can differ by 1.24 to 1.77 if they take different vectors (phases.py).
     - serious
     - Precharge is measured with the next vector held through the low phase, the slowest one, by the characteriser, the study and the independent check alike.
     - the characteriser's low pulse width (every next vector, tests/test_dynamic.py test_low_width_from_the_slowest_pair in both orders); not built: brief:study:toggle_rate, brief:study:crosscheck
   * - S3
     - Nothing bounds the load on Y and Y_N: at ss 1.08 V, 32 fF needs 888 ps of precharge while the table stops at 16 fF (536 ps) (phases.py heavy).
     - minor
     - max_capacitance on Y and Y_N equal to the largest table load.
     - max_capacitance of 0.3 pF on every output in lib/; tests/test_dynamic.py (test_max_capacitance_is_the_largest_load); not built for the DCML and DFCML voters: brief:case:precharge_low_pulse
   * - S4
     - Three flip-flops, each with its own local clock inverters, still share one CLK and one RESET_B driver outside the cell, and one strike on that driver flips all three (C2 numbers).
     - serious
     - Not adopted for this release. dv_tmrdff_1 keeps one CLK and one RESET_B pin, because one ``ff`` group keeps timing analysis and clock-tree synthesis ordinary, so a strike on either net outside the cell can still reach all three copies (T1). The three-pin variant is left to the clock-gated TMR flip-flops of the next release.
     - the stretch row brief:study:tmr_pin_charge, which compares the critical charge of the CLK and RESET_B nets, driven by dv_buf_2, with one copy's least storage-node charge; not measured yet
   * - S5
     - The fault tmr_shared_clock joins two nets, so it fails LVS and the spacing check even if the storage list leaves out every buffer node; the listing is never tested.
     - minor
     - A second fault draws copy 2's clock buffer 0.4 um from copy 1's with the netlist unchanged; it must pass LVS and fail the spacing check.
     - the fault tmr_clock_spacing, whose command must print the violation of ckn_1 and ckp_2 at 0.400 um; the spacing check prints a violation only after its own comparison of the layout with the schematic has matched
   * - S6
     - Retention depends on load and vector: at ff 125 C, 0.45 V and 500 ns, a floating output loses 9.0% at 16 fF but 12.0% at 1 fF, and 3.4% for 111 against 12.0% for 110 (retention.py, retention_vec.py).
     - serious
     - Retention is measured at the smallest table load, over all eight vectors, on both outputs.
     - not built: brief:study:retention
   * - S7
     - A binding retention row at V_NT turns CI red for a legitimate study result, while the plan wants a failing voter kept as a listed miss.
     - serious
     - The row is a stretch row; rank.py marks the miss, and a goal requires the figure to be present.
     - not built: brief:case:retention_at_vnt
   * - S8
     - Energy has no independent check: a bench that leaves the drivers off the metered supply reports 2.4 times too little and nothing fails (energy.py).
     - serious
     - A goal sets a floor on each voter's energy per cycle from its Liberty pin capacitances, VDD squared and activity, with a fault that moves the drivers off the metered supply.
     - not built: brief:case:driver_energy
   * - S9
     - Critical charge depends on the vector: 2.62 fC for 111 and 101 against 3.13 fC for 110 and 011 on the toy DCML voter's Y at tt 1.2 V, outside the 0.9 to 1.1 goal of the independent check (qcrit_vector.py).
     - serious
     - The least-node record holds node, vector, polarity, phase and charge, and CI and the independent check strike exactly that state.
     - not built: brief:case:inner_node_charge
   * - S10
     - The least node is chosen only in ``make study``, whose digest covers the netlists and not the study code, so a sign or scale bug there leaves CI and the check agreeing on the wrong node. Read only.
     - minor
     - The independent check runs a coarse grid over every node at one condition and fails if a node is more than 10% below the recorded least.
     - not built: brief:case:inner_node_charge
   * - S11
     - Zero wrong decisions in 200 samples passes a voter that fails 0.5% of the time with probability 0.37, and a random 8-cycle stream misses a given vector with probability 0.34 (mc_odds.py).
     - serious
     - A fixed 8-cycle sequence holding all eight vectors, the zero count kept, and a continuous margin per sample (the worst dip of an output that must stay high, judged at 3 sigma against 10% of VDD).
     - not built: brief:case:mc_function
   * - S12
     - The Monte Carlo rows for delay and energy have no bound and no clock rate, so they cannot be written.
     - minor
     - Delay: mean plus 3 sigma of the time to full swing within 70% of evaluate at a stated clock. Energy: a stretch row.
     - not built: brief:case:mc_function

The reviewer also found that the locked corners have no ff corner, so the retention rows need an ff 125 C corner without Liberty, and every other spec row must then name its corners. This goes with brief:study:retention.

Review of the characterisation rules (V)
----------------------------------------

The latched DCML cells changed three rules of the plan's characterisation: side states beyond the centre point, setup and hold of the precharged cells as the edge of the plan's disturbance, and the CLK high pulse width. One reviewer who had taken no part in them was given the requirements of the LDCML issue, the plan and the three rules, and worked cases on the extracted netlists with ngspice decks of its own, against the Liberty of commit 422988e. It found V1 to V7 below. It also found that the side-state rule holds: in the 9 by 9 grids of every arc of both cells, each state that is slowest inside a table is also slowest at one of the five probe points.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Constraints were taken at 40 fF, but a light output is disturbed sooner. On dv_ldcml_ug_1 at typ_1p20V_25C a change of A at the table's hold of -0.320 ns flips both outputs at 1 fF, where the hold is -0.038 ns. On dv_ldcml_maj3_1 at slow_1p08V_125C the hold at 1 fF is +0.077 ns against -0.513 ns in the table, and setup at typ_1p20V_25C is 100.6, 89.9 and 25.2 ps at 1, 40 and 300 fF.
     - serious
     - Constraints are taken at the smallest table load. The reviewer proposed the worst of three loads at the centre point; the smallest load alone was taken because its runs show it to be the worst for setup and for hold, and it costs no extra search.
     - tests/test_figures.py (test_constraint_in_a_plain_deck applies the Liberty setup and hold of dv_ldcml_ug_1 at 1 fF in a deck written apart from the characteriser)
   * - V2
     - The tables were measured with the complement switching at the same instant, so a pin that arrives after its complement needs more time than they allow: 47 to 52 ps more setup and 206 ps more hold on dv_ldcml_maj3_1 at typ_1p20V_25C with a 1.5 ns CLK slew, and 265 ps more hold at slow_1p08V_125C. The complement's mirrored tables were short by the same amounts.
     - serious
     - Every data pin, true or complement, has its own tables. At the centre point the complement is moved together with the pin and apart from it, and the larger case gets the table. A falling pin apart from its complement cannot disturb a hold and gives no constraint in that case.
     - tests/test_dynamic.py (test_constraint_table_takes_the_largest_case, test_harmless_case_has_no_constraint, test_search_failure_together_is_raised); test_constraint_in_a_plain_deck runs both cases at the Liberty value
   * - V3
     - The pulse width came from a long pulse, but a real pulse of that width falls short at a slow CLK edge, because the falling ramp starts the precharge before its 50% point. On dv_ldcml_maj3_1 with vector 010, 0.3 pF and a 1.5 ns CLK slew the output reaches only 14% of VDD under the Liberty width of 3.592 ns, which needed 4.229 ns at typ_1p20V_25C (6.304 against 5.730 ns at slow_1p08V_125C).
     - serious
     - The width is searched with real pulses at each CLK slew for the vector that evaluates slowest there, judged on the 10% point of the falling output at most 1% late, and the longest is taken.
     - tests/test_figures.py (test_evaluate_width_in_a_plain_deck: the Liberty width works and 0.9 of it does not, in a plain deck)
   * - V4
     - The sharp-bend rule tested interpolation along each axis only, so a table could miss by more than signoff's tolerance at the centre of a cell of the grid: -6.7% on CLK to Y_N fall of dv_ldcml_ug_1 at (1.05 ns, 5.5 fF), -5.3% (31 ps) on dv_ldcml_maj3_1 at slow_1p08V_125C. signoff checks grid points and bends only, so it did not see these.
     - serious
     - Every point of the fine grid is checked against bilinear interpolation from the kept points around it, and its row and column are kept where it misses, until no point is missed.
     - tests/test_characterise.py (test_saddle_at_a_cell_centre)
   * - V5
     - A table point takes its slew from the state with the longest slew, which can differ from the state of its delay (+8.3% on CLK to Y fall of dv_ldcml_ug_1 at (0.6 ns, 1 fF)).
     - minor
     - Not changed. signoff's arcs check takes its own state for each slew, which differed from the delay's state in a probe run, and it passed all 184 items with the longest slew in the run of commit 422988e.
     - signoff arcs
   * - V6
     - The failing bound of the hold search was described as half a window after the CLK edge, which is a passing point.
     - minor
     - The description in doc/characterisation.rst now puts the failing bound on the far side of the edge (before the falling edge for hold). A pair of bounds that does not bracket fails the run, except for the harmless case of V2.
     - tests/test_search.py (bounds that do not bracket)
   * - V7
     - The rules need several thousand transient runs for each corner, and the reviewer's own runs put ``make liberty`` far over the plan's 9 minutes on 2 cores.
     - serious
     - The 3 by 3 tables and the resolution of ten bisection steps are kept, and the step's time is measured in CI and stands in signoff/pending until it meets the line (brief:budget:liberty_time). The search now reaches that resolution from a guessed bracket with false-position steps (Searches in the characterisation document).
     - the measured time of the Liberty step in doc/characterisation.rst; brief:budget:liberty_time; tests/test_search.py

Review of the second-review rules and the order of work (T)
-----------------------------------------------------------

The plan took the rules of C1 to C6 and S1 to S12, a decision to keep one CLK and one RESET_B pin on dv_tmrdff_1, and a new order of work. One reviewer who had taken no part in them was given the requirements and the changed plan, and worked cases through them. Its findings are recorded in the plan's own review and restated here with what in the project answers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - dv_tmrdff_1 keeps one CLK and one RESET_B pin, so a strike on either net outside the cell can still reach all three copies, while the fix recorded for S4 (three pins) is not made and no row would list the miss.
     - serious
     - S4 is not adopted for this release, because one ``ff`` group keeps timing analysis and clock-tree synthesis ordinary. The spacing rule covers the copies' own clock and reset buffers inside the cell. A stretch row compares the critical charge of the CLK and RESET_B nets, driven by dv_buf_2, with one copy's least storage-node charge, and the ranking lists a lower pin charge as a miss.
     - S4 entered as not adopted, with this reason; the per-copy buffers and their faults (C2); not measured: brief:study:tmr_pin_charge
   * - T2
     - The order of work drew the DCML and DFCML voters and the buffer before the only sequential cell, and called the central cells complete before their CLK low pulse width existed. A 1.6 GHz clock at 50% duty leaves a 312 ps low phase, which passes the high pulse width alone, while the toy DCML voter needs 283 to 349 ps to precharge 16 fF.
     - serious
     - The LDCML cells get min_pulse_width_low, max_capacitance and the constraint bench right after they are drawn, and dv_tmrdff_1 with the spacing check comes before the other voters and the buffer. Generators and CDL follow diffvoter/sizing.toml.
     - min_pulse_width_low of dv_ldcml_ug_1 and dv_ldcml_maj3_1 in lib/ at both corners; tests/test_precharge_figures.py; the order of the project's issues
   * - T3
     - The independent check strikes the vector, polarity and phase that ``make study`` recorded, so a study that records the precharge phase in place of evaluate gives "> 200 fC" in both and a ratio of 1.0.
     - serious
     - The independent check searches the worst state of the recorded node itself on a coarse grid at tt and 1.2 V, and fails when it finds one more than 10% below the record. A fault swaps the recorded phase.
     - not built: brief:fault:rank_strike_phase, brief:study:crosscheck
   * - T4
     - Energy per cycle is bounded in neither direction. A bench that divides 64 cycles of charge by 32 reports 79.8 fJ for 39.9 fJ, and a floor alone cannot see it.
     - serious
     - A goal holds each voter's energy per cycle, at one point, between 0.7 and 1.4 of a hand calculation from its Liberty pin capacitances and internal energies, VDD squared and the activity, plus one output discharged a cycle for the dynamic cells. Two faults move the drivers off the metered supply and double the energy.
     - not built: brief:goal:energy, brief:fault:energy_driver_off, brief:fault:energy_doubled
   * - T5
     - A retention row at ff and 125 C cannot run on the locked corners, because a row's ``at`` changes only the supply, temperature and parameters. It would run at tt and ss, which leak less, and pass without saying so.
     - serious
     - Retention runs as a ``command`` bench with ``no_corners`` that loads the kit's ff models itself at 125 C and V_NT, at the smallest load, over all eight vectors and both outputs.
     - not built: brief:study:retention
   * - t6
     - "Disturbed 30% short of the constraint" has no meaning for a hold at or below zero, since 70% of -40 ps is the safer point.
     - minor
     - The project's constraint bench tests at the value less the largest of 30% of its magnitude, 10% of the delay and 2 ps, as signoff does, and judges a glitch past half swing or a push-out over 1%.
     - tests/test_bench.py (test_shortened with a negative hold, test_negative_hold, test_setup_too_optimistic_fails, test_hold_far_too_large_is_not_tight); the constraint bench in CI (``make constraints``)
   * - t7
     - No fault shows that the copies' reset-buffer nodes are listed in the storage file.
     - minor
     - A fault tmr_reset_spacing draws copy 2's reset buffer 0.4 um from copy 1's with the netlist unchanged, and the spacing check must fail.
     - the fault tmr_reset_spacing, whose command must print the violation of r_1 and r_2 at 0.400 um

Review of the precharge and constraint rules (W)
------------------------------------------------

The CLK low pulse width and the project's constraint bench added three rules: the outputs are judged where CLK starts to rise, the next vector moves at the earliest point that the holds allow, and the bench shortens each value as signoff does and clamps a low width at the CLK ramp. One reviewer who had taken no part in them was given the requirements of the issue, the plan and the rules, and worked cases on the extracted netlists with decks, waveforms and judges of its own (study/review/precharge). Its widths agree with the characteriser's within 2 ps on both cells at both corners and every CLK slew. At each width it found no wrong decision, no dip and no push-out of the next evaluate over all pairs of vectors (16 for the universal gate, 64 for the voter, at three slews). It found W1 to W4 below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - A data change late in the low phase, still before setup, adds a charge-sharing dip that has not recovered when CLK starts to rise. On dv_ldcml_ug_1 at typ_1p20V_25C, 0.02 ns CLK slew, Y from A = B = 0 to A = B = 1 with the change 1.848 ns after CLK falls, the lower output is at 0.8989 VDD at the width of 1.994 ns, and 5 to 10 ps more are needed. At 1.5 ns it is 0.8996 VDD, and on dv_ldcml_maj3_1 at slow_1p08V_125C 0.8995 VDD. The next evaluate is not disturbed (Y_N at 50% 0.26% later).
     - minor
     - Not changed. The plan's rule holds the next vector through the low phase, which the width meets, and the next evaluate works at a width about half as long (W2). Sweeping the change time over every pair would add several hundred runs a corner to a Liberty step that is already over its budget.
     - study/review/precharge/late_change.py; named in the characterisation document
   * - W2
     - Judging 10% of VDD where CLK starts to rise is conservative against the next evaluate. On dv_ldcml_ug_1 at typ_1p20V_25C the next evaluate is neither late by 1% nor dipped below half swing down to 0.914 ns at 0.02 ns CLK slew (rule 1.994 ns) and down to 2.752 ns at 1.5 ns (rule 3.878 ns); on dv_ldcml_maj3_1 at slow_1p08V_125C down to 3.282 ns at 1.5 ns (rule 5.009 ns). Liberty's single value is set by the slowest CLK slew, so a fast clock is charged for the 1.5 ns ramp.
     - minor
     - Kept, because it is the plan's definition, and stated as a conservative bound in the characterisation document. Pulse widths indexed by CLK slew (a ``min_pulse_width`` timing group) are left for a later release.
     - study/review/precharge/pessimism.py
   * - W3
     - The bench clamps a shortened low width to 1.01 times the CLK ramp. A cell whose precharge ends inside the 1.5 ns ramp gets exactly that width, so the shortened value equals the value, no case can be disturbed, and the bench fails a correct width. Below 3.61 ns the clamp also shortens by less than 30%. Both LDCML cells are clear of it (3.879 ns and more).
     - minor
     - Not changed for the LDCML cells. The bench fails in that case and says that no case was disturbed, so it cannot pass silently. The DCML and DFCML voters take it up when they are drawn.
     - study/review/precharge/bench_arithmetic.py; brief:case:precharge_low_pulse
   * - W4
     - After a low phase of exactly the width at 1.5 ns CLK slew, an output that is still rising falls sooner in the next evaluate than the table says: Y at 50% 3.1% early on dv_ldcml_ug_1 at typ_1p20V_25C, 6.0% at slow_1p08V_125C, 3.9% and 7.0% (207 ps) on dv_ldcml_maj3_1. The pulse-width rule looks only for lateness.
     - minor
     - Stated in the characterisation document as a derate for hold analysis next to a minimum low phase at heavy load. Not bounded in the rule.
     - study/review/precharge/width.py

Faults found after sign-off (F)
-------------------------------

These faults lay in views and documents that signoff had passed, and were found by plain ngspice decks of the extracted cells against the committed Liberty files and documents. The runs and attempts behind each fix are in the message of the commit that makes it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - dv_tmrdff_1 setup, hold, recovery and removal lay past their edge; slow hold at 0.02/1.5 ns captured the wrong level.
     - major
     - Searches take the tables' options from a clocked start; entries add two resolutions.
     - make constraints, flip-flop cases
   * - F2
     - dv_dfcml_maj3_1 CLK to Y precharge delay at 1.5 ns, 1 fF was 16.1 ps early: taken from the DC point with CLK high, where Y_N leaks.
     - major
     - Precharge edges start from a recorded evaluate of min_pulse_width_high.
     - tests/test_dfcml.py, both corners
   * - F3
     - The README gave no longest CLK high time of the keeperless DCML and DFCML voters, and the SET filter's 400 ps and full swing without their conditions.
     - minor
     - The README and the block document state them.
     - README, doc/block.rst
