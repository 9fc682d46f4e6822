# diffvoter

diffvoter is a small standard-cell library for the IHP SG13G2 process. It is built to answer one question: does a majority voter drawn in one of the dynamic differential logic families (DCML, latched DCML, DFCML) beat a static CMOS voter on SG13G2, at 1.2 V and near threshold? Users vote configuration bits held in triplicate in a detector front-end, where the voter is the slowest cell in the path.

Every cell has the prefix `dv_` and sits on the library's own row template: rows of 5.04 um, the site `dv_site` of 0.48 um, and a ptap and an ntap ring around each cell. The template is described in doc/template.rst.

## Cells

| cell | function | state |
| --- | --- | --- |
| dv_inv_1 | Y = !A | drawn, DRC and LVS clean, in the routed block |
| dv_tie_1 | HI = 1, LO = 0 | drawn, DRC and LVS clean, in the routed block |
| dv_fill_1 | rails and rings only | drawn, DRC clean, placed as filler in the routed block |

The voters, the universal gate, the buffer, the TMR flip-flop and the SET filter of the plan are listed as open items in signoff/pending until they are drawn.

## Building

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11, OpenROAD, KLayout, Magic, Netgen and ngspice on your PATH, and the `signoff` command. `signoff` is the project's sign-off tool, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list.

| command | what it does |
| --- | --- |
| `make venv` | installs the pinned Python packages of requirements.txt into build/venv |
| `make` | builds the cell layouts (build/gds), the LEF views (build/lef) and the routed block (build/block) |
| `make test` | runs the tests |
| `make update-views` | copies the rebuilt LEF views over the committed ones in lef/ |
| `make signoff` | runs `signoff run signoff/diffvoter.toml` |

The committed views are lef/ (site and cell abstracts) and block/tmr_slice.v. GDS, DEF, SPEF and waveforms are never committed.

`bash .ci/run` does what CI does: it installs what it uses, builds everything, runs `make test` and `signoff run`, and prints the open items of signoff/pending.

## Documents

| document | subject |
| --- | --- |
| doc/template.rst | the row template and the kit rule behind each number |
| doc/generation.rst | how the layouts are generated and which PDKMaster steps served |
| doc/block.rst | the routed test block |
| doc/design_review.rst | review findings of the plan and what covers each |
| study/review | the ngspice runs behind the review findings |
