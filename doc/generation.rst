Layout generation
=================

Every layout is generated in Python on PDKMaster 0.12.1 with the c4m-pdk-ihpsg13g2 0.1.3 technology. You build them with ``make cells``, which writes one GDS file per cell into build/gds. Device widths come from ``diffvoter/sizing.toml``, and every other number comes from the row template in ``diffvoter/template.py`` (see doc/template.rst).

A cell generator describes its transistors by schematic name, kind, gate net, the nets on each side of the gate, width and gate position. ``diffvoter/layout/rowcell.py`` turns that list into a PDKMaster circuit, draws the ring, the rails, the wells and the implants, places each transistor and then draws the contacts, poly and Metal1 that the generator asks for. The schematics in cells/ are written apart from the layout and never derived from it, so LVS compares two independent descriptions.

What PDKMaster draws
--------------------

.. list-table::
   :header-rows: 1

   * - step
     - PDKMaster part
     - served
   * - transistors
     - ``MOSFET`` primitives sg13g2_lv_nmos and sg13g2_lv_pmos, instantiated in the cell's circuit and placed by the circuit layouter from the layout factory
     - yes
   * - source and drain contacts
     - ``Via`` primitive Cont with Activ as bottom, given the Activ edges, so the factory fills the column of contacts and its Metal1; PMOS columns add pSD and NWell
     - yes
   * - gate contacts
     - ``Via`` Cont with GatPoly as bottom, with the Metal1 endcap turned along x
     - yes
   * - tap stripes and their contacts
     - ``WaferWire`` Activ with pSD (ptap) or NWell (ntap) and the template's enclosures, and ``Via`` Cont on 0.30 um Activ pads
     - yes
   * - poly, Metal1 and pins
     - ``GateWire`` and ``MetalWire`` rectangles on the cell's nets, pins on Metal1.pin
     - yes
   * - ring implant and PMOS window implant
     - pSD rectangles added as portless shapes
     - yes
   * - GDS with pin labels
     - ``pdkmaster.io.klayout.export2db`` with pin labels on Metal1 text (8/25) and merged shapes
     - yes
   * - cell boundary
     - the layout's boundary is kept by PDKMaster but not written by ``export2db``
     - no: ``klayout.db`` adds the prBoundary box (189/4) in ``diffvoter/layout/export.py``

The static voter
----------------

dv_maj3_1 is a mirror carry gate followed by an inverter, 12 transistors. The gate drives YN = !(A·B + C·(A+B)), the complement of the majority, and the inverter gives Y. The majority is self-dual, so the pull-up may be the same network as the pull-down instead of its dual: both are the stack A·B in parallel with the stack C·(A+B). Taking B·C and A·C together as C·(A+B) saves a stack: the gate has 10 transistors, where the sum of products A·B + B·C + A·C with its dual pull-up has 12, and it has at most two devices in series in either network, where that dual pull-up has three.

Each region holds one diffusion string, in the same gate order::

   NMOS  Y [YN] VSS [B] n1 [A] YN [C] n2 [A] VSS [B] n2
   PMOS  Y [YN] VDD [B] p1 [A] YN [C] p2 [A] VDD [B] p2

n1 and p1 are shared between their two gates without a contact, and the two n2 and p2 contacts are joined in Metal1 over the VSS and VDD contacts between them. The cell is 8 sites wide (3.84 um by 5.04 um, 19.354 um\ :sup:`2`, the figure dv_maj3_1.area_um2 of ``signoff run`` at commit f5e1d55). Its six gate pads in each gate contact band sit at or near the least pitch that poly spacing allows (0.48 um), so no Metal1 of another net can pass between them, and the tie pads close both ends of the bands. The output has no gate pad of its own to cross on, so it goes from the NMOS to the PMOS on a Metal2 jumper in routing column 0. The C strip splits the middle band, and A and B both have a gate on each side of it; the PMOS holds one free Metal1 track, which joins the two B gates, and a second Metal2 jumper on the NMOS gate contact row joins the two A gates. The Y pin is on column 0 beside the PMOS, the A, C and B pins are on columns 3, 4 and 6.

The latched DCML cells
----------------------

dv_ldcml_ug_1 and dv_ldcml_maj3_1 precharge both outputs high through MP0 and MP1 while CLK is low. When CLK rises, the footer of two NMOS fingers between t and VSS lets one pull-down network discharge its output, and the cross-coupled keepers MP2 and MP3 hold the other output high.

Both cells draw the same two PMOS strings, each with a keeper and a precharge device::

   PMOS  Y_N [Y] VDD [CLK] Y_N    Y [Y_N] VDD [CLK] Y

The keeper and the precharge device of a string share the VDD contact, so each string has an output at both ends. The two ends are joined by a Metal1 wire under the precharge device, whose contacts start above that wire. The VDD column is as tall as the precharge device, and the keeper gate stands 0.285 um from it instead of 0.255 um, so the taller Activ stays Gat.d clear of the keeper's poly. MP2 takes Y_N on a poly pad over its own drain. MP3 takes Y on a poly line that runs 0.18 um above the endcaps of both precharge gates to a pad beyond the Y drain. That pad holds MP3's only gate contact, which the fault patch tests/faults/ldcml_keeper_open.patch removes.

The NMOS of dv_ldcml_ug_1 is one string::

   NMOS  Y_N [A] n1 [B] t [A_N] Y [B_N] t [CLK] VSS [CLK] t

n1 is shared without a contact, and the three t contacts are joined along the top of the NMOS. The NMOS of dv_ldcml_maj3_1 is one string too, mirrored about the footer's VSS contact::

   NMOS  n2 [C] Y_N [A] n1 [B] t [B] n2 [A] t [CLK] VSS
         [CLK] t [A_N] m2 [B_N] t [B_N] m1 [A_N] Y [C_N] m2

n1 and m1 are shared without a contact. The two n2 and the two m2 contacts are joined along the bottom of the NMOS, and the four t contacts along the top. Both B gates share one poly pad, and so do both B_N gates. The middle tie pads sit above the VSS contact, so the two CLK gates have their pads on columns 6 and 8, and a poly strap under the tie pad joins them. The two A pads are joined in Metal1 over the B pin, and the two A_N pads over the B_N pin.

In both cells the gate pads fill the NMOS contact band and the tie pads close its ends, so no Metal1 can pass from an output's NMOS contact to the PMOS. Each output therefore crosses on a Metal2 jumper, and no other Metal2 is drawn.

.. list-table::
   :header-rows: 1

   * - cell
     - Y_N jumper
     - Y jumper
   * - dv_ldcml_ug_1
     - column 0
     - column 4
   * - dv_ldcml_maj3_1
     - column 0
     - column 14

The pins are on these routing columns. Inputs sit between the NMOS and PMOS contact bands, and the output pins beside the PMOS. Every pin holds at least two Via1 positions clear of the jumpers' Metal2.

.. list-table::
   :header-rows: 1

   * - pin
     - dv_ldcml_ug_1
     - dv_ldcml_maj3_1
   * - A
     - 1
     - 2 and 5
   * - A_N
     - 3
     - 9 and 12
   * - B
     - 2
     - 3
   * - B_N
     - 5
     - 11
   * - C
     -
     - 1
   * - C_N
     -
     - 13
   * - CLK
     - 6
     - 6 and 8
   * - Y
     - 6
     - 14
   * - Y_N
     - 0
     - 0

dv_ldcml_ug_1 is 8 sites wide (3.84 um by 5.04 um, 19.354 um\ :sup:`2`), the least its NMOS string allows, since the string takes 3.16 um of the 3.17 um between the device edges. dv_ldcml_maj3_1 is 15 sites wide (7.20 um by 5.04 um, 36.288 um\ :sup:`2`). Its string would fit in 14 sites, but there the middle tie pad sits over the footer, and even a narrow CLK pad, kept Gat.b clear of the A gate beside it, comes 0.025 um short of M1.b to the tie pad. The areas are the figures dv_ldcml_ug_1.area_um2 and dv_ldcml_maj3_1.area_um2 of ``signoff run signoff/diffvoter.toml`` at commits 422988e and 450d95d.

The DCML voter
--------------

dv_dcml_maj3_1 is dv_ldcml_maj3_1 without the keepers, and its NMOS string is the same one, drawn by the same code in ``diffvoter/layout/ddsl.py``. Its PMOS are only the two precharge devices, which share one VDD contact::

   PMOS  Y_N [CLK] VDD [CLK] Y

Without the keepers the string fits in 14 sites. The middle tie pads then move to column 7, beside the footer, so that one CLK pin on column 6 contacts both footer gates through the poly strap under the tie pad. The pins left of the footer are on the columns of the latched voter, and those right of it one column further left.

The DFCML voter
---------------

dv_dfcml_maj3_1 has the MAJ network of the latched voter's Y_N side, a feedback device MN5 from Y to t with its gate on Y_N, and the footer. Its precharge devices are 1.52 um wide, the height of the PMOS window, because their drains add capacitance to both outputs, which keeps the high output above 90% of VDD at light loads, and Y's has a second finger, MP2. Its generator is ``diffvoter/layout/dfcml.py``::

   NMOS  n2 [C] Y_N [A] n1 [B] t [B] n2 [A] t [CLK] VSS [CLK] t [Y_N] Y
   PMOS  Y_N [CLK] VDD [CLK] Y          Y [CLK] VDD

MP2 stands right of the feedback pad, on an Activ of its own. Its gate joins the other CLK gates in a poly strap that runs 0.07 um (Gat.d) above the middle tie pad and below the PMOS Activ. Y runs over the PMOS from MP0's drain to MP2's, and from there along the bottom of the PMOS window, under MP2's raised VDD contact, to its edge column, so that no wire of Y runs beside the wire of Y_N, which ends at the feedback pad. With Y's wire drawn beside Y_N's under the PMOS, Magic put 0.33 fF between the two outputs, against 0.12 fF as drawn, and the coupling pulled Y_N below 90% of VDD while Y fell (see the study document, section DFCML feedback ratio).

MN5 takes its width and its gate length from ``diffvoter/sizing.toml`` (the sub-table ``[dv_dfcml_maj3_1.lengths]``), and the cell widens to the right with the length. At the chosen 0.15 um it is narrower than a contact column, so its Activ is 0.15 um under the gate and widens to the contact column 0.07 um (Gat.d) from it, and its contacts stand 0.03 um further from the gate than those of a full-width device. Y_N reaches the MN5 gate pad on a Metal1 wire under the PMOS. The t contact between the footer and MN5 holds one Cont, at the top of the footer's drain, which keeps the cell at 12 sites. Any MN5 length from 0.13 to 1.0 um at 0.15 um, and up to 2.0 um at 0.30 um, draws without a change of code, from 12 to 14 sites; at the chosen 0.5 um MP2's outer VDD contact, not the NMOS string, sets the width of 12 sites.

The pins of both voters are on these routing columns.

.. list-table::
   :header-rows: 1

   * - pin
     - dv_dcml_maj3_1
     - dv_dfcml_maj3_1
   * - A
     - 2 and 5
     - 2 and 5
   * - A_N
     - 8 and 11
     -
   * - B
     - 3
     - 3
   * - B_N
     - 10
     -
   * - C
     - 1
     - 1
   * - C_N
     - 12
     -
   * - CLK
     - 6
     - 6
   * - Y
     - 13
     - 11
   * - Y_N
     - 0
     - 0

The output buffer
-----------------

dv_buf_2 is an inverter with the sizes of dv_inv_1 driving an internal node X, and an output inverter of two fingers of each kind, which gives twice the drive of dv_inv_1. Each region holds one string, with the input stage on the left::

   NMOS  X [A] VSS [X] Y [X] VSS
   PMOS  X [A] VDD [X] Y [X] VDD

The two output fingers share the Y drain, and Y runs straight across the contact bands on column 3. A is on column 1. X is a Metal1 strip between them, fed along the top of the NMOS and the bottom of the PMOS, so the rail contact between the two stages is drawn at the rail end only. The cell is 6 sites wide and needs no Metal2.

The areas are the figures CELL.area_um2 of ``signoff run signoff/diffvoter.toml`` in a run of the work tree on top of commit 01691c3 with these cells added.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - area (um\ :sup:`2`)
   * - dv_dcml_maj3_1
     - 14
     - 33.869
   * - dv_dfcml_maj3_1
     - 12
     - 29.030
   * - dv_buf_2
     - 6
     - 14.515

The TMR flip-flop
-----------------

dv_tmrdff_1 holds three D flip-flops and a voter in one row. Its circuit is drawn on PDKMaster primitives, as the other cells are, and does not come from c4m-flexcell: flexcell's D flip-flop has no reset, and its layout generator cannot serve the ring (see below). Each copy k is a master and a slave latch, each made of a NOR gate with the local reset r_k and two clocked inverters, so that every NMOS string and the PMOS string above it carry the same nets at the same contact columns. The copy has its own clock buffer (ckn_k = !CLK, ckp_k = CLK) and its own reset buffer (r_k = !RESET_B). RESET_B low sets both latches to the state of D = 0, so Q falls and stays low until the first rising CLK edge after RESET_B rises. The voter is the mirror gate and inverter of dv_maj3_1 on s2_1, s2_2 and s2_3.

Each copy is four strings, left to right as drawn for copy 3; copies 1 and 2 are mirrored, so that every s2 faces the voter::

   slave NOR    VSS [r] s2 [s1] VSS
   latches      VSS [s2] . [ckn] s1 [ckp] . [m2] VSS [m2] . [ckp] m1 [ckn] . [D] VSS [r] m2 [m1] VSS
   clock        ckn [CLK] VSS [ckn] ckp
   reset        r [RESET_B] VSS

The PMOS strings carry the same gates, except that the clocked inverters take ckp where the NMOS takes ckn and the other way round, and the NOR gates' PMOS are in series (nodes ps and pm). A dot is a node with no contact.

The strings are routed as a gate matrix. A contact stands 0.37 um from its gates, so that a Metal1 column fits between a gate's Metal1 and a contact's, even with a Via1 pad on one of them. Every gate and every contact with a net to join carries such a column, and the columns are joined along ten Metal2 tracks, 0.41 um apart from y = 0.55 um to 4.24 um. ``diffvoter/layout/matrix.py`` places each net on the first track that all its columns reach and that keeps M1.b, M2.b and V1.b to what is drawn already, and fails naming the net where no track does. A clock net reaches its NMOS gates on a lower track and its PMOS gates on a higher one, joined through the clock buffer's output column. D, CLK and RESET_B, and the long run of each s2 to the voter, are on Metal3 tracks with a Via2 over each Via1. Rail contacts with a middle-stripe pad above them stand 0.45 um from their gates, which keeps the pad M1.b clear of the gates' columns.

Between two copies the rail contacts at their ends are 1.20 um apart, so the nearest storage diffusions of different copies are 2.070 um apart, between ps_1 and r_2 (``make spacing`` in ``.ci/run`` at commit d263fcc). The voter stands between copies 2 and 3. The cell is 105 sites wide (50.40 um by 5.04 um, 254.02 um\ :sup:`2`, the figure dv_tmrdff_1.area_um2 of ``signoff run`` in ``.ci/run`` at commit d263fcc). Three sg13g2_dfrbp_1 (13.92 um by 3.78 um each) and a voter of three sg13g2_nand2_1 and one sg13g2_nand3_1 take 188.70 um\ :sup:`2` by the sizes in the kit's LEF, so dv_tmrdff_1 is 1.35 times their area. The ring template, the copies' spacing and the wide contact pitch of the gate matrix account for the difference. D, CLK and RESET_B are on routing columns 1 to 3 at the left edge, and Q on column 64, the voter's output contact. The LEF writes every Metal2, Via1, Metal3 and Via2 shape inside the cell as an obstruction.

The SET filter
--------------

dv_setfilter_1 passes A to Y through a guard gate, a C-element on A and a copy D of A that a delay element of four inverters makes about half a nanosecond later. Y changes only when A and D agree, so a pulse on A narrower than the delay is never seen at Y. The C-element drives the node X, a weak inverter from Y holds X while A and D differ, and an output inverter of dv_inv_1's size drives Y. The cell is drawn as a gate matrix with ``diffvoter/layout/matrix.py``, in four strings::

   D1 [A] rail [D1] D2    D3 [D2] rail [D3] D    X [D] . [A] rail [X] Y    X [Y] rail

The delay element's inverters are 0.30 um wide with 0.30 um gates, and the keeper's are 0.30 um wide with 1.0 um gates, both from ``[dv_setfilter_1.lengths]`` in ``diffvoter/sizing.toml``. A long gate stands with its edges where a gate of the template's length has them, so the contacts keep their distance to it. The guard gate's stacks have D at X and A at the rail, as the schematic lists them. The C-element is symmetric, so a layout with the two exchanged still filters, and only LVS finds it (the fault setfilter_swapped). A is on routing column 1 and Y on column 19, the output drain. The cell is 26 sites wide (12.48 um by 5.04 um, 62.899 um\ :sup:`2`, the figure dv_setfilter_1.area_um2 of ``signoff run`` in the work tree on top of commit 0bd1df0).

What c4m-flexcell does not serve
--------------------------------

c4m-flexcell draws each gate column as one poly line from the NMOS to the PMOS, and its canvas places the taps under the rails only. The ring template forbids poly across the middle tap stripes, so flexcell's layout generator is not used. Its D flip-flop has no asynchronous reset, so dv_tmrdff_1 does not take its circuit either.

LEF views
---------

``make views`` writes the LEF abstracts into build/lef with ``diffvoter/lef.py``. Each labelled Metal1 shape, with all Metal1 touching it, becomes the pin of that label, and every other Metal1 shape becomes an obstruction. Metal2 and Via1 inside a cell, which the jumpers of dv_maj3_1 and the two latched DCML cells and the tracks of dv_tmrdff_1 use, are written as obstructions too, and so are Metal3 and Via2, so the router keeps its Metal2 and Metal3 off them. Pins are written in the schematic's port order, which LVS takes as the port order of the cell. The site comes from the template. ``make update-views`` copies them into lef/, where they are committed, and signoff's ``rebuilt`` check holds the committed files equal to the rebuilt ones.

The writer fails with a message for a missing GDS file, a file that is not GDS, a cell with no label for one of its pins, a label that names no pin, a label off Metal1, and two pins on one piece of Metal1.
