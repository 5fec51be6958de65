Row template
============

Every Judcel cell is drawn on one 12-track row, twelve met1 tracks of 0.34 um high.
The N-well and both select implants change on one horizontal line at mid-height, so cells of
any width abut and flipped rows share their wells and implants across the rails.

The generators place laygo2 templates (MOS islands, taps, poly contacts, mcons, rails) on
the grids of our technology setup: the site grid, a device grid of 5 nm steps by half a row,
and li1 and met1 routing grids on the sky130hd tracks, on which laygo2 draws the wires. The
GDS is written with gdstk, because laygo2's own writer needs gdspy, which does not build
here. All coordinates are whole nanometres.

Template
--------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - Site
     - ``judcel_12t``, 0.46 x 4.08 um, CLASS CORE, SYMMETRY Y
   * - Cell width
     - a whole number of sites; the generator refuses any other width
   * - Rails
     - met1, 0.48 um wide, centred on y = 0 (VGND) and y = 4.08 um (VPWR), over li1 rails
       0.17 um wide, with one mcon in the middle of every site
   * - Well and implant line
     - y = 2.04 um
   * - N-well
     - x from -0.19 um to the cell width plus 0.19 um, y from the line to 4.27 um, so that
       neighbours and flipped rows merge
   * - Implants
     - nsdm from the bottom edge to the line, psdm from the line to the top edge, both across
       the full width and never past the cell box
   * - Markers
     - areaid.standardc (81/4) and prBoundary (235/4) on the cell box
   * - Signal pins
     - li1 (67/16 with its text on 67/5), each covering at least one sky130hd li1 track
       crossing (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j); the text sits on that crossing
   * - Supply pins
     - VPWR and VGND on the met1 rails (68/16, text on 68/5), VPB as text on nwell (64/5),
       VNB as text on pwell (64/59)
   * - Devices
     - nfet_01v8 and pfet_01v8, L = 0.15 um; pfet W at least 0.42 um, nfet W at least
       0.36 um under areaid.standardc
   * - Gate pitch
     - 0.43 um, the contacted pitch: a gate, a contact and the two contact-to-gate spaces of
       licon.11
   * - Diffusion margin
     - each MOS island keeps its diffusion 0.135 um (half of the 0.27 um diffusion spacing)
       inside its own box, so islands and cells side by side keep exactly the rule's break
   * - NMOS row
     - diffusion from 0.29 um upwards, gate contacts in the channel around the line
   * - PMOS row
     - diffusion up to 3.64 um
   * - Taps
     - none in logic cells; ``judcel_tap_1`` ties the N-well to VPWR and the substrate to VGND

An nfet narrower than 0.42 um under areaid.standardc is extracted by Magic as
``sky130_fd_pr__special_nfet_01v8``, and the models have no ``nfet_01v8`` bin at 0.36 um.
Such a device is therefore drawn in the schematic with ``model=special_nfet_01v8`` on the
xschem nfet symbol. Every logic cell carries VPWR, VGND, VPB and VNB as in the kit, because
the wells are tied only by the tap cells.

Taps
----

The tap cell keeps the logic implants on the line and puts the opposite implant only as an
island around each tap diffusion. Each island stops one implant width short of the row
edge. An island that reached the edge met the islands of taps in the next row corner to
corner, which KLayout reports as nsdm.1, nsdm.2, psdm.1 and psdm.2 wherever taps of
neighbouring rows sit one site apart.

.. list-table::
   :header-rows: 1

   * - Region
     - y (um)
     - Implant
     - Diffusion
   * - substrate tap
     - 0.38 to 1.10
     - psdm island
     - tap, 0.505 to 0.975
   * - well tap
     - 2.98 to 3.70
     - nsdm island
     - tap, 3.105 to 3.575
   * - the rest
     - 0 to 0.38, 1.10 to 2.98, 3.70 to 4.08
     - nsdm below the line, psdm above it
     - none

Each tap diffusion is contacted and joined on li1 to its rail. Magic gives a net's shapes to
its first port only, so the abstract script leaves the tap's two well contacts out of its
working copy before ``lef write``. The tap's LEF then has VPWR and VGND on their rails and
VPB and VNB on the wells, as every other cell has.

Wires and pin access
--------------------

Wires are laygo2 routes on the routing grids (``judcel/cells/wires.py``). Vertical li1 runs
only on the li1 tracks (x = 0.23 + 0.46 i um). Horizontal li1 runs on the y tracks
(y = 0.17 + 0.34 j um) and may end on an li1 or a met1 track, so that a wire covers the mcon
of a landing. met1 runs on its own tracks in both directions, and mcons sit on met1 track
crossings. Poly between gates is drawn as plain shapes on the gates' own x, because poly is
no routing layer of ours.

A vertical wire beside a contact strip of the same net must keep a full li1 space from it or
merge with it without a step. Otherwise the gap is a notch that fails li.3, although both
shapes are one net.

Every signal pin must be reachable from met1 in at least two places. A landing is an mcon
centred on a met1 track crossing, wholly inside the pin's li1, whose met1 pad (the mcon with
0.03 um on two sides and 0.06 um on the other two, either way round) clears all of the cell's
met1 by 0.14 um and whose mcon clears the cell's mcons by 0.19 um. A crossing where the pin
already has met1 that holds such a pad counts too. ``python -m judcel.landings GDS ...``
counts them from the built GDS, and a test holds every pin of every built cell to two.

Abstracts
---------

``make lef`` writes each cell's abstract with Magic's ``lef write``
(``judcel/abstract.py`` and ``magic/lef.tcl``) and the site LEF from the template's values
(``judcel/site.py``). Every cell has VPB on its N-well and VNB on its pwell as pins, as the
kit's cells have. Magic grows pwell only around diffusion, so the script paints the lower
half of the row as pwell first. The tap is CLASS CORE WELLTAP, the fill CORE SPACER and every
other cell CORE. Magic writes NOWIREEXTENSIONATPIN into every header and has no option to
leave it out, so the abstract script removes that line, which OpenROAD reports as obsolete.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um²)
     - Kit cell
     - Kit area (um²)
   * - ``judcel_tap_1``
     - 1
     - 1.88
     - ``sky130_fd_sc_hd__tapvpwrvgnd_1``
     - 1.25
   * - ``judcel_fill_1``
     - 1
     - 1.88
     - ``sky130_fd_sc_hd__fill_1``
     - 1.25
   * - ``judcel_conb_1``
     - 3
     - 5.63
     - ``sky130_fd_sc_hd__conb_1``
     - 3.75
   * - ``judcel_inv_1``
     - 3
     - 5.63
     - ``sky130_fd_sc_hd__inv_1``
     - 3.75
   * - ``judcel_buf_4``
     - 7
     - 13.14
     - ``sky130_fd_sc_hd__buf_4``
     - 7.51
   * - ``judcel_dcvsl_and4_1``
     - 21
     - 39.41
     - ``sky130_fd_sc_hd__and4_1`` with ``nand4_1``
     - 15.01

Our areas are the figures ``CELL.area_um2`` of ``signoff run signoff/judcel.toml``; the kit's
are its cell widths times the 2.72 um sky130hd row. The 4.08 um row costs 1.5 times the kit's
area on a cell of the same width. ``judcel_inv_1`` has an nfet of W = 0.65 um and a pfet of
W = 1.0 um.

A one-finger island is 0.95 um wide, so the inverter and the tie cell cannot come down to two
sites. ``judcel_buf_4`` holds the same devices in one five-finger island of 2.67 um, which
would fit six sites, but it is drawn in seven. In six sites the contact of the internal node
(the four output gates) has to sit on those gates, where its pad comes 0.055 um from the
output's li1 track, and the input's landing wire needs the west track that the internal node
takes through the whole channel. The DCVSL's true stack takes pitches wider than the
contacted one, so that the pins of A, B and C fit between the columns that rise to its
precharge chain (see the DCVSL document, section Layout).
