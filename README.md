# diffvoter

diffvoter is a small standard-cell library for the IHP SG13G2 process. It is built to answer one question: does a majority voter drawn in one of the dynamic differential logic families (DCML, latched DCML, DFCML) beat a static CMOS voter on SG13G2, at 1.2 V and near threshold? Users vote configuration bits held in triplicate in a detector front-end, where the voter is the slowest cell in the path.

Every cell has the prefix `dv_` and sits on the library's own row template: rows of 5.04 um, the site `dv_site` of 0.48 um, and a ptap and an ntap ring around each cell. The template is described in doc/template.rst.

## Cells

| cell | function | state |
| --- | --- | --- |
| dv_inv_1 | Y = !A | drawn, DRC and LVS clean, characterised at both corners, in the routed block |
| dv_tie_1 | HI = 1, LO = 0 | drawn, DRC and LVS clean, characterised at both corners, in the routed block |
| dv_maj3_1 | Y = (A & B) \| (B & C) \| (A & C), static CMOS | drawn, DRC and LVS clean, characterised at both corners, in the routed block |
| dv_fill_1 | rails and rings only | drawn, DRC clean, placed as filler in the routed block |
| dv_ldcml_ug_1 | Y = !CLK \| (A & B), Y_N = !CLK \| !(A & B), latched DCML | drawn, DRC and LVS clean, characterised at both corners, in the routed block |
| dv_ldcml_maj3_1 | Y = !CLK \| MAJ, Y_N = !CLK \| !MAJ, with MAJ the majority of A, B and C, latched DCML | drawn, DRC and LVS clean, characterised at both corners, in the routed block |
| dv_tmrdff_1 | three D flip-flops on the rising CLK edge with asynchronous clear RESET_B, Q = majority of the three | drawn, DRC and LVS clean, storage-node spacing checked, characterised at both corners, in the routed block |
| dv_dcml_maj3_1 | as dv_ldcml_maj3_1, DCML, without keepers | drawn, DRC and LVS clean, characterised at both corners, in the routed block |
| dv_dfcml_maj3_1 | Y = !CLK \| MAJ, Y_N = !CLK \| !MAJ from single-ended A, B and C, DFCML | drawn, DRC and LVS clean, characterised at both corners, in the routed block |
| dv_buf_2 | Y = A, twice the drive of dv_inv_1 | drawn, DRC and LVS clean, characterised at both corners, in the routed block |
| dv_setfilter_1 | Y = A, with every pulse on A of up to 400 ps removed at both Liberty corners (SET filter) | drawn, DRC and LVS clean, characterised at both corners, pulse rejection checked, in the routed block |

The four precharged cells (the latched DCML cells, the DCML voter and the DFCML voter) precharge Y and Y_N high while CLK is low and evaluate while CLK is high. Each data input of a DCML or latched DCML cell has a complement pin (A and A_N), which must always be driven to the opposite level. The data may change only while CLK is low: setup is taken against the rising edge of CLK and hold against the falling edge. CLK must stay high for at least min_pulse_width_high and low for at least min_pulse_width_low, and no output may carry more than max_capacitance, all given in the Liberty files. dv_dcml_maj3_1 and dv_dfcml_maj3_1 have no keepers, so while CLK is high the output that stays high is held only by its own capacitance and leaks down. No longest CLK high time is given, so keep their clock running and stop it with CLK low. The DFCML voter also needs about the same load on Y and Y_N. signoff does not simulate the setup, hold and pulse widths of these cells, so `make constraints` applies each of them to the extracted cell in ngspice.

dv_tmrdff_1 keeps one CLK and one RESET_B pin and has a Liberty `ff` group, so timing analysis and clock-tree synthesis treat it as an ordinary flip-flop. Each of its three copies has its own clock and reset buffers inside the cell, and the storage nodes of different copies are at least 2.0 um apart (`make spacing`). A strike on the CLK or RESET_B net outside the cell can still reach all three copies.

dv_setfilter_1 delays A by about half a nanosecond in a chain of long-channel inverters, and a C-element lets Y follow A only when A and the delayed copy agree. A pulse on A, high or low, that is narrower than the delay never reaches Y, a pulse well wider reaches it at full swing, about one filter delay late, and a pulse only a little wider than the delay can leave a partial glitch on Y. The Liberty files give the filter's delay from A to Y. signoff's spec rows hold the widest rejected pulse at 400 ps or more and a 1 ns pulse at full swing, at both corners, on the extracted cell.

## Building

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11, OpenROAD, KLayout, Magic, Netgen and ngspice on your PATH, and the `signoff` command. `signoff` is the project's sign-off tool, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list.

| command | what it does |
| --- | --- |
| `make venv` | installs the pinned Python packages of requirements.txt into build/venv |
| `make` | builds the cell layouts (build/gds), the LEF views (build/lef), the Liberty and Verilog views (build/lib, build/verilog) and the routed block (build/block) |
| `make spacing` | checks the storage-node spacing of every cell with a storage file (build/spacing) |
| `make extract` | writes the extracted netlists that signoff simulates (build/extracted) |
| `make -j2 liberty` | characterises every cell with logic at both corners and writes Liberty and Verilog |
| `make profile` | prints the transients and CPU seconds of each part of the last `make liberty`, by cell and corner |
| `make constraints` | applies the setup, hold and CLK pulse widths of the precharged cells, and the setup, hold, recovery and removal of dv_tmrdff_1 at three slew pairs, from the Liberty files to the extracted cells (build/bench) |
| `make truth` | simulates every input vector of the combinational and precharged cells on Magic's own extraction of their layouts, with no comparison to the schematic (build/truth) |
| `make dfcml-ratio` | sweeps the DFCML voter's input-to-feedback ratio on its schematic and writes study/dfcml_ratio.csv and its table in doc/study.rst |
| `make kit-compare` | characterises the kit's sg13g2_inv_1 the same way and writes study/kit/dv_inv_1.rst |
| `make figures` | rewrites the Liberty figure tables of doc/characterisation.rst from the committed Liberty files in lib/ |
| `make test` | runs the tests |
| `make update-views` | copies the rebuilt LEF, Liberty and Verilog views over the committed ones in lef/, lib/ and verilog/ |
| `make signoff` | runs `signoff run signoff/diffvoter.toml` |

The committed views are lef/ (site and cell abstracts), lib/ (Liberty at typ_1p20V_25C and slow_1p08V_125C), verilog/ (one model per cell with logic) and block/tmr_slice.v. GDS, DEF, SPEF, extracted netlists and waveforms are never committed.

`bash .ci/run` does what CI does: it installs what it uses, builds everything, runs the constraint bench, `make test` and `signoff run`, and prints the open items of signoff/pending and the time of each step.

## Documents

| document | subject |
| --- | --- |
| doc/template.rst | the row template and the kit rule behind each number |
| doc/generation.rst | how the layouts are generated and which PDKMaster steps served |
| doc/characterisation.rst | how the Liberty and Verilog views are made, and their checks against hand calculations and the kit's inverter |
| doc/spacing.rst | the storage-node spacing rule and its check |
| doc/block.rst | the routed test block |
| doc/design_review.rst | review findings of the plan and what covers each |
| doc/study.rst | the study's definitions and the DFCML feedback ratio sweep |
| study/review | the ngspice runs behind the review findings |
| study/kit | the library's cells against the kit's, extracted and characterised alike |
