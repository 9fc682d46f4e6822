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
