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

The sweep places MN5 at the size of MN0 (ratio 1), then at W = 0.30 um, the narrowest width that holds a contact, with L from 0.13 to 2.0 um, and at W = 0.15 um, the kit's least NMOS width, with L from 0.13 to 1.0 um. Where both widths give the same ratio, the narrower device is taken. Every point is simulated on the CDL netlist with the kit's pre-layout models at both sign-off corners, for all eight vectors of A, B and C, with equal loads on Y and Y_N at the smallest and largest load of the cell's tables (4 fF and 0.3 pF), and with CLK slews of 0.02, 0.2 and 1.5 ns. CLK is low for 5 ns, so both outputs precharge, and then high for 100 ns. A run decides correctly when, from CLK at 50% to the end of the run, the output that must stay high (Y when MAJ is true, else Y_N) never falls below 90% of VDD, and the other output ends below 10% of VDD. The chosen ratio is the smallest at which every run at both corners decides correctly. A run that ngspice cannot complete or that cannot be measured fails the whole sweep.

The high output droops while the two pull-downs race, and the droop grows as the load shrinks, so the worst run of every point is at 4 fF. A weak MN5 lets Y droop on the MAJ vectors before Y_N has fallen. A long MN5 works against the vectors without MAJ instead: its gate hangs on Y_N, and as the footer pulls the shared node t low and MN5 pulls Y low, the gate capacitance couples Y_N down with them. At W = 0.30 um the two effects leave no ratio that holds 90% at 4 fF (the best is 82.1% at L = 0.8 um). Halving the width halves the gate area at the same ratio, and a band of lengths passes, 0.6 to 0.9 um at W = 0.15 um. The precharge devices of the voter are 1.52 um wide, the most the PMOS window holds, because their drains add to the capacitance of both outputs. At the 1.12 um of the other precharged cells the band at W = 0.15 um shrank to 0.7 and 0.8 um (a sweep of the same grid in the same work tree).

The chosen MN5 is W = 0.15 um and L = 0.6 um, a ratio of about 23, two and a half times the paper's, because of the two-device stacks. Its worst run holds 90.7% of VDD (slow_1p08V_125C, A B C = 011, 1.5 ns CLK slew), so the margin is small. The cell's tables and its min_capacitance on Y and Y_N start at 4 fF, and a lighter load can leave the high output below 90% of VDD. Load Y and Y_N alike, because a light Y beside a heavy Y_N lets MN5 win the race. With 4 fF on Y and 0.3 pF on Y_N, Y falls to 32 mV on the vector A B C = 110, and with 40 fF on Y it still falls to 0.69 V (single ngspice runs of the schematic at the chosen sizes, tt, 1.2 V, 25 C, 0.2 ns CLK slew).

You rerun the sweep with ``make dfcml-ratio``, which rewrites study/dfcml_ratio.csv and the block below. The CSV also gives the corner, vector, load and CLK slew of the worst run of each point.

.. Block dfcml-ratio, generated by ``python -m diffvoter.study.dfcml_ratio`` from its own ngspice runs of cells/dv_dfcml_maj3_1.cdl. Do not edit it by hand.

.. list-table:: Feedback ratio sweep, make dfcml-ratio in the work tree on 01691c3, 2 workers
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
     - 23.3
     - slow_1p08V_125C, ABC=011, 4 fF, 0.02 ns
     - 0.0
     - no
   * - 0.30
     - 0.13
     - 2.47
     - 63.9
     - typ_1p20V_25C, ABC=011, 4 fF, 0.02 ns
     - 0.0
     - no
   * - 0.30
     - 0.20
     - 3.79
     - 63.0
     - typ_1p20V_25C, ABC=011, 4 fF, 0.02 ns
     - 0.0
     - no
   * - 0.15
     - 0.13
     - 4.93
     - 72.5
     - typ_1p20V_25C, ABC=011, 4 fF, 0.02 ns
     - 0.0
     - no
   * - 0.30
     - 0.30
     - 5.69
     - 68.1
     - typ_1p20V_25C, ABC=011, 4 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.20
     - 7.59
     - 77.8
     - typ_1p20V_25C, ABC=011, 4 fF, 0.2 ns
     - 0.0
     - no
   * - 0.30
     - 0.40
     - 7.59
     - 72.5
     - typ_1p20V_25C, ABC=011, 4 fF, 0.2 ns
     - 0.0
     - no
   * - 0.30
     - 0.50
     - 9.49
     - 76.2
     - slow_1p08V_125C, ABC=011, 4 fF, 1.5 ns
     - 0.0
     - no
   * - 0.15
     - 0.30
     - 11.38
     - 81.9
     - typ_1p20V_25C, ABC=011, 4 fF, 0.2 ns
     - 0.0
     - no
   * - 0.30
     - 0.60
     - 11.38
     - 78.6
     - slow_1p08V_125C, ABC=011, 4 fF, 1.5 ns
     - 0.0
     - no
   * - 0.15
     - 0.40
     - 15.18
     - 85.7
     - typ_1p20V_25C, ABC=011, 4 fF, 0.2 ns
     - 0.0
     - no
   * - 0.30
     - 0.80
     - 15.18
     - 82.1
     - slow_1p08V_125C, ABC=011, 4 fF, 1.5 ns
     - 0.0
     - no
   * - 0.15
     - 0.50
     - 18.97
     - 88.6
     - typ_1p20V_25C, ABC=011, 4 fF, 0.2 ns
     - 0.0
     - no
   * - 0.30
     - 1.00
     - 18.97
     - 79.1
     - typ_1p20V_25C, ABC=010, 4 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.60
     - 22.77
     - 90.7
     - slow_1p08V_125C, ABC=011, 4 fF, 1.5 ns
     - 0.0
     - yes
   * - 0.30
     - 1.20
     - 22.77
     - 75.8
     - typ_1p20V_25C, ABC=010, 4 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.70
     - 26.56
     - 91.7
     - slow_1p08V_125C, ABC=011, 4 fF, 1.5 ns
     - 0.0
     - yes
   * - 0.30
     - 1.50
     - 28.46
     - 71.7
     - typ_1p20V_25C, ABC=010, 4 fF, 0.2 ns
     - 0.0
     - no
   * - 0.15
     - 0.80
     - 30.36
     - 91.9
     - typ_1p20V_25C, ABC=010, 4 fF, 0.2 ns
     - 0.0
     - yes
   * - 0.15
     - 0.90
     - 34.15
     - 90.4
     - typ_1p20V_25C, ABC=010, 4 fF, 0.2 ns
     - 0.0
     - yes
   * - 0.15
     - 1.00
     - 37.95
     - 89.1
     - typ_1p20V_25C, ABC=010, 4 fF, 0.2 ns
     - 0.1
     - no
   * - 0.30
     - 2.00
     - 37.95
     - 66.2
     - typ_1p20V_25C, ABC=010, 4 fF, 0.2 ns
     - 0.1
     - no

The smallest ratio that decides every run is 22.77, with MN5 at W = 0.15 um and L = 0.60 um.

.. End of block dfcml-ratio
