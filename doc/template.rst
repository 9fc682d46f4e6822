Row template
============

Every diffvoter cell is drawn on one row template, fixed in ``diffvoter/template.py``. The generators, the LEF writer and the routed block read their numbers from that module, and the generators refuse to draw with a template that breaks one of the kit rules below. The numbers were confirmed by the kit's KLayout DRC on dv_inv_1, dv_tie_1, dv_maj3_1 and dv_fill_1 and on their abutment rows, in ``signoff run signoff/diffvoter.toml``.

A row is 5.04 um high and is cut into sites of 0.48 um. Each cell carries a continuous ptap ring around its NMOS and a continuous ntap ring around its PMOS. The stripes under the rails are shared with the flipped row above or below, and the side stripes straddle the cell edge, so two abutted cells draw the same stripe twice and the copies overlap exactly. Poly never crosses a stripe, so every input has one poly contact in the NMOS band and one in the PMOS band, joined in Metal1 across the two middle stripes.

Numbers
-------

All values are in um. Heights are measured from the cell's bottom edge, which is the centre of the VSS rail. Widths on the sides are measured from the cell edge.

.. list-table::
   :header-rows: 1

   * - field
     - value
     - what it is
     - set by
   * - row_height
     - 5.04
     - row height, 12 Metal1 tracks of 0.42
     - routing grid
   * - site_width
     - 0.48
     - site ``dv_site``, Metal2 pitch
     - routing grid
   * - rail_width
     - 0.44
     - Metal1 rails, centred on 0 and 5.04
     - as the kit's cells
   * - rail_tap_half
     - 0.15
     - half height of the contacted tap stripe under each rail
     - Cnt.a, Cnt.c
   * - rail_psd_half
     - 0.18
     - half height of the pSD over the ptap stripe under VSS
     - pSD.a, pSD.c1, pSD.j
   * - side_tap_half
     - 0.075
     - half width of the side stripes of Activ
     - Act.a
   * - side_psd_half
     - 0.155
     - half width of the pSD over the side ptap stripe, and the PMOS pSD's distance from the edge
     - pSD.a, pSD.b across abutted cells
   * - ptap_bottom, ptap_top
     - 1.75, 1.90
     - middle ptap stripe
     - Act.a, Cnt.e, NW.f
   * - ptap_psd_bottom, ptap_psd_top
     - 1.72, 2.03
     - pSD over the middle ptap stripe
     - pSD.c1, pSD.a
   * - nwell_bottom
     - 2.14
     - NWell edge
     - NW.f
   * - ntap_bottom, ntap_top
     - 2.38, 2.53
     - middle ntap stripe
     - NW.e, Act.a, Cnt.e
   * - tie_pad
     - 0.30
     - contacted pad on a middle stripe, Activ and Metal1
     - Cnt.c, M1.d
   * - tie_pad_edge
     - 0.09
     - least distance from a pad's Metal1 to the cell edge
     - M1.b across abutted cells
   * - nmos_bottom, nmos_top
     - 0.48, 1.27
     - NMOS Activ window, 0.79 at most in one finger
     - pSD.j to the VSS stripe's pSD and to a pad's pSD
   * - pmos_bottom, pmos_top
     - 3.01, 4.53
     - PMOS Activ window, 1.52 at most in one finger
     - pSD.i, Cnt.e, Act.b
   * - pmos_psd_bottom, pmos_psd_top
     - 2.71, 4.86
     - pSD over the PMOS window
     - pSD.d1 to the ntap pads and the stripe under VDD
   * - ngate_contact
     - 1.45
     - bottom of the NMOS gate contacts
     - Cnt.e to the middle ptap stripe, Gat.d
   * - pgate_contact
     - 2.67
     - bottom of the PMOS gate contacts
     - Cnt.e to the middle ntap stripe, Gat.d

Derived numbers
---------------

.. list-table::
   :header-rows: 1

   * - number
     - value
     - rule
   * - NWell top
     - 5.43
     - NW.e around the ntap stripe under VDD
   * - NWell beyond each side
     - 0.315
     - NW.e around the side ntap stripe
   * - least distance from a cell edge to a transistor's Activ
     - 0.335
     - pSD.d to the side pSD
   * - least distance from a cell edge to a gate
     - 0.455
     - pSD.j and pSD.i
   * - diffusion contact centre to gate centre
     - 0.255
     - Cnt.f
   * - the same, for a device narrower than a contact column (0.30 um), drawn as a dogbone
     - 0.22 + L / 2 (0.47 at L = 0.5)
     - Cnt.c and Gat.d
   * - middle-stripe contacts
     - a pad 0.24 from each edge, at most 3.5 apart
     - LU.c and LU.d

The ptap pSD stays 0.30 um from every NFET gate (pSD.j), so over the VSS stripe it encloses the Activ by only 0.03 um toward the NMOS (pSD.c1), and it is 0.31 um wide (pSD.a). The contacted pads on the middle ptap stripe grow downward into the gate contact band, because the NWell edge leaves no room above. Their pSD reaches down to 1.57, which sets the top of the NMOS window at 1.27. The PMOS window starts at 3.01 for the same reason: the pSD over it must stay 0.03 um clear of the ntap pads (pSD.d1) and still enclose every PFET gate by 0.30 um (pSD.i). A pad nearer a side stripe than 0.21 um is joined to it in Activ, to avoid an Act.b notch.

Pins and routing
----------------

Signal pins are vertical Metal1 strips 0.21 um wide, centred on x = 0.24 + 0.48 k, and each holds at least two Via1 positions at y = 0.42 k with k from 2 to 10. Metal2 and Metal4 run at a 0.48 um pitch with an offset of 0.24 um, so every pin lies under a Metal2 track. Metal1, Metal3 and Metal5 run at a 0.42 um pitch with no offset.

Area
----

The ring costs width. A ringed inverter needs four sites (1.92 um by 5.04 um, 9.68 um\ :sup:`2`), against three sites of 3.78 um for the kit's sg13g2_inv_1 (5.44 um\ :sup:`2`), so dv_inv_1 is 1.78 times the kit cell's area. The areas are the figures ``dv_inv_1.area_um2`` of ``signoff run signoff/diffvoter.toml``.
