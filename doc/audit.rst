=====
Audit
=====

The audit reads a standard-cell library and reports whether its cells keep the library's
architecture. It gates our own library, ``edra``, and reports on the kit's
sky130_fd_sc_hd without gating it. Its first part checks the placement grid, the wells
and implants, the taps and the LEF abstracts against the GDS. Pin access, abutment and
the electrical checks come in later parts and stand in ``signoff/pending`` until then
(``audit:tracks``, ``audit:tracks-met1``, ``audit:abutment``, ``audit:electrical``).

Running it
----------

``make audit`` runs both libraries, and ``make check`` runs it after the block is routed,
because the edra run walks the routed block's rows. Each run takes a library description
and an output folder.

::

    tclsh audit/edra.tcl audit/libraries/edra.tcl build/audit/edra
    tclsh audit/edra.tcl audit/libraries/sky130_fd_sc_hd.tcl build/audit/sky130_fd_sc_hd

The run reads the views once, judges every cell and writes three files into the folder.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - File
     - Holds
   * - ``report.md``
     - For each check what was run, what was found (counted by item, then cell by cell)
       and what was not run with the reason, and the time of each step
   * - ``findings.tsv``
     - One finding a line: cell, check, item, measured, limit and its place in um
   * - ``markers.lyrdb``
     - KLayout's marker database, one category per check, over the library's GDS (for
       edra the run also writes ``library.gds``, its cells in one file), and for the
       findings of a placed DEF over the block's GDS

A gating run prints every finding as ``audit: CHECK CELL ITEM: MEASURED (limit LIMIT)``,
and a report-only run prints the count of each check.

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Exit
     - When
   * - 0
     - No finding, or findings of a description with ``report_only``
   * - 1
     - A finding, and the description gates
   * - 2
     - Something could not run: a missing, empty or unreadable description, rules file,
       GDS, LEF or DEF, a kit that is not under ``PDK_ROOT``, a failed KLayout or OpenROAD
       run, an unparsed line of the tables, a check that stopped, or a report without its
       sections. ``report_only`` never turns this into 0.

Library descriptions
--------------------

A description is a Tcl script in ``audit/libraries/`` that fills the dict ``library``.
The audit sources it in an interpreter of its own with ``here`` set to its folder. The
edra description reads ``layout/frame.tcl`` for the site, rows, tracks, wells and implants,
so its numbers live in one place. Both descriptions take the kit's layer numbers and the
connections between layers from ``audit/libraries/sky130_layers.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Key
     - Holds
   * - ``name``, ``kit``, ``report_only``
     - the library, the process kit under ``PDK_ROOT`` (``sky130A``), and whether
       findings gate
   * - ``gds``, ``lef``, ``technology_lef``, ``spice``, ``liberty``
     - the views, each a list of files that must exist and hold something
   * - ``layers``, ``labels``, ``connect``, ``metals``, ``lef_layers``
     - GDS layers by the kit's names, text layers and the layer each names, conducting
       pairs, the routing metals, and the GDS layer each LEF layer stands for
   * - ``sites``, ``row_height``, ``tracks``
     - the sites with their rows, and the routing tracks
   * - ``wells``
     - for nwell, psdm and nsdm the y range in a row and the overhang past the cell's
       sides
   * - ``supplies``, ``tap_cells``
     - the supply pins, and for each tap cell the nets of its n and p taps and its own
       implant bands
   * - ``placed``
     - DEF files placed from the library (edra names the routed block's)
   * - ``rules``
     - the rules file, ``audit/rules/sky130.tcl``

Rule values stand once, in ``audit/rules/sky130.tcl``, under the names the kit's decks give
them. The grid is x.1b (0.005 um) from the kit's KLayout deck. That deck has no latch-up
rule, so LU.2 and LU.3 (15 um) are as the kit's Magic technology file states them.

Geometry tables
---------------

``audit/klayout/shapes.py`` reads the GDS, the cell LEFs and the placed DEFs with
KLayout's own readers, in one process run by ``$PYTHON_EXE``. For each cell it writes
every layer merged and cut into disjoint rectangles, vertices off the grid, labels, the
shapes of each labelled net (from KLayout's LayoutToNetlist over the description's
connections), and the LEF outline, pins and obstructions. For each DEF it writes the
design's name, the die and every placed instance. KLayout's LEF reader keeps no SITE, so
``audit/openroad/macros.tcl`` reads the same LEFs with OpenROAD's reader for each macro's
site, class, symmetry, size and origin, and each pin's use and direction.

Each table line is a Tcl list, lengths are whole database units, and the last line counts
the lines before it, so a file cut short is caught. ``audit/tables.tcl`` reads both files
and stops on any line it cannot parse.

.. list-table::
   :header-rows: 1
   :widths: 42 40

   * - Record
     - Holds
   * - ``tables 1 dbu 0.001``, ``tables 1 lengths um``
     - the header of the shapes file and of the macros file
   * - ``cell NAME gds G top T lef L``
     - which views hold the cell
   * - ``layer NAME LAYER {rects}``
     - a merged layer as horizontal strips
   * - ``offgrid NAME LAYER COUNT X Y``, ``oblique NAME LAYER COUNT x0 y0 x1 y1``
     - vertices off the grid with the first one, and polygons that are not rectilinear
   * - ``label NAME LAYER TEXT X Y``, ``net NAME NET LAYER {rects}``
     - a label of the cell itself, and the shapes of a labelled net on one layer
   * - ``lefoutline``, ``pin``, ``obs``
     - the macro's outline, each pin's shapes by LEF layer, and the obstructions
   * - ``design DEF NAME``, ``die DEF ...``, ``instance DEF NAME MASTER X Y ORIENT``
     - a placed DEF's design (the top cell KLayout makes of it), its die and its
       components
   * - ``macro``, ``lefpin``
     - OpenROAD's site, class, symmetry, size and origin in um, and each pin's use and
       direction
   * - ``end N``
     - the count of the lines before it

Checks
------

Each check is a Tcl procedure over the tables that returns its findings, what it ran and
what it did not run. A check that cannot judge something it should stops the run with
exit 2 rather than passing it. The four read the description and the tables through one
set of readers in ``audit/checks/inputs.tcl``, so they judge the same cells (every LEF
macro and every top GDS cell) and stop on the same faults.

.. list-table::
   :header-rows: 1
   :widths: 10 36 36

   * - Check
     - Items
     - Limit
   * - grid
     - ``outline`` (not one rectangle on the boundary layer), ``origin``, ``width``,
       ``height``, ``vertex LAYER``, and on the LEF side ``site``, ``size``,
       ``origin LEF`` and ``outline LEF``
     - whole sites and rows, origin at (0, 0), every vertex on the x.1b grid, the LEF
       equal to the GDS and a site of the description
   * - wells
     - ``LAYER left``, ``right``, ``bottom`` and ``top`` (an edge off its place, the worst
       of each side), ``LAYER hole``, ``LAYER stray``, ``LAYER missing``
     - nwell, psdm and nsdm exactly on the description's bands over the cell's rows, with
       odd rows mirrored, across the width and its overhang. Tap cells are held to their
       stated implant bands.
   * - taps
     - ``n tap`` and ``p tap`` (missing), ``... not contacted``, ``... not on NET``,
       ``tap in tapless cell``, and in a placed DEF
       ``n diffusion to p tap (instance I of M)`` and
       ``p diffusion to n tap (instance I of M)``
     - each tap cell's stated taps contacted and on their nets, no tap in any other cell,
       and every diffusion within LU.2 and LU.3 of a tap of its well
   * - lefgds
     - ``no LEF macro``, ``no GDS cell``, ``pin P LAYER beyond net``,
       ``pin P LAYER short of net``, ``pin P LAYER no net``,
       ``LAYER outside pins and obstructions``, ``LAYER obstruction beyond metal``
     - pins equal to the GDS shapes of their nets, no metal outside pins and
       obstructions, no obstruction beyond the metal (areas in um\ :sup:`2`, limit 0)

The wells check names a fault by the side it meets. It walks inward through the missing
part of the layer and outward through the part outside the expected band, gives each piece
to the shallowest side that reaches it, and keeps the deepest piece of each side. A gap
across a whole band, or a band that is not there, is a hole.

The latch-up distance of a device is measured the way the kit's Magic deck grows taps for
LU.2 and LU.3. It is the smallest square growth of the taps of its kind that covers the
whole diffusion rectangle, found in whole database units. The Magic deck also stops its
growth at nwell edges and we do not, so a tap across a gap in the well can count. The
report says so under the check's Not run.

A finding of a placed DEF belongs to the DEF's design, with its place in the DEF's
coordinates, and its item names the instance and its master, as in
``n diffusion to p tap (instance request_1 of edra_ac2_1)``. Its marker therefore sits in
the design's cell and opens right over the block's GDS, whose top cell is that design
(``edra_handshake`` in ``build/block/6_final.gds``).

Damaged copies
--------------

Two ``[[fault]]`` entries of ``signoff/edra.toml`` damage a copy of the built library and
run ``make audit-edra``, which must name the cell. ``tests/faults/cell_off_grid.py`` moves
everything in ``edra_inv_1`` 5 nm to the right, and the grid check reports its origin at
(0.005, 0). ``tests/faults/well_short.py`` cuts the psdm of ``edra_c2_1`` back 0.1 um from
its right edge, short of its neighbour's, and the wells check reports ``psdm right`` at
3.740 against 3.840. The third damaged copy of the architecture, a pin off its tracks,
waits for the tracks check (pending row ``fault:pin-off-track``).

Limits of the first part
------------------------

* Neither reader keeps a macro's FOREIGN name, so the audit does not compare it with the
  cell's name.
* A net that carries two labels takes both names, as ``LO,VGND``, which is how KLayout
  names a short. A pin then finds no net of its own name and is reported as
  ``pin P LAYER no net``. The kit's conb_1 joins HI to VPWR and LO to VGND through li1 it
  marks as a resistor, which the audit does not know.
* A cell without an outline, or whose outline is not a whole number of rows, is reported
  by grid and not judged by wells. The report names each such cell under Not run.
* Diffusion and taps of a placed instance are split by the master's own nwell, not by
  the block's merged wells.

Pin access
----------

An access point of a signal pin is a horizontal met1 track over the pin where

* an mcon fits inside the li1 pin shape with the kit's enclosure,
* the mcon keeps li1 spacing to every other li1 shape of the cell, and
* the met1 landing over that mcon, with the kit's mcon enclosure, keeps met1 spacing to
  every met1 shape and obstruction of other nets, the rails included.

The third condition comes from the second review's case 2. Without it a pin whose tracks are
crossed by met1 straps of other nets inside the cell counts points that a router could not
use. The ``tracks`` check must hold a test with such a pin, crossed by one strap and by two.
