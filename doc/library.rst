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
   * - ``edra_c2r_1``
     - C-element with reset, Y = 0 while RESET_B = 0
     - A B RESET_B Y
     - 14
     - 9
     - 14.3856
   * - ``edra_ac2_1``
     - asymmetric C-element, Y = A | (B & Y)
     - A B Y
     - 7
     - 6
     - 9.5904
   * - ``edra_mutex_1``
     - mutual exclusion element, the first request is granted
     - R1 R2 G1 G2
     - 12
     - 10
     - 15.984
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
wider first stage leaves no room in the band for the B pads under li.3. The topology study,
not written yet, compares this cell with the weak-feedback and symmetric forms and may
resize it.

C-element with reset
--------------------

``edra_c2r_1`` is ``edra_c2_1`` with two more devices. NR, on RESET_B, sits between the foot
of both pull-down branches and VGND, so a low RESET_B cuts the whole pull-down. PR, also on
RESET_B, pulls the stage node up beside the pull-up network. With RESET_B low the stage node
rises whatever A and B are, and Y falls, so the reset wins over A = B = 1. All nfets are
0.65 um and all pfets 0.84 um, as in ``edra_c2_1``.

Both rows are one diffusion strip again, with the gates A A B Y B RESET_B and the inverter.
Seven gates in nine sites leave no room for a break, so the pull-up is built in another order
than in ``edra_c2_1``, with the Y pfet at VPWR and the A and B pair at the stage node. The
logic is the same, and the schematic follows the layout's series order.

The reset delay is mostly Y falling through the inverter's 0.65 um nfet. The sweep
``benches/c2r_sizing.sp`` (``ngspice -b benches/c2r_sizing.sp``, schematic, ss, 1.60 V,
100 C, 10 fF) gave 257 ps at these sizes. On the extracted cell the wiring and diffusion add
about a third, and the reset bench's figure at ss is in the spec table below. A wider
inverter or reset pfet would mix widths in a strip, which gives the licon.1 problem of
``edra_c2_1``.

Asymmetric C-element
--------------------

``edra_ac2_1`` sets Y when A rises and clears it only when A and B are both low. A is on both
stacks of the first stage, an nfet from the stage node to VGND and a pfet at VPWR in series
with the pfet on B, which sits next to the stage node so that A toggling with B high shares
no charge onto it. While A = 0 and B = 1 nothing drives the stage node, and a keeper
inverter from Y holds it.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W / L (um)
   * - XNA
     - A, stage node to VGND
     - 0.42 / 0.15
   * - XPA, XPB
     - A and B in series, VPWR to the stage node
     - 1.00 / 0.15
   * - XNK
     - keeper nfet, gate on Y
     - 0.42 / 1.15
   * - XPK
     - keeper pfet, gate on Y
     - 1.00 / 0.51
   * - XNI, XPI
     - output inverter
     - 0.42 / 0.15, 1.00 / 0.35

The keeper is ratioed, and its hardest fight among the sign-off corners is the two series
pfets against the keeper's nfet at ff, 1.95 V and -40 C, as the review's finding 5 said.
Cold and at 1.60 V the fight is harder still, and at sf the cell fails to clear (see
Characterisation). Devices that share a contact must have one width here, because the wider
diffusion would come too close to the narrower device's gate, so the keepers are weakened by
length. The keeper nfet takes all the spare length of the nfet row, and the keeper and
output pfets share what the pfet row has left. The longer output pfet also lowers the
inverter's switching point, which helps the series pfets.

The sweep ``benches/ac2_sizing.sp`` (``ngspice -b benches/ac2_sizing.sp``, schematic, the
kit's mismatch sections with seed 1, 30 samples a corner) opens the loop with the keeper fully
on and measures how far the stage node gets past the inverter's switching point. The least
margin was 0.535 V at tt, 0.538 V at ss and 0.231 V at ff for the series pfets, and at least
0.526 V for the nfet on A against the keeper pfet. A keeper nfet of 1.00 um fell 16 mV short
at ff. The long keepers make the cell slow, about 0.4 ns at 50 ps and 10 fF in the typical
datasheet below, and no row of the specification bounds its delay.

Mutex
-----

``edra_mutex_1`` is a Seitz mutex. Two cross-coupled NAND2 gates form the latch on n1 and
n2, and each grant comes from a filter of two devices. G1's pfet has its gate on n1 and its
source on n2, and its nfet pulls G1 low while n1 is high, so G1 rises only once n1 is a
threshold below n2. While the latch hangs between the rails both filters hold their grants
low.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W (um)
   * - XN1 to XN4
     - NAND pull-downs
     - 0.97
   * - XP2, XP4
     - cross-coupled pfets
     - 1.03
   * - XP1, XP3, XP5, XP6
     - request pfets and filter pfets
     - 0.55
   * - XN5, XN6
     - filter nfets
     - 0.42

The latch's devices set the metastability time constant, so they are as wide as the frame
lets them be. An nfet wider than 0.97 um comes within 0.34 um of the nwell and breaks
diff/tap.9, and a pfet wider than 1.03 um takes the gencell's own nwell below y = 1.66. The
sweep ``benches/mutex_sizing.sp`` (``ngspice -b benches/mutex_sizing.sp``, schematic, 20 fF
on each grant) gave 26.9 ps at tt, 46.7 ps at ss and 17.4 ps at ff. Wide request and filter
pfets would take room from the latch in the same strip, and 0.55 um was the trade. The
wiring of the extracted cell adds about 12 ps at tt, a third of it the coupling between n1
and n2.

The cell has two diffusion strips with two empty columns between them, because one empty
column leaves the diffusions 0.23 um apart. Columns 1 and 2 hold the cross-coupled pfets over
the filter nfets, and columns 5 to 8 the NAND pull-downs under the request and filter pfets.
The latch nodes carry the labels n1 and n2, and the extracted netlist keeps those names.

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
on the extracted cell by the balance bench, which is not written yet.

Characterisation
----------------

``make lib`` extracts every cell with ``signoff extract`` and runs
``char/characterise.tcl``, which writes ``build/lib/edra_CORNER.lib`` at tt_025C_1v80,
ss_100C_1v60 and ff_n40C_1v95 with the kit's ``libs.tech/combined`` models. The library is
signed off at these three corners alone. At -40 C and 1.60 V, which none of them covers,
``edra_ac2_1`` clears far more slowly than at ss_100C_1v60 and fails to clear at the sf
corner, so the cells are not for use there. Each cell and corner is one ngspice process, so
the models load once, and the processes run in a pool of ``nproc`` workers (``CHAR_WORKERS``
sets it), each in its own folder and on one thread. ``char/verilog.tcl`` then writes
``build/verilog/CELL.v`` from the typical Liberty, and ``make views`` copies both into
``lib/`` and ``verilog/`` for committing.

.. list-table::
   :header-rows: 1

   * - item
     - choice
   * - index
     - 7 input slews from 0.01 to 1.5 ns and 7 loads from 0.5 fF to 0.1 pF times the drive,
       both geometric. The drive is the number at the end of the cell's name unless its
       description sets ``drive``, and ``max_load`` (pF) sets the largest load outright
   * - input edge
     - a straight rail-to-rail ramp of slew / 0.6, every output loaded alike
   * - thresholds
     - delay at 50 %, slew from 20 % to 80 %, the kit's units, as the kit's hs Liberty
   * - tables
     - cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power
   * - pin capacitance
     - charge over swing on each input edge, at the index slew nearest 0.05 ns and the lightest load
   * - leakage
     - every input state and, for the state-holding cells, every stored state
   * - energy
     - supply charge of VPWR and VPB over the event times VDD, less leakage, less the load's
       C V^2 where the cell charges it

The arcs come from each cell's function or statetable. For every input and edge the
characteriser walks the states from power-up, one input moving at a time, and keeps each
side state (the other inputs and the stored state) in which the edge moves an output. Every
side state is simulated, reached by stepping the inputs 2 ns apart from power-up. Where the
inputs alone fix the state before the edge, the edge is simulated once more from that state
settled, the operating point that ngspice solves first. Each table holds the worst of these
runs at every point, so a delay and its slew may come from different side states.
``edra_c2_1``'s A falling is measured with B low from Y = 1, ``edra_mutex_1``'s R1 falling is
measured both with R2 low and with R2 waiting, and the mutex's tie stands as ``X X`` in its
statetable and as x in its Verilog model. The Verilog models take their ``specify`` delays
from the typical tables at 50 ps and 10 fF.

We check three kinds of figure that ``signoff`` does not simulate again against a second
calculation. ``tests/views.test`` has OpenSTA read the typical Liberty and compute every
``specify`` delay of the committed models at the same point, and it compares the kit
comparison's ``edra_c2_1`` delays with the Liberty tables at that report's input edges.
``tests/char.test`` compares ``edra_inv_1``'s input capacitance with a hand calculation from
its device sizes and the model card, and ``benches/mutex.sp`` takes the time constant both
from a fit and from two resolution times a decade of skew apart.

Specification rows
------------------

The spec benches run on the extracted cells in every ``signoff run``. Each drives its cell
through ``edra_inv_1`` copies and loads every output. The table gives the worst value over the
corners and, where a row has them, over the 30 mismatch samples at each corner, from
``make signoff`` at commit e27504e.

.. list-table::
   :header-rows: 1

   * - row
     - bench
     - limit
     - worst
     - where
   * - ``hold_c2_1``
     - ``benches/celem.sp``
     - at most 0.10 of VDD
     - 0.018
     - ff_n40C_1v95
   * - ``hold_c2r_1``
     - ``benches/celem.sp``
     - at most 0.10 of VDD
     - 0.024
     - ff_n40C_1v95
   * - ``hold_ac2_1``
     - ``benches/celem.sp``
     - at most 0.10 of VDD
     - 0.017
     - ss_100C_1v60
   * - ``switch_ac2_1``
     - ``benches/celem.sp``
     - every sample switches
     - 90 of 90
     - all corners
   * - ``reset_c2r_1_delay``
     - ``benches/reset.sp``
     - at most 0.40 ns
     - 0.355 ns
     - ss_100C_1v60
   * - ``reset_c2r_1_wins``
     - ``benches/reset.sp``
     - the reset wins
     - at every corner
     - all corners
   * - ``mutex_exclusive``
     - ``benches/mutex.sp``
     - no overlap in any sample
     - 90 of 90
     - all corners
   * - ``mutex_glitch``
     - ``benches/mutex.sp``
     - at most 0.15 of VDD
     - 0.0068
     - ss_100C_1v60, sample 27
   * - ``mutex_tau`` (stretch)
     - ``benches/mutex.sp``
     - at most 40 ps
     - 68.1 ps
     - ss_100C_1v60

The rows ``reset_arcs_fall_delay``, ``reset_arcs_fall_slew``, ``reset_arcs_rise_delay`` and
``reset_arcs_rise_slew`` are ours as well. ``benches/reset_arcs.tcl`` simulates
``edra_c2r_1``'s RESET_B to Y again at five points of each corner, three of them between
grid points, with the characteriser's drive and a 1 ps step. Y falls from each of the three
states that hold it high, and rises from the operating point under reset with A = B = 1. Each
figure is the table's distance from the slowest state at the worst point, counted in
allowances of 5 % or 2 ps, whichever is larger, and each row allows at most 1.

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
   * - ``reset_arcs_fall_delay``
     - 0.073
     - tt_025C_1v80
   * - ``reset_arcs_fall_slew``
     - 0.056
     - ff_n40C_1v95
   * - ``reset_arcs_rise_delay``
     - 0.037
     - ss_100C_1v60
   * - ``reset_arcs_rise_slew``
     - 0.83
     - ss_100C_1v60

The figures come from ``signoff sim signoff/edra.toml reset_arcs`` at commit 54f7172. The
rise slew is furthest off because the table holds the slower slew of the quick history,
while the bench starts from the settled reset.

A mismatch sample of ``benches/celem.sp`` serves only ``switch_ac2_1``, so it stops after
``edra_ac2_1``'s switching windows and prints that figure with the nearer of the two lows
beside it. The hold rows come from the runs without mismatch. The rows
``block_cycles_client1`` and ``block_cycles_client2`` of the routed handshake block are ours
rather than the specification's, and ``doc/block.rst`` gives their values.

The time constant meets the stretch row at tt (39.7 ps) and ff (25.9 ps) and misses it at
ss, where the latch is already as wide as the frame allows. It stands in ``signoff/pending``
with that value. The reset delay at ss leaves 45 ps, and most of it is Y falling through the
inverter's nfet.

Datasheet
---------

.. include:: datasheet.rst

Tap and fill
------------

``edra_tap_1`` puts an ntap under VPWR and a ptap over VGND in one site. Each tap sits in an
island of its own implant that spans the cell's width and stays clear of the row edge, so the
frame's implant is cut around it and meets no neighbour corner to corner. The fill cells carry
the rails, the nwell and the implants only.
