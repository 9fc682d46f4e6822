# Review runs

These scripts hold the ngspice runs behind findings S2 to S11 of doc/design_review.rst. They simulate toy voters at schematic level (cells.inc), with no layout and no parasitics, on the kit's models, so their numbers show whether a case can happen and are never used as library figures.

To repeat one, copy it and cells.inc into an empty folder together with the kit's ngspice start-up file ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit), and run it there with python3. Each prints a table.

| script | finding |
| --- | --- |
| phases.py (`python3 phases.py dcml_maj3 heavy` for 16 and 32 fF), precharge.py | S2, S3: precharge against evaluate time |
| clock_set.py, reset_set.py | S4: a strike on a clock or reset driver shared by three flip-flops |
| retention.py, retention_wp.py, retention_vec.py | S6, S7: retention by load, precharge width and vector |
| energy.py | S8: energy of the cell against its input drivers |
| qcrit_vector.py | S9: critical charge by input vector |
| strike_time.py | time of one strike run |
| mc_odds.py | S11: odds of 200 samples missing a rare failure |

## Precharge and constraint rules of the latched DCML cells

The scripts in precharge/ hold the runs behind findings W1 to W4 of doc/design_review.rst. Unlike the toy voters above, they simulate the extracted netlists of dv_ldcml_ug_1 and dv_ldcml_maj3_1 (build/extracted, from `make extract`) against the committed Liberty files, with decks and judges of their own. Run them from an empty folder that holds the kit's .spiceinit, in this order, with the cell and corner (typ or slow) as arguments: precharge.py, then width.py, then the others.

| script | finding |
| --- | --- |
| precharge.py, width.py | the low pulse width of every pair of vectors, found apart from the characteriser |
| change.py, late_change.py | W1: a data change late in the low phase |
| pessimism.py | W2: the shortest low phase after which the next evaluate still works |
| bench_arithmetic.py | W3: the shortened low width against the CLK ramp |
| width.py | W4: the next evaluate after a low phase of exactly the width |
| start_state.py | the length of the evaluate before the low phase |
