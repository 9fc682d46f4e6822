Study
=====

The study compares the majority voters of the library, static CMOS and the three dynamic differential families, at 1.2 V and near threshold. Its benches are not written yet, so this document gives the definitions that they will measure. Each figure that is not measured yet stands in signoff/pending under its brief:study: row.

Toggle rate
-----------

The toggle rate is the highest clock frequency at which a voter still works at 50% duty cycle.

A static voter toggles at f = 0.85 / t, where t is the time from the input's 50% point until the output is within 10% of its rail.

A dynamic voter must finish both phases, so its toggle rate is the lower of two limits:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - limit
     - time t
     - frequency
   * - evaluate
     - from CLK rising through 50% until the falling output is within 10% of ground, for the slowest vector
     - f_eval = 0.7 / (2 t)
   * - precharge
     - from CLK falling through 50% until both outputs are within 10% of VDD, with the slowest next vector held through the low phase, plus half the CLK ramp (the outputs are judged where CLK starts to rise)
     - f_pre = 0.7 / (2 t)

Both phases keep the same 30% margin, and the voter's toggle rate is min(f_eval, f_pre). The precharge time is taken exactly as for min_pulse_width_low in the Liberty files (see the characterisation document, section Precharged cells), but at the load and CLK slew of the study's bench, so the study, the characteriser and the independent check all take the same slowest pair of vectors. The rate is computed from the two times and confirmed by one run at that rate.

DFCML feedback ratio
--------------------

In the DFCML voter (dv_dfcml_maj3_1) the MAJ network pulls Y_N down in evaluate, and the feedback device MN5, gated by Y_N, pulls Y down until Y_N has fallen. The input network must always win this race. The ratio is the W/L of one input device (MN0, 0.74/0.13 um) over the W/L of MN5. The paper that introduced the family ("Dynamic differential signaling based logic families for robust ultra-low power near-threshold computing", section 2.3) makes the input device of its inverter about nine times larger than the feedback device, but every path of the voter's MAJ network has two devices in series, so the library takes its own ratio from a sweep.

The sweep places MN5 at the size of MN0 (ratio 1), then at W = 0.30 um, the narrowest width that holds a contact, with L from 0.13 to 2.0 um, and at W = 0.15 um, the kit's least NMOS width, with L from 0.13 to 1.0 um. Where both widths give the same ratio, the narrower device is taken. Every point is simulated on the CDL netlist with the kit's pre-layout models at both sign-off corners, for all eight vectors of A, B and C, with equal loads on Y and Y_N at the smallest and largest load of the cell's tables (1 fF and 0.3 pF), and with CLK slews of 0.02, 0.2 and 1.5 ns. CLK is low for 5 ns, so both outputs precharge, and then high for 100 ns. A run decides correctly when, from CLK at 50% to the end of the run, the output that must stay high (Y when MAJ is true, else Y_N) never falls below 90% of VDD, and the other output ends below 10% of VDD. The chosen ratio is the smallest at which every run at both corners decides correctly. A run that ngspice cannot complete or that cannot be measured fails the whole sweep.

The high output droops while the two pull-downs race, and the droop grows as the load shrinks. A weak MN5 lets Y droop on the MAJ vectors before Y_N has fallen. A long MN5 works against the vectors without MAJ instead: its gate hangs on Y_N, and as the footer pulls the shared node t low and MN5 pulls Y low, the gate capacitance couples Y_N down with them. At W = 0.30 um the two effects leave no ratio that holds 90% (the best is 82.6% at L = 0.5 um). Halving the width halves the gate area at the same ratio, and at W = 0.15 um the lengths 0.5 and 0.6 um pass.

The precharge devices are 1.52 um wide, the most the PMOS window holds, because their drains add to the capacitance of both outputs, and Y's has a second finger, MP2. Y carries only MN5's drain of the pull-down side, against the drains of the MAJ network on Y_N, so with one finger the race of A B C = 011 left Y at 84% of VDD at 1 fF and typ_1p20V_25C (a run of the sweep's deck at L = 0.6 um in the work tree on 4ab9437). An earlier sweep of the same grid, with one finger on each output, was run at 4 fF and above, and its chosen point held 90.7% of VDD there (the sweep committed in 52029a9). In the layout MP2 stands beyond the feedback pad, so that no wire of Y runs beside Y_N's: with Y's wire drawn along Y_N's under the PMOS, Magic put 0.33 fF between the two, and in signoff's logic deck at 2 fF Y_N ended at 1.075 V in the evaluate of A B C = 001 while Y fell, against 1.110 V with the 0.12 fF of the layout as drawn, both with MN5 0.6 um long (plain runs of signoff's deck in the work tree); with the chosen length it ends at 1.131 V.

The chosen MN5 is W = 0.15 um and L = 0.5 um, a ratio of about 19, twice the paper's, because of the two-device stacks. Its worst run holds 92.7% of VDD (typ_1p20V_25C, A B C = 101, 0.3 pF, 1.5 ns CLK slew). The cell's tables start at 1 fF, as those of the other cells do. Load Y and Y_N alike, because a light Y beside a heavy Y_N lets MN5 win the race (tests/test_dfcml.py::test_light_y_beside_a_heavy_y_n, with 4 fF on Y and 0.3 pF on Y_N).

You rerun the sweep with ``make dfcml-ratio``, which rewrites study/dfcml_ratio.csv and the block below. The CSV also gives the corner, vector, load and CLK slew of the worst run of each point.

.. Block dfcml-ratio, generated by ``python -m diffvoter.study.dfcml_ratio`` from its own ngspice runs of cells/dv_dfcml_maj3_1.cdl. Do not edit it by hand.

.. list-table:: Feedback ratio sweep, make dfcml-ratio in the work tree on 4ab9437 with the second precharge finger on Y, 2 workers
   :header-rows: 1

   * - MN5 W (um)
     - MN5 L (um)
     - ratio
     - lowest high output (% of VDD)
     - in the run
     - highest low output (% of VDD)
     - allowed
   * - 0.74
     - 0.13
     - 1.00
     - 22.3
     - slow_1p08V_125C, ABC=011, 1 fF, 0.02 ns
     - 0.0
     - no
   * - 0.30
     - 0.13
     - 2.47
     - 64.6
     - typ_1p20V_25C, ABC=011, 1 fF, 0.02 ns
     - 0.0
     - no
   * - 0.30
     - 0.20
     - 3.79
     - 66.0
     - typ_1p20V_25C, ABC=011, 1 fF, 0.02 ns
     - 0.0
     - no
   * - 0.15
     - 0.13
     - 4.93
     - 75.4
     - typ_1p20V_25C, ABC=011, 1 fF, 0.02 ns
     - 0.0
     - no
   * - 0.30
     - 0.30
     - 5.69
     - 73.1
     - typ_1p20V_25C, ABC=011, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.20
     - 7.59
     - 81.6
     - typ_1p20V_25C, ABC=011, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.30
     - 0.40
     - 7.59
     - 78.0
     - typ_1p20V_25C, ABC=011, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.30
     - 0.50
     - 9.49
     - 82.6
     - typ_1p20V_25C, ABC=011, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.30
     - 11.38
     - 86.0
     - typ_1p20V_25C, ABC=011, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.30
     - 0.60
     - 11.38
     - 80.1
     - typ_1p20V_25C, ABC=010, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.40
     - 15.18
     - 90.0
     - typ_1p20V_25C, ABC=011, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.30
     - 0.80
     - 15.18
     - 74.7
     - typ_1p20V_25C, ABC=010, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.50
     - 18.97
     - 92.7
     - typ_1p20V_25C, ABC=101, 300 fF, 1.5 ns
     - 0.0
     - yes
   * - 0.30
     - 1.00
     - 18.97
     - 70.3
     - typ_1p20V_25C, ABC=010, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.60
     - 22.77
     - 91.2
     - typ_1p20V_25C, ABC=010, 1 fF, 0.2 ns
     - 0.0
     - yes
   * - 0.30
     - 1.20
     - 22.77
     - 66.7
     - typ_1p20V_25C, ABC=010, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.70
     - 26.56
     - 88.9
     - typ_1p20V_25C, ABC=010, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.30
     - 1.50
     - 28.46
     - 62.3
     - typ_1p20V_25C, ABC=010, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.80
     - 30.36
     - 86.7
     - typ_1p20V_25C, ABC=010, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.90
     - 34.15
     - 84.7
     - typ_1p20V_25C, ABC=010, 1 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 1.00
     - 37.95
     - 82.8
     - typ_1p20V_25C, ABC=010, 1 fF, 0.2 ns
     - 0.1
     - no
   * - 0.30
     - 2.00
     - 37.95
     - 56.9
     - typ_1p20V_25C, ABC=010, 1 fF, 0.2 ns
     - 0.1
     - no

The smallest ratio that decides every run is 18.97, with MN5 at W = 0.15 um and L = 0.50 um.

.. End of block dfcml-ratio
