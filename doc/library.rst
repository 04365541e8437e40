============
edra library
============

The ``edra`` cells are drawn in one frame of 3.33 um rows and 0.48 um sites (site
``edra_unit``), so that any two of them abut and every signal pin sits on li1 under the
horizontal met1 tracks. The frame's numbers live in ``layout/frame.tcl``, and every cell is
built from gencell ``nfet_01v8`` and ``pfet_01v8`` devices by the procedures in
``layout/``. Gates sit on a column grid at x = 0.24 + 0.48 k, nfet diffusion grows up from
y = 0.35 and pfet diffusion grows down from y = 3.00, and the band between them holds the
poly contacts of the inputs.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - pins
     - devices
     - sites
     - area (um2)
   * - ``edra_c2_1``
     - Muller C-element, Y follows A when A = B, else holds
     - A B Y
     - 12
     - 8
     - 12.7872
   * - ``edra_inv_1``
     - Y = !A
     - A Y
     - 2
     - 3
     - 4.7952
   * - ``edra_tap_1``
     - ntap to VPWR, ptap to VGND
     - none
     - 0
     - 1
     - 1.5984
   * - ``edra_fill_1``, ``_2``, ``_4``, ``_8``
     - rails and wells only
     - none
     - 0
     - 1, 2, 4, 8
     - 1.5984 per site

The areas are the figures ``CELL.area_um2`` of ``signoff run signoff/edra.toml`` as
``make check`` runs it. ``edra_c2_1`` takes exactly the 12.7872 um2 of
``sky130_fd_sc_hs__maj3_1``, the kit's own way to build a C-element, which is the locked goal's
bound. ``edra_inv_1`` matches the kit's ``sky130_fd_sc_hs__inv_1`` at 3 sites.

Supply pins follow the kit's order after the inputs (VGND VNB VPB VPWR). VPB is the nwell
and VNB the substrate under VGND. The tap cell has only VGND and VPWR, because its taps make
the wells the supplies' own nets.

C-element
---------

``edra_c2_1`` is the static C-element from the architecture. Its first stage is an
inverting majority gate of A, B and the fed-back Y, and an inverter drives Y from it. Its
pull-down has A and B in series, beside Y in series with A and B in parallel, and the pull-up
is the dual.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W (um)
   * - N1 N2, P1 P2
     - A and B in series
     - 0.65, 0.84
   * - N3, P3
     - Y, in series with the parallel pair
     - 0.65, 0.84
   * - N4 N5, P4 P5
     - A and B in parallel
     - 0.65, 0.84
   * - N6, P6
     - output inverter
     - 0.65, 0.84

Both rows share one diffusion strip with the gate order A A B Y B and the inverter, which is
an Euler path of both networks. Six gates in a row need eight sites. The two A gates share
one poly contact, which is the A pin. B joins its two gates on li1 above the poly contact
of the Y gate. The
first stage's output and the fed-back Y cross on the two met1 tracks of the gate band, and the
shared nodes of the parallel pairs join on met1 over the diffusion.

The pfets are 0.84 um, where the inverter alone would take a wider one. A wider pfet at
column 6 beside 0.84 um pfets gives an L-shaped shared contact that breaks licon.1, and a
wider first stage leaves no room in the band for the B pads under li.3. The topology study of
step 4 compares this cell with the weak-feedback and symmetric forms and may resize it.

Inverter sizing
---------------

We sized ``edra_inv_1`` from the schematic sweep ``benches/inv_sizing.sp``
(``ngspice -b benches/inv_sizing.sp``). It drives the inverter under test from a copy of itself
at fanout four and loads it with four copies, each loaded by four more, at tt, 1.8 V and 25 C,
and reports tpLH / tpHL at 50 %. The table is that run's output, without layout parasitics.

.. list-table::
   :header-rows: 1

   * - Wn \\ Wp (um)
     - 1.00
     - 1.03
     - 1.06
     - 1.12
   * - 0.42
     - 1.055
     - **1.037**
     - 1.019
     - 0.986
   * - 0.45
     - 1.103
     - 1.084
     - 1.065
     - 1.031
   * - 0.50
     - 1.174
     - 1.154
     - 1.134
     - 1.098
   * - 0.65
     - 1.396
     - 1.373
     - 1.351
     - 1.309

We took Wn = 0.42 um and Wp = 1.03 um (58.9 ps rising, 56.8 ps falling). Two things stop
Wp there. The gencell pfet draws its own nwell 0.31 um below its diffusion, which at 1.03 um
meets the frame's nwell edge at y = 1.66 and below it breaks nwell.2a against the next cell.
The A pin must also keep li.3 spacing to the pfet contacts while it covers the met1 tracks at
y = 1.295 and 1.665, its two access points. The balance row of the specification is judged
on the extracted cell by the balance bench of step 4.

Tap and fill
------------

``edra_tap_1`` puts an ntap under VPWR and a ptap over VGND in one site. Each tap sits in an
island of its own implant that spans the cell's width and stays clear of the row edge, so the
frame's implant is cut around it and meets no neighbour corner to corner. The fill cells carry
the rails, the nwell and the implants only.
