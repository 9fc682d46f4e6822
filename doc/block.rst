Routed test block
=================

The test block ``tmr_slice`` places and routes every row cell of the library
with OpenROAD, so that the cells are proven in a real flow and their GDS is
checked for DRC and LVS in context. In its final form it holds three copies of
a configuration bit in dv_tmrdff_1, one voter of each family, the universal
gate, inverters that form the complement inputs, buffers on the outputs, tie
cells and fill. Until a cell is drawn, the block is built from the cells that
exist, and it always uses every row cell of the library.

Today the block holds the three configuration bits a, b and c in three
dv_tmrdff_1, which capture d_a, d_b and d_c on the rising edge of clk and are
cleared by reset_b. Their outputs feed complement and buffer chains of dv_inv_1,
one dv_tie_1 whose HI and LO each drive a dv_inv_1, one dv_maj3_1 that votes the
three inputs, the latched DCML universal gate dv_ldcml_ug_1 on a and b, the
latched DCML voter dv_ldcml_maj3_1 and the DCML voter dv_dcml_maj3_1 on a, b and
c, the DFCML voter dv_dfcml_maj3_1 on the same bits, and dv_fill_1 in every gap
of the rows. The output of dv_maj3_1 reaches y_maj3 through the SET filter
dv_setfilter_1. The DCML and latched DCML cells take their complement inputs
from the dv_inv_1 complements, and the DFCML voter takes a, b and c directly.
All four precharged cells take their clock through one more dv_inv_1, so they
precharge while clk is high, when the data that feeds them may change, and
evaluate while it is low. Stop clk high, because in a long evaluate the DCML and
DFCML voters lose the level of the output that stays high. Both outputs of the
DCML and DFCML voters reach their ports through dv_buf_2, which also gives Y and
Y_N of each voter the same load, as the DFCML voter needs. The block is not
timed, and no clock tree is built.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - d_a, d_b, d_c
     - input
     - data of the three dv_tmrdff_1, which hold a, b and c
   * - reset_b
     - input
     - asynchronous clear of the three dv_tmrdff_1, active low
   * - y_a, y_b, y_c
     - output
     - the input through two inverters
   * - y_a_n, y_b_n, y_c_n
     - output
     - the complement through three inverters
   * - y_zero, y_one
     - output
     - dv_tie_1 HI and LO, each through one inverter
   * - y_maj3
     - output
     - the majority of a, b and c, from dv_maj3_1 through dv_setfilter_1
   * - clk
     - input
     - clock of the three dv_tmrdff_1, and of the precharged cells through dv_inv_1 u_clk_n
   * - y_ug, y_ug_n
     - output
     - a AND b and its complement while clk is low, both high while clk is high, from dv_ldcml_ug_1
   * - y_ldcml_maj3, y_ldcml_maj3_n
     - output
     - the majority of a, b and c and its complement while clk is low, both high while clk is high, from dv_ldcml_maj3_1
   * - y_dcml_maj3, y_dcml_maj3_n
     - output
     - the same from dv_dcml_maj3_1, through dv_buf_2
   * - y_dfcml_maj3, y_dfcml_maj3_n
     - output
     - the same from dv_dfcml_maj3_1, through dv_buf_2
   * - VDD, VSS
     - supply
     - Metal5 straps, taken to the die edge

Building the block
------------------

You build the block with::

   make block

which writes ``build/block/tmr_slice.odb`` and ``build/block/tmr_slice.gds``,
with the DEF, the OpenROAD log and the router's DRC report beside them. The
target runs ``cells`` and ``views`` first, and it takes every cell LEF in
``lef/`` and every cell GDS in ``build/gds/``. It needs ``PDK_ROOT`` for the
kit's technology LEF and layer map.

The build has three steps.

1. ``block/write_netlist.py`` reads the instance list ``block/instances.toml``
   and the cell list of ``diffvoter/library.py`` and writes the structural
   Verilog ``block/tmr_slice.v``. Supplies are left out, because the flow
   connects VDD and VSS by global connections.
2. ``block/tmr_slice.tcl`` runs in OpenROAD. It builds the floorplan, places
   and routes, and stops with an error if the router leaves a DRC violation,
   a signal net has no wire or a filler cell is placed nowhere. Detailed
   placement runs with ``-disallow_one_site_gaps``. Without it OpenROAD left a
   gap of one site between dv_setfilter_1 and a dv_tmrdff_1 that its filler
   placement did not fill, and signoff's routed check found a pSD notch there.
3. ``block/stream_gds.py`` reads the DEF with the kit's LEF/DEF layer map in
   KLayout, puts each cell's own GDS in place of its LEF abstract, and labels
   every top-level pin on its own metal.

Changing the block
------------------

You change the block by editing ``block/instances.toml``. Each
``[[instance]]`` table gives an instance name, a cell and a map from the cell's
signal pins to nets. The ``[ports]`` table lists the inputs and outputs, and
``[filler]`` names the cells that the flow places in the gaps after detailed
placement. Then you run ``make block/tmr_slice.v`` and commit the new netlist.
``tests/test_block_netlist.py`` fails while the committed netlist differs from
a fresh one.

The writer refuses the list, naming the problem, when a cell is unknown or
only planned, a pin does not belong to its cell, an input is open, a net has
no driver or two drivers, the list has no instance, or a row cell of the
library is used by no instance and no filler step. A cell under ``[filler]``
counts as used, because the flow places it.

Floorplan and routing
---------------------

The rows are built of ``dv_site`` and alternate in orientation, so two rows
share each rail. The core is sized for 45% utilization and kept close to
square. OpenROAD snaps the lower edge of the core to a whole row height, so
there is a margin of one row above and below the rows. The side margins are
four sites.

.. list-table:: Floorplan numbers
   :header-rows: 1

   * - item
     - value
   * - tracks, Metal1, Metal3 and Metal5
     - 0.42 um pitch, horizontal, no offset
   * - tracks, Metal2 and Metal4
     - 0.48 um pitch, vertical, 0.24 um offset
   * - rails
     - Metal1 followpins, 0.44 um wide
   * - power straps
     - Metal4 vertical and Metal5 horizontal, 0.84 um wide, 10.08 um pitch
   * - signal routing
     - Metal2 to Metal5, with Via1 onto the Metal1 pins
   * - I/O pins
     - Metal2 on the top and bottom edges, Metal3 on the sides

The track numbers are read from ``diffvoter/template.py``. The cells carry
their own tap rings, so no tap cells are inserted, and no clock tree is built.
The router's seed is fixed, so a rerun gives the same DEF and the same GDS.

Results
-------

The numbers below come from ``make block`` in a run of the work tree on top of
commit 0bd1df0 with dv_setfilter_1 added, on six cores. .. list-table:: Block results
   :header-rows: 1

   * - figure
     - value
   * - die
     - 67.20 um by 55.44 um
   * - core
     - 9 rows of 132 sites, 63.36 um by 45.36 um
   * - instances
     - 29 logic and tie cells, 702 dv_fill_1
   * - cell area
     - 1178.2 um\ :sup:`2` (41% of the core)
   * - router DRC violations
     - 0
   * - place and route
     - 49 s in OpenROAD

The kit's DRC and the LVS of the block against its netlist are left to
``signoff``, in its routed check. Density rules are not met by a block this
small and are not judged there.
