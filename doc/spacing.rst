Storage-node spacing
====================

dv_tmrdff_1 holds its bit in three copies and votes them, so an upset of one copy is masked. One particle that strikes inside the cell must never upset two copies. The library therefore keeps the storage nodes of different copies apart by its own rule, which the architecture of diffvoter sets out in the section Storage-node spacing rule. ``diffvoter.rules.spacing`` checks the rule on the drawn layout. It applies to dv_tmrdff_1 and to any other cell that holds more than one copy.

The rule
--------

:Minimum spacing: 2.0 um

Any two storage nodes of different copies must be at least this far apart. The distance is taken edge to edge between the source/drain diffusion of the two nodes, in a straight line in any direction, so two corners that face each other diagonally are measured along the diagonal. A pair exactly at the limit passes. Two nodes of the same copy are never measured against each other. The check reads the limit from the field above, which is the only place where it is given.

Storage nodes
-------------

A storage node is a net whose upset can change the bit that one copy holds. Besides the nodes of its master and slave latches, every copy has its own clock and reset buffers, and their nodes are storage nodes too, because a glitch on them can make that copy capture or clear its bit.

The storage nodes of a cell are listed in ``cells/CELL.storage``, a TOML file with one table for each copy. The table's name is the copy's name, and every node listed in the table belongs to that copy.

.. list-table:: Keys of a copy
   :header-rows: 1

   * - key
     - contents
   * - master
     - nodes of the master latch
   * - slave
     - nodes of the slave latch
   * - clock
     - nodes of the copy's clock buffers
   * - reset
     - nodes of the copy's reset buffer

Each key holds a list of net names as the schematic spells them, and a key may be left out. Names are compared without regard to case, as in SPICE. The check refuses a file with any other key, a copy that lists no node, fewer than two copies, or a node that is listed twice. A short example:

.. code-block:: toml

   [copy_1]
   master = ["m1_1", "m2_1"]
   clock = ["ckn_1", "ckp_1"]

   [copy_2]
   master = ["m1_2", "m2_2"]
   clock = ["ckn_2", "ckp_2"]

How the distance is measured
----------------------------

The check flattens the cell's GDS and extracts its nets and transistors with KLayout. The layers are derived from the PDK's drawn layers as in the table below. Cont joins diffusion, taps and GatPoly to Metal1, Via1 joins Metal1 to Metal2, and Via2 joins Metal2 to Metal3. A gate never connects to its own source or drain, because GatPoly reaches Metal1 only through a Cont. Text on Metal1 or Metal2 names the net under it.

.. list-table:: Derived layers
   :header-rows: 1

   * - layer
     - drawn as
   * - NMOS gate (sg13_lv_nmos)
     - GatPoly over Activ, outside NWell and without pSD
   * - PMOS gate (sg13_lv_pmos)
     - GatPoly over Activ with pSD, inside NWell
   * - source/drain diffusion
     - Activ not covered by GatPoly, of either transistor type
   * - ptap
     - Activ with pSD outside NWell, tied to the substrate (VSS)
   * - ntap
     - Activ inside NWell without pSD, tied to the NWell (VDD)

The extracted netlist is compared with the schematic ``cells/CELL.cdl`` by KLayout's netlist comparer. Only the device topology is compared, since widths and lengths do not change which net is which, and they are checked by the LVS of sign-off. The comparer's cross-reference then gives the layout net of every storage node. The diffusion of a node is every source/drain shape on its net, and the distance of a pair is the least Euclidean distance between the two nodes' shapes. It is computed exactly on the database grid.

Running the check
-----------------

Run the check from the project's root:

.. code-block:: sh

   build/venv/bin/python -m diffvoter.rules.spacing dv_tmrdff_1

``make spacing`` runs it on every cell that has a storage file.

.. list-table:: Options
   :header-rows: 1

   * - option
     - default
     - what it gives
   * - CELL
     -
     - the cell's name, which must be the GDS top cell and a subcircuit of the schematic
   * - ``--gds``
     - ``build/gds/CELL.gds``
     - the layout
   * - ``--schematic``
     - ``cells/CELL.cdl``
     - the schematic
   * - ``--storage``
     - ``cells/CELL.storage``
     - the storage nodes by copy
   * - ``--out``
     -
     - a file that receives the same report as the terminal

The report
----------

The check prints its progress, then one line for every violation, the closest pair first, and ends with a summary of the pairs measured, the least distance with its pair, the number of violations and the limit. A violation line gives both nodes with their copies, the distance and the closest point on each node's diffusion, all in um. A cell with one node in each of two copies, drawn 1.995 um apart, ends its report with these lines:

.. code-block:: text

   violation Q1 (copy_1) to Q2 (copy_2): 1.995 um, closest points (1.330, 0.000) and (3.325, 0.000)
   dv_pair: 1 pair measured, least 1.995 um between Q1 and Q2, 1 violation, limit 2.000 um

Distances are rounded down to 1 nm, so a pair below the limit never prints as the limit itself. Violations are sorted by distance and then by node name, so the report does not depend on the order in which the shapes were drawn.

.. list-table:: Exit status
   :header-rows: 1

   * - status
     - meaning
   * - 0
     - every pair was measured and all are at or above the limit
   * - 1
     - at least one pair is closer than the limit
   * - 2
     - the check could not run, and the message names the file or node

The check cannot run when a file is missing or cannot be read, when the GDS top cell is not the cell, when the extraction reports an error or a warning (such as a gate shape with diffusion on one side only), when the layout does not match the schematic, or when the limit above is missing or garbled. It also stops on a storage node that is not a net of the schematic, that has no source/drain diffusion, or whose net the comparer could only pair by a guess among symmetric nets. In the last case, label the net in the layout with Metal1 or Metal2 text, so that the comparer pairs it by name.

dv_tmrdff_1
-----------

cells/dv_tmrdff_1.storage lists all 17 nodes of each copy, that is every net of the copy in the schematic: the master and slave latch nodes, the inner nodes of their NOR gates and clocked inverters, the clock buffer's ckn and ckp and the reset buffer's r. A test holds the list equal to the copy's nets in the schematic. On the layout that ``make cells`` draws, the check measures 867 pairs, and the least distance is 2.070 um, between ps_1 and r_2 where copies 1 and 2 meet (the storage-node spacing step of ``.ci/run`` on a clean clone of commit d263fcc). A test takes the same distance from the edges of the two diffusion shapes in the GDS and finds it within 0.01 um.

Four faults of the sign-off configuration, each a patch under tests/faults, show that the check and the storage list catch what they must:

.. list-table::
   :header-rows: 1

   * - fault
     - change to the layout
     - caught by
   * - tmr_spacing
     - copy 2 drawn 0.3 um nearer copy 1
     - the check, which names ps_1 to r_2 and s2_1 to r_2 at 1.770 um
   * - tmr_shared_clock
     - copy 2's clock buffer drives copy 1's ckn_1 net
     - lvs of dv_tmrdff_1, and the check, which finds that the layout does not match the schematic
   * - tmr_clock_spacing
     - copy 2's clock buffer drawn 0.4 um from copy 1's, netlist unchanged
     - the check, which names ckn_1 to ckp_2 at 0.400 um
   * - tmr_reset_spacing
     - copy 2's reset buffer drawn 0.4 um from copy 1's, netlist unchanged
     - the check, which names r_1 to r_2 at 0.400 um

The check prints a violation only after its own comparison of the layout with the schematic has matched, so the last two faults also show that their netlist is unchanged. A run of sign-off's lvs and drc on a copy with each of these two patches applied, made once in this work tree, passed lvs for both. drc passed for tmr_clock_spacing and failed for tmr_reset_spacing, whose moved strings bring two middle-stripe pads within Act.b, M1.b and pSD.b of each other; the fault does not rely on drc.
