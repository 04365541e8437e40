=====
Audit
=====

The audit reads a standard-cell library and reports whether its cells keep the library's
architecture. It gates our own library, ``edra``, and reports on the kit's
sky130_fd_sc_hd and sky130_fd_sc_hs without gating them. It checks the placement grid, the
wells and implants, the taps, the LEF abstracts against the GDS, whether every signal pin
can be reached from the routing tracks wherever the cell is placed, with OpenROAD's own
pin access as a second opinion, and whether every pair of cells can stand side by side
and row over row, with the kit's DRC deck on real pairs as a second method. The
electrical checks come in a later part and stand in ``signoff/pending`` until then
(``audit:electrical``).

Running it
----------

``make audit`` runs the three libraries, edra against hs, and both second opinions, and
``make check`` runs it after the block is routed, because the edra run walks the routed
block's rows. Each run takes a library description and an output folder.

::

    tclsh audit/edra.tcl audit/libraries/edra.tcl build/audit/edra
    tclsh audit/edra.tcl audit/libraries/sky130_fd_sc_hd.tcl build/audit/sky130_fd_sc_hd
    tclsh audit/edra.tcl audit/libraries/sky130_fd_sc_hs.tcl build/audit/sky130_fd_sc_hs

The run reads the views once, judges every cell and writes five files into the folder.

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
   * - ``tracks.tsv``
     - The tracks check's count for every signal pin at every placement, with the tracks
       that reach it, which the second opinion reads
   * - ``abutment.tsv``
     - The abutment check's counts, its failing junctions and a draw of clean ones, which
       the second method builds as real pairs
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
   * - ``outline_layers``
     - layers that every cell must draw on its outline (edra asks for ``boundary`` and
       ``areaid_sc``, hd for none)
   * - ``resistors``
     - for each conductor the resistor markers that cut it into two nets
   * - ``pin_access``
     - the least number of access points a signal pin must have (2 for both libraries),
       the pin layer, the cut and the landing layer
   * - ``access_cells``
     - the cells the second opinion runs (hd only; edra runs every cell with a signal pin)
   * - ``wells``
     - for nwell, psdm and nsdm the y range in a row and the overhang past the cell's
       sides
   * - ``abutment``
     - the layer groups of the abutment check, each with its layers, its space rule, a
       width rule for groups that reach the edges, and whether it is a frame or has rails
   * - ``supplies``, ``tap_cells``
     - the supply pins, and for each tap cell the nets of its n and p taps and its own
       implant bands
   * - ``placed``
     - DEF files placed from the library (edra names the routed block's)
   * - ``rules``
     - the rules file, ``audit/rules/sky130.tcl``

Rule values stand once, in ``audit/rules/sky130.tcl``, under the names the kit's decks give
them. The grid is x.1b (0.005 um) from the kit's KLayout deck, and so are the rules of pin
access, ct.1 (mcon 0.17 um), ct.4 (li1 covers the mcon, an enclosure of 0), li.3 (li1
spacing 0.17 um), m1.2 (met1 spacing 0.14 um), m1.4 (met1 enclosure of mcon 0.03 um) and
m1.5 (0.06 um on one of two adjacent sides). A test compares each with the deck. The
deck has no latch-up rule, so LU.2 and LU.3 (15 um) are as the kit's Magic technology file
states them.

Geometry tables
---------------

``audit/klayout/shapes.py`` reads the GDS, the cell LEFs and the placed DEFs with
KLayout's own readers, in one process run by ``$PYTHON_EXE``. For each cell it writes
every layer merged and cut into disjoint rectangles, vertices off the grid, labels, the
shapes of each labelled net (from KLayout's LayoutToNetlist over the description's
connections), and the LEF outline, pins and obstructions. For each DEF it writes the
design's name, the die and every placed instance.

Nets are cut at the kit's resistor markers before they are joined, so that a resistor's
two ends stay two nets. poly_res (66/13), li_res (67/13) and met1_res to met5_res (68/13 to
72/13) cut poly, li1 and the metals as the kit's KLayout LVS deck cuts them. That deck
reads poly_short (66/15) but uses it nowhere, while the kit's Magic technology file takes
it as a poly resistor, and the kit's conb_1 draws its two tie resistors with it, so it cuts
poly as well. The layer records keep the shapes whole.

KLayout's DEF reader takes a file that stops after its components, drops UNPLACED
components and never compares the COMPONENTS count. ``shapes.py`` therefore reads each DEF
once itself first, and a file without END DESIGN, an UNPLACED component or one without a
placement, or a count unlike the components listed stops the run with exit 2. KLayout's LEF reader keeps no SITE, so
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

A cell's outline is its boundary (prBoundary, 236/0). A cell without one takes its
areaid_sc (81/4), which the kit's tap and fill cells draw on their outline, and its LEF
SIZE is compared with that. Only a cell with neither takes the LEF's outline, and then its
SIZE, ORIGIN and LEF outline are listed under Not run, since they would be compared with
themselves. Where both shapes are drawn the boundary wins. The report's Run lines name
the cells that took their outline from areaid_sc or LEF.

.. list-table::
   :header-rows: 1
   :widths: 10 36 36

   * - Check
     - Items
     - Limit
   * - grid
     - ``outline`` (not one rectangle on the layer it comes from), ``outline LAYER`` (a
       layer of ``outline_layers`` missing or off the outline), ``origin``, ``width``,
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
   * - tracks
     - ``pin P``, measured as ``COUNT at site S FLIP``
     - at least ``pin_access limit`` access points at the pin's worst placement
   * - abutment
     - ``GROUP RULE FLIP | B ORIENT`` with ``row K`` for a row offset, and
       ``top GROUP RULE`` or ``bottom GROUP RULE``
     - the space rule between two cells' shapes, the width rule where frames join, and
       half the space rule from the top and bottom edges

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

Pin access
----------

A router reaches an li1 pin through an mcon and a met1 landing on one of the met1 tracks.
An access point of a signal pin is a met1 track over the pin along which an mcon can land on
it, which means an mcon of ct.1 size, centred on the track at some point of the x.1b grid,
that

* lies inside the pin's LEF li1 shapes (ct.4, an enclosure of 0, and it may straddle two
  touching rectangles),
* keeps li.3 from every li1 shape of the cell on another net, and
* carries a met1 landing, the mcon grown by m1.5 one way and m1.4 the other, that keeps
  m1.2 from every met1 shape and obstruction of another net, the rails included.

The landing counts in either turn, since the kit's technology LEF has the mcon via both
ways (L1M1_PR and L1M1_PR_R) and m1.5 asks for its wider enclosure on only one of two
adjacent sides. Touching a limit exactly passes, and spacings are Euclidean, as the kit's
KLayout deck measures them. Shapes of other nets come from the cell's GDS with its LEF
obstructions and other pins. A cell without a GDS, or a pin without a GDS net of its name,
is judged on the LEF alone and named under Not run.

The horizontal tracks lie at the same heights in every row and flip, because the row is a
whole number of met1 pitches (9 for edra, 8 for hd) and the tracks are symmetric about half
the row, so H, the number of horizontal tracks with an access point, is the same at every
placement. The vertical tracks move against the cell as it moves by whole sites. With the
cell's origin at S sites from the tracks' origin there are pitch / gcd(site, pitch)
distinct placements, 37 for edra and 17 for hd, each in R0 and MY. V(p) counts the
vertical tracks with an access point at placement p, and a pin's count there is H + V(p).
Its worst placement has the least count, the first in the order site 0 R0, site 0 MY,
site 1 R0 on a tie. A pin below the limit at its worst placement is reported as
``pin A: 0 at site 3 R0``, so the finding names where to place the cell to see it.

The landing keeps m1.2 from the pin's own met1 as well, unless it joins it, because the
rule holds between any two shapes that do not merge. The landing's condition comes from the
second review's case 2. Without it a pin whose tracks are crossed by met1 straps of other
nets inside the cell counts points that a router could not use. Signal pins without li1
(some of the kit's flip-flop and adder pins are on met1 alone) are not judged and are named
under Not run.

A second opinion
~~~~~~~~~~~~~~~~

``make audit-access`` runs OpenROAD's detailed router on the same pins after both audits,
and compares the tracks it reaches with the check's. It shares no code with the check.

::

    tclsh audit/access.tcl audit/libraries/edra.tcl build/audit/edra
    tclsh audit/access.tcl audit/libraries/sky130_fd_sc_hd.tcl build/audit/sky130_fd_sc_hd

``audit/openroad/pin_access.tcl`` builds a block of the cells at the placements the
entry asks for and runs ``pin_access``. The router groups placements by the tracks of each
layer's preferred direction, and li1's vertical pitch equals the site, so on the library's
own tracks it would see one placement per cell and flip. The block therefore gives li1 the
vertical met1 pattern. Each li1 pin at each placement is an instance of its own with a net
on that pin alone, with a li1 track pattern of its own on one grid, so that every instance
is unique and the router spends no time pairing access patterns we do not read. The router
is told to find every point (``-min_access_points`` far above any pin's count), and to
keep the mcon inside the pin's li1 (``-via_in_pin_bottom_layer`` and ``-top_layer`` li1),
which is the check's ct.4. Without that it lets the mcon hang past the pin and patches
li1 around it.

A router point counts for a pin if it lies on the library's tracks, its y on a horizontal
met1 track and its x on a vertical one, and the router's count is the distinct horizontal
tracks plus the distinct vertical tracks it reaches. edra runs every cell with a signal
pin at all 74 placements, and hd the 63 cells of ``access_cells``, one or more of each
family, at the worst placements of their pins in ``tracks.tsv``. Each run writes
``access.md`` and ``access.tsv`` into the audit's folder and prints the agreement, the pins
whose counts are equal at every placement run over the pins compared. Disagreements are
reported with both counts and both track lists at the placement of the greatest
difference, and do not gate. A missing, empty, garbled or cut short ``tracks.tsv`` or
router table, or a placement the router did not report, is exit 2.

Neither OpenROAD's Tcl nor its Python interface reads an instance's own list of access
points, so the script reads the block's flat list and then clears one instance's list at a
time to see which points go with it. It works in the OpenROAD on this machine and is not
a documented interface.

Abutment
--------

Two cells stand side by side in a row, each in R0 or MY, and meet the cells of the next row
across a shared rail at any offset. The abutment check judges every such junction of the
library, which for hd is about 820,000, without building any of them.

Each layer group keeps its shapes at least half its space rule from a cell's left and
right edges. Two cells that both keep it are clean side by side in any flip, since their
shapes are then a whole rule apart. The check therefore looks at each edge once, and
builds a junction only where an edge breaks a keep-out or the frames of the two edges
differ. The groups stand in the description's ``abutment`` key with the kit's rule names.

.. list-table::
   :header-rows: 1
   :widths: 16 20 24 16

   * - Group
     - Layers
     - Space rule, half of it
     - Kind
   * - difftap
     - diff, tap
     - difftap.3, 0.135 um
     - keep-out
   * - poly, licon
     - poly, licon
     - poly.2, 0.105 um, licon.2, 0.085 um
     - keep-out
   * - li1, met1
     - li1, met1
     - li.3, 0.085 um, m1.2, 0.07 um
     - keep-out with rails
   * - mcon, via to via4, met2 to met5
     - each alone
     - ct.2, via.2 and so on up to m5.2, 0.8 um
     - keep-out
   * - nwell, psdm, nsdm, npc, hvtp, lvtn
     - each alone
     - nwell.2a, psdm.1, nsdm.1, npc.2, hvtp.2, lvtn.2, each with its width rule
     - frame

Frame groups and the rails, li1 and met1 of a supply net that reach the edge, are meant to
reach the edge and merge with the neighbour's. An edge keeps its frame when the frame
shapes run as straight bands from the edge to the space rule. A frame with a notch or a
jog within that distance breaks, and so does any other shape of the group nearer than half
the space rule.

A junction puts cell A's edge that faces right (its right edge in R0, its left in MY)
against B's edge that faces left. Rows alternate from a ground rail, so B stands unmirrored
at an even number of rows from A and mirrored (MX or R180) where its top rail meets the
row line. A one-row cell beside a two-row cell stands in either of its rows, and a two-row
cell stands beside another unmirrored or mirrored at the same height. A pair check measures
the Euclidean space between A's shapes and B's, a notch where the two merge, and for frames
the neck where the two cells' bands overlap only in part. Two cells' shapes that merge
across the junction, other than frames and rails, are a short and count as a space of 0.

At the top and bottom edges every shape of a keep-out group keeps half its space rule,
except shapes on the net of the rail that crosses that edge. That covers every cell of the
next row at any offset. Frame groups are not judged there, since the wells check places
nwell, psdm and nsdm.

A cell stands in a row by its LEF macro. The check takes its boundary as its outline, and
where its areaid_sc differs and agrees with the macro, the areaid_sc. hd's seven isowell
level shifters draw a boundary one row high in an areaid_sc and macro two rows high, and
the report names them. A cell whose three outlines all differ is not judged.

The report gives the junctions covered, the edge checks (one an edge), the edges that
break a keep-out, the pair checks (one a junction class and group that needs one), the
top and bottom checks and the time, and lists each failing junction by class. Junctions
whose edges have equal profiles in every group form one class. ``abutment.tsv`` carries
the same for the second method.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Line
     - Holds
   * - ``abutment 1 dbu 0.001``
     - the format's version and the database unit
   * - ``total``
     - junctions covered, edge checks, pair checks and the check's time in ms
   * - ``junction``
     - ``fail`` or ``clean``, the failing class (``-`` for clean), the left cell and its
       flip (R0 or MY), the right cell and its orientation (R0, MY, MX or R180), its row
       offset, and for a failing junction its group, rule and space in um
   * - ``end N``
     - the count of the lines before it

Every failing junction has one line a failing group. The clean lines are a draw with a
fixed seed of max(50, 400 - failing classes) junctions, or every clean one when there are
fewer.

The kit's deck on real pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make audit-pairs`` is the abutment check's second method. After both audits it builds
real abutted pairs of the junctions in ``abutment.tsv``, runs the kit's KLayout deck on
them, and compares the rules the deck marks at each junction with the rules the check
gives it. It shares no code with the check.

::

    tclsh audit/pairs.tcl audit/libraries/edra.tcl build/audit/edra
    tclsh audit/pairs.tcl audit/libraries/sky130_fd_sc_hd.tcl build/audit/sky130_fd_sc_hd

It builds the first junction of each failing class and every clean junction of the file.
``audit/klayout/pairs.py`` places cell A with its outline's right edge on the junction line
and cell B in its orientation with its left edge on that line, its rows up. The outline is
the areaid_sc, else the boundary. The pairs stand 10 um apart, beyond the reach of every
rule a standard cell meets. The batch is written flat, because in its deep mode the deck
reports a marker inside a cell once, at one of the cell's placements.

The deck runs with ``feol``, ``beol`` and one thread, once on the pairs, timed, and once
on the lone cells of the batch in the same places. A marker belongs to a junction when it
lies within the largest space rule of the ``abutment`` groups (m5.2, 1.6 um) of the
junction line, within the rows of both cells, and no lone run of A or B has a marker of the
same rule on the same box. The two agree on a junction when the deck's rules there are the
check's. A disagreement is listed with the deck's markers and gates edra.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - File
     - Holds
   * - ``pairs.md``
     - What was run, the markers at a junction, of a lone cell and away from the
       junctions, the agreement, each disagreement with both rule sets and the deck's
       markers in um about the junction, and the time
   * - ``pairs.tsv``
     - One line a junction built: pair, kind, class, left, left_flip, right,
       right_orient, rows, the check's rules, the deck's rules, the verdict and the
       deck's markers

The run prints ``pairs LIBRARY: A of N junctions agree`` and a timing line with the deck's
seconds for the pairs, its seconds a pair, and the time every junction of the library
would take at that rate against the check's own time. About 7 s of a batch is the deck's
start, so the rate a pair overstates what larger batches cost. It exits 0, 1 on a
disagreement in a gating library, and 2 when anything could not run: a missing, empty,
garbled or cut short ``abutment.tsv``, a missing deck or ``klayout``, a failed KLayout
run, a report that is missing, empty, does not parse or has no categories, or a cell that
is in no GDS file or has no outline.

The deck measures spacing and width and knows no nets, so a short, two cells' shapes
merging across the junction, is the check's alone and shows as a disagreement. hd's probe
cells give the five of the hd run (reports/audit.md).

Across libraries
~~~~~~~~~~~~~~~~

edra's frame is meant to share rows with sky130_fd_sc_hs, so ``make audit-edra-hs`` runs
the same check on the junctions between the two libraries, edra's cells on the left and on
the right, reported only. ``make audit-hs`` runs hs's own geometry checks, reported only.

::

    tclsh audit/across.tcl audit/libraries/edra.tcl audit/libraries/sky130_fd_sc_hs.tcl \
        build/audit/edra_sky130_fd_sc_hs

The entry builds each library's tables in a folder of its own and writes ``report.md``,
``findings.tsv`` and ``abutment.tsv``. The two libraries must share their row height,
their abutment groups and rules, and no cell name, or it exits 2. Top and bottom edges
are judged in each library's own run.

A description names only the views its checks read. The geometry tables need the GDS, the
LEF and the technology LEF, and no check reads a SPICE netlist or Liberty yet, so the hs
description names neither, since the platform carries neither. A description without one
of the three is exit 2, naming the checks that could not run.

Damaged copies
--------------

Four ``[[fault]]`` entries of ``signoff/edra.toml`` damage a copy of the built library
and run ``make audit-edra``, which must name the cell.

.. list-table::
   :header-rows: 1
   :widths: 16 44 30

   * - Fault
     - Damage
     - Reported as
   * - ``cell_off_grid``
     - everything in ``edra_inv_1`` moved 5 nm to the right
     - ``grid edra_inv_1 origin: 0.005 0.000``
   * - ``well_short``
     - the psdm of ``edra_c2_1`` cut back 0.1 um from its right edge, short of its
       neighbour's
     - ``wells edra_c2_1 psdm right: 3.740 (limit 3.840)``
   * - ``pin_off_track``
     - pin A of ``edra_inv_1`` cut to y = 1.38 to 1.58 um in the GDS and the LEF alike,
       between the horizontal tracks at 1.295 and 1.665, with its gate contact and label
       still covered
     - ``tracks edra_inv_1 pin A: 0 at site 3 R0 (limit 2)``
   * - ``li1_at_edge``
     - an li1 rectangle 0.17 um wide drawn into ``edra_inv_1`` 0.05 um from its right
       edge, inside half of li.3, at y = 1.30 to 1.65 um
     - ``abutment edra_inv_1 li1 li.3 R0 | edra_inv_1 MY: 0.100 (limit 0.170)``

For ``pin_off_track`` no horizontal track remains, and mcon centres fit only from
x = 0.24 to 0.56 um. At site 3 the cell's origin is at 1.44 um, so the vertical tracks
cross it at 0.225 and 0.595, both outside that span, and site 3 R0 is the first placement
in the order with no track.

For ``li1_at_edge`` the cell placed MY beside itself in R0 brings the rectangle to its own
mirror image, 2 x 0.05 = 0.10 um apart. The run also names ``edra_c2r_1``, whose li1
0.095 um inside its right edge comes 0.145 um from the rectangle, and lefgds names the
rectangle as li1 outside the cell's pins and obstructions.

Limits
------

* Neither reader keeps a macro's FOREIGN name, so the audit does not compare it with the
  cell's name.
* A net that carries two labels takes both names, as ``LO,VGND``, which is how KLayout
  names a short. A pin then finds no net of its own name and is reported as
  ``pin P LAYER no net``.
* A conductor under a resistor marker belongs to no net, so a LEF pin drawn over a
  resistor's body would be reported as beyond its net. No hd cell draws one.
* A cell whose outline is not one rectangle, or not a whole number of rows, is reported by
  grid and not judged by wells. The report names each such cell under Not run.
* Diffusion and taps of a placed instance are split by the master's own nwell, not by
  the block's merged wells.
* The tracks check sees the cell alone. A neighbour's met1 at the cell's edge belongs to
  the abutment check.
* The abutment check judges two cells at a time. A cell narrower than a rule sees only its
  two neighbours, not the cells beyond them.
* A cell narrower than nwell.2a's 1.27 um with its overhang breaks nwell's keep-out at
  both edges, because its band ends within the rule. That costs pair checks and no
  finding.
* The notch test knows only shapes that join inside the junction's window. Two pieces of
  one polygon that join deeper in a cell are measured as two polygons.
* A corner of one cell's conductor touching a corner of the other's counts as a merge.
* Spacings between two different layers, as from poly to diffusion or from n diffusion
  to nwell, are not measured across a junction. Two keep-outs hold two layers apart by
  the sum of their halves, 0.24 um for poly and diffusion, and the frames stand where the
  wells check puts them, but a frame that departs from its band can come nearer.
* An edge that breaks counts as breaking at every row placement, even where its shape
  faces another row. That costs pair checks only.
* The clean draw picks a pair of edges and then one of its placements, so it is not
  uniform over junctions where cells of two rows take part.
* At the top and bottom a rail's net is known only where the rail reaches a side edge.
* Pin access counts the LEF pin shape only. li1 of the pin's net outside the LEF pin is
  lefgds's concern.
* Each pin's access is counted alone. Two pins whose only points share a horizontal track
  side by side may not both be reachable, and neither method looks for that.
* The second opinion takes cells of one row only, so hd's isowell level shifters, two rows
  high, are not on its list. Pins on met1 alone are not compared, as the router counts
  points on li1 only.
