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
     - not built: brief:cell:dv_ldcml_ug_1, brief:cell:dv_ldcml_maj3_1
   * - R3
     - Hold against the rising edge lets data change during evaluate.
     - serious
     - Setup against the rising edge, hold against the falling edge, a minimum CLK high pulse width; the block clocks the dynamic cells with the inverted clock.
     - not built: brief:view:characteriser, brief:cell:dv_ldcml_maj3_1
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
     - not built: brief:view:characteriser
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
     - not built: brief:cell:dv_maj3_1, brief:study:ranking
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
