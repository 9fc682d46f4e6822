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

What c4m-flexcell does not serve
--------------------------------

c4m-flexcell draws each gate column as one poly line from the NMOS to the PMOS, and its canvas places the taps under the rails only. The ring template forbids poly across the middle tap stripes, so flexcell's layout generator is not used. Its circuit factories are kept for the D flip-flop, which has no layout yet.

LEF views
---------

``make views`` writes the LEF abstracts into build/lef with ``diffvoter/lef.py``. Each labelled Metal1 shape, with all Metal1 touching it, becomes the pin of that label, and every other Metal1 shape becomes an obstruction. Metal2 and Via1 inside a cell, which only dv_maj3_1's jumpers use, are written as obstructions too, so the router keeps its Metal2 off them. The site comes from the template. ``make update-views`` copies them into lef/, where they are committed, and signoff's ``rebuilt`` check holds the committed files equal to the rebuilt ones.

The writer fails with a message for a missing GDS file, a file that is not GDS, a cell with no label for one of its pins, a label that names no pin, a label off Metal1, and two pins on one piece of Metal1.
