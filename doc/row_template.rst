Row template
============

Every wander-bits cell stands on one row of its own site, in the style of the kit's high-speed library. VGND runs
along the bottom edge and VPWR along the top. The NMOS devices sit in the lower half over the substrate and the PMOS
devices in the upper half inside the N-well. Every number of the template lives in the technology module,
wanderbits.tech, and the drawing helpers of wanderbits.draw take it from there. If a number has to change, you
change it in that module and nowhere else. The tables below name each number's constant.

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Constant
   * - Site name
     - wb_core
     - ``SITE``
   * - Site width
     - 0.48 um
     - ``SITE_WIDTH``
   * - Row height
     - 3.33 um
     - ``ROW_HEIGHT``
   * - Rail width on met1
     - 0.48 um
     - ``RAIL_WIDTH``
   * - Rail width on li1
     - 0.17 um
     - ``RAIL_LI1_WIDTH``
   * - Drawing grid
     - 0.005 um
     - ``GRID``

The generated tech LEF declares the site as CLASS CORE with SYMMETRY Y, and a cell is a whole number of sites
wide. Each rail is a met1 strip centred on its edge, with an li1 strip under it and an mcon on every li1 track, so
that a flipped row above or below shares the rail. ``Cell.frame`` draws the rails, the N-well, the implants, the
threshold implant and the boundary for you, so you begin every cell with it.

Tracks
------

.. list-table::
   :header-rows: 1

   * - Layer
     - Direction
     - Offset
     - Pitch
     - Constant
   * - li1
     - vertical
     - 0.24 um
     - 0.48 um
     - ``LI1_OFFSET``, ``LI1_PITCH``
   * - met1
     - horizontal
     - 0.185 um
     - 0.37 um
     - ``MET1_OFFSET``, ``MET1_PITCH``
   * - met2
     - vertical
     - 0.24 um
     - 0.48 um
     - ``TRACKS``
   * - met3
     - horizontal
     - 0.37 um
     - 0.74 um
     - ``TRACKS``
   * - met4
     - vertical
     - 0.48 um
     - 0.96 um
     - ``TRACKS``
   * - met5
     - horizontal
     - 1.85 um
     - 3.33 um
     - ``TRACKS``

The upper metals follow the kit's tech LEF for the high-speed library. ``tech.met1_tracks()`` gives the nine met1
centre lines of a row. The lowest and the highest lie under the rails, so seven are free for signals.
``tech.li1_tracks(width)`` gives the li1 centre lines inside a cell of that width.

N-well and implants
-------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Constant
   * - Well split (N-well, psdm and hvtp begin, nsdm ends)
     - y = 1.66 um
     - ``WELL_SPLIT``
   * - N-well past the left, right and top edges
     - 0.19 um
     - ``WELL_OVERHANG``
   * - nsdm below the bottom edge, psdm above the top edge
     - 0.19 um
     - ``IMPLANT_OVERHANG``
   * - Band left without implant in wb_tap_1
     - y = 1.28 to 2.04 um
     - ``TAP_IMPLANT_GAP``

The N-well overhangs so that the wells of side neighbours and of the flipped row above merge into one. The implants
run flush with the left and right edges and reach into the shared rails, where they meet the same implant of the
flipped row. hvtp covers the upper half from the well split to the top edge, because every PMOS device is a
high-threshold device. VPB and VNB are labels on the N-well and on the substrate.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Constant
   * - NMOS model
     - sky130_fd_pr__nfet_01v8
     - ``NFET``
   * - PMOS model
     - sky130_fd_pr__pfet_01v8_hvt
     - ``PFET``
   * - Shortest gate length
     - 0.15 um
     - ``L_MIN``
   * - Bottom of every N diffusion
     - y = 0.29 um
     - ``NDIFF_BOTTOM``
   * - Top of every P diffusion
     - y = 3.04 um
     - ``PDIFF_TOP``
   * - Centre of every poly contact
     - y = 1.48 um
     - ``POLY_CONTACT_Y``
   * - Highest top of an N diffusion beside the poly contact row (poly licon to diffusion 0.19 um)
     - y = 1.205 um
     - ``NDIFF_TOP_MAX``
   * - Lowest bottom of a P diffusion (N-well enclosure 0.18 um)
     - y = 1.84 um
     - ``PDIFF_BOTTOM_MIN``
   * - met1 tracks on which a pulse generator and its latches join P and PB
     - P at y = 2.405 um, PB at y = 0.925 um
     - ``PULSE_TRACKS``

So an N device is at most 0.915 um wide and a P device at most 1.2 um; ``draw.check_band`` refuses a wider one.

Write the schematic first. ``draw.sizes`` reads W and L of every device from the cell's hand-written SPICE, and
``Cell.devices`` draws an N diffusion up from its bottom line or a P diffusion down from its top line, so the width
sets only where the diffusion ends. You describe a diffusion as a stripe of contact columns and gate lengths. The
helper spaces them so that a contact, a gate of the shortest length and a contact keep the site pitch. A long-L
device, such as a delay inverter of the pulse generator, uses the same model with a length above the shortest.

The drawing rules that the helpers use are in ``RULES``, and ``MIN_WIDTH`` holds the narrowest shape of each layer.
``Cell.rect`` refuses a coordinate off the grid and a shape narrower than its layer allows.

Pins
----

Signal pins are drawn on li1 with ``Cell.pin``, each over an li1 track. Make each pin long enough to cross at least
two met1 tracks, so that the router can reach it from two sides. Keep met1 for the rails. A short met1 stub that a
signal needs must be declared as OBS in the LEF.

Ports take the kit's names (A, Y, X, CLK, D, Q, VPWR, VGND, VPB, VNB). The ``.subckt`` line of the schematic lists
the inputs, then VGND VNB VPB VPWR, then the outputs, as the kit's SPICE does (``.subckt wb_inv_1 A VGND VNB VPB
VPWR Y``). The LEF writer takes each pin's direction from the cell's Verilog model, and the lvs check of ``signoff
run`` compares the port order with the LEF's pins.

Taps
----

Leaf cells contain no taps. wb_tap_1 ties the N-well to VPWR and the substrate to VGND. The flow's tapcell puts it
into the rows of a block, in a checkerboard, and the macro placer will do the same for the macro. No point of any
diffusion may lie farther from a tap of its well than the kit's latch-up distance. The flow's tapcell is given a
shorter distance to leave room for rounding.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Constant
   * - Largest distance from a diffusion to a tap of its well
     - 15 um
     - ``TAP_DISTANCE``
   * - Distance given to the flow's tapcell
     - 14 um
     - ``TAP_DISTANCE_FLOW``

The rows of a block share their rails in pairs, so an N-well strip spans the upper half of one row and the lower
half of the row above, and the taps of both rows tie it. ``make block`` checks the placed test block with::

    python -m wanderbits.block build/block/6_final.def

which reads every cell's diffusions and taps from its layout, places them as the DEF does, and measures from every
point of each diffusion (on a 0.05 um grid) to the nearest well tie of its own N-well strip, or, for an N diffusion,
to the nearest substrate tie. It fails when one lies past ``TAP_DISTANCE``. In the test block of this stage's
landing, the farthest is a P diffusion of a clock buffer at the left edge of the core, 14.027 um from the tie in the
row below, which is also the hand figure of its unit test (13.91 um across and 1.805 um up).

A tap takes the implant opposite to the logic cells', with psdm over the substrate tie in the lower half and nsdm
over the well tie in the upper half. Its rail bands keep the neighbours' implants, so that the rows still merge at the
rails. The logic cells swap their implants flush at the well split. If the tap swapped its own implants at the same
height, its psdm would touch the neighbours' psdm at a corner, and its nsdm the neighbours' nsdm, which the kit's
KLayout deck flags as nsdm.1 and psdm.1. The tap therefore leaves the band of ``TAP_IMPLANT_GAP`` bare, so that
each of its implants keeps 0.38 um from the neighbours' implant of the same kind.

Abutment
--------

Every cell must be clean beside every other cell, in each of the four orientations, in rows that share rails. The
template makes the edges agree, because rails, implants and hvtp run flush to the left and right edges and the
N-well overhangs so that neighbours merge. Keep every other shape far enough from the side edges that two cells meet
clean. Half of a layer's spacing in ``RULES`` on each side keeps two cells apart on that layer, and the abutment
check of ``signoff run`` judges the rest by placing every pair of row cells in every flip.

Drawing a cell
--------------

A cell is three hand-written files in cells/ (its schematic, its Verilog model and its drawing) and one entry in
the library of signoff/wb_cells.toml. The drawing is a ``draw()`` function that returns a ``Cell``, as in this
outline of wb_inv_1:

.. code-block:: python

   def draw():
       size = sizes("wb_inv_1")
       cell = Cell("wb_inv_1", 3)
       cell.frame()
       ...
       return cell

Add the cell to ``CELLS`` in wanderbits.build, then draw it and write its LEF, and sign it off:

.. code-block:: sh

   python3 -m wanderbits.build all wb_inv_1
   signoff run signoff/wb_cells.toml

The build writes the layout to build/gds and the LEF views to build/views/lef.
