===============
Handshake block
===============

The handshake block proves the frame in a real layout. Two four-phase clients share one
resource through ``edra_mutex_1``, and each grant passes a two-stage Muller pipeline to that
client's own output channel. The RTL in ``block/rtl/edra_handshake.v`` instantiates our cells
by name, OpenROAD-flow-scripts places and routes it on the sky130hs platform with our views
alone, and ``signoff`` judges the routed GDS in its ``routed`` check.

Instances
---------

Each client has the same five gates and two inverters. The table names client 1, and client
2 is alike with the numbers swapped.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - drives
     - equation
   * - ``arbiter``
     - ``edra_mutex_1``
     - ``grant1``, ``grant2``
     - the first request is granted and held while it stays high
   * - ``request_1``
     - ``edra_ac2_1``
     - ``request1`` (R)
     - R = req1 | (B & R)
   * - ``first_1``
     - ``edra_c2_1``
     - ``ack1`` (S1)
     - S1 = C(G, B)
   * - ``out_ack_inv_1``
     - ``edra_inv_1``
     - ``out_ack1_b``
     - !out_ack1
   * - ``second_1``
     - ``edra_c2r_1``
     - ``out_req1`` (S2)
     - S2 = C(S1, !out_ack1), 0 while reset_b = 0
   * - ``out_req_inv_1``
     - ``edra_inv_1``
     - ``out_req1_b``
     - !S2
   * - ``hold_1``
     - ``edra_c2r_1``, both inputs on ``out_req1_b``
     - ``hold1`` (B)
     - B = !S2 delayed, 0 while reset_b = 0

The mutex request rises with the client's request and falls once the request is low and B is
low, which is once the second stage holds the token. S1 takes B rather than !S2, so it rises
only after B has risen, and the client cannot drop its request before ``edra_ac2_1`` sees B
high.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``reset_b``
     - input
     - reset, asserted low, empties both stages of both clients
   * - ``req1``, ``req2``
     - input
     - the clients' requests
   * - ``ack1``, ``ack2``
     - output
     - the clients' acknowledges, S1 of each client
   * - ``out_req1``, ``out_req2``
     - output
     - the output channels' requests, S2 of each client
   * - ``out_ack1``, ``out_ack2``
     - input
     - the output channels' acknowledges

Both channels of a client are four-phase. While ``reset_b`` is low, B and S2 are held at 0,
so R follows the request, the grant follows R and S1 empties.

Place and route
---------------

``make block`` runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk`` in a clean
``build/block/flow`` and copies the final ODB, GDS, DEF, netlist and SPEF to ``build/block``.
The flow reads our site and cell LEF, our typical Liberty and our GDS in place of the
platform's cell views, and keeps only the sky130hs technology LEF, so no kit cell can enter
the block. The rows are ``edra_unit``, the tracks come from ``block/tracks.tcl``, and
OpenROAD's ``tapcell -distance 14`` places ``edra_tap_1``. It staggers the taps between rows
that share a well, so rows 1 to 7 hold one tap each and rows 0 and 8 two, and each well gets
a tap about every 14 um. The audit's taps check measures the farthest diffusion of the
routed block at 9.120 um from a tap of its kind (``reports/audit.md``). The die is 34.56 um
by 36.63 um with a core of 60 sites by 9 rows.

A few settings need a word.

* The RTL is already a netlist of our cells, so ``SYNTH_NETLIST_FILES`` names it and Yosys
  does not run.
* ``block/keep_cells.tcl`` connects the supplies and then makes every RTL instance
  dont_touch, in that order, because ``global_connect`` skips dont_touch instances.
* The library has no buffer yet. ``repair_design`` and ``clock_tree_synthesis`` stop when
  they find none, so ``block/skip_repair.tcl`` reports the slew and load limits in place of
  the repair and ``block/no_clock.tcl`` tells the clock step there is no clock.
* KLayout 0.30 reads only part of the sky130hs technology file's LEF/DEF options, and the
  DEF's wiring then lands on made-up layers that Magic ignores. The flow takes the sky130hd
  technology file instead, which maps the same layer names to the same GDS numbers.
* OpenROAD drops a LEF port with a layer that the technology LEF lacks (ODB-0176). Our VPB
  and VNB pins keep their names with no shapes, and the tap's supply pins carry their nwell
  in a port of their own, so their metal stays.

The flow finishes without an error when kit cells, kit rows or floating supply pins slip in,
so ``make odb-check`` reads the final ODB with ``block/check_odb.tcl`` first. It requires
that every instance is one of our cells, every supply pin is on a supply net of its type,
every row is ``edra_unit``, and every RTL instance is still there under its name.

Verification
------------

.. list-table::
   :header-rows: 1

   * - what
     - how
     - covers
   * - loop model
     - ``tests/handshake.test`` explores every firing order of both clients and the mutex
       with the bench's polarities
     - no stuck state and no hazard in 4,563 reachable states, reset from every one of them
       ending with both stages empty, and the four failing variants of the reviews rejected
   * - testbench
     - ``make block-tb`` runs ``block/tb`` under Verilator on the committed cell models at
       three delay seeds
     - 200 full cycles per client, the protocol at every port, grants never high together,
       a tie at the mutex granting one client, and the first plan's loop caught by the
       watchdog (fault ``first_plan_loop``)
   * - routed
     - ``signoff run signoff/edra.toml``
     - Magic and KLayout DRC and LVS of the routed GDS, and every row cell in the block
   * - timing
     - ``make block-sta`` runs ``block/sta.tcl`` at the three corners
     - every port-to-port path against ``block/constraint.sdc``, with the routed parasitics

After extraction
----------------

``make block-extract`` has Magic read the routed GDS and write a flat netlist of its 114
devices with 607 wiring capacitors (``block/extract.tcl``). The extraction fails when it
finds fewer devices than the cells' schematics hold or loses a port. ``benches/block.sp``
includes that netlist and closes the loops as the block's users would. Each client answers
with req = !ack and each output channel with out_ack = out_req, through gates that wait
300 ps and then an ``edra_inv_1``. The channel takes a buffer, not an inverter, because the
second stage already inverts its ack. Reset is held for the first 2 ns, and client 2 starts
0.4 ns after client 1.

The bench counts a cycle only when the client's four edges come in order and its output
channel has finished a cycle of its own for that token, and it stops counting at the first
token that breaks the order. Over a 130 ns window with both clients competing it prints
each client's count, and it prints each client's cycle time alone (the other client idle)
and competing. The spec rows ``block_cycles_client1`` and ``block_cycles_client2`` of
``signoff/edra.toml`` require at least 20 cycles of each client at tt and ss.

.. list-table::
   :header-rows: 1

   * - corner
     - cycles, client 1 and 2
     - alone (ns)
     - competing (ns)
   * - tt_025C_1v80
     - 38 and 38
     - 2.684 and 2.675
     - 3.255 and 3.254
   * - ss_100C_1v60
     - 26 and 25
     - 3.852 and 3.768
     - 4.806 and 4.805
   * - ff_n40C_1v95
     - 49 and 48
     - 2.156 and 2.125
     - 2.576 and 2.576

The figures come from ``signoff sim signoff/edra.toml block --corner CORNER`` at commit
e2bb5a3. The ff corner has no row and is shown for comparison. Competing, the two clients
alternate, so each cycle holds one handover of the mutex.

On the first plan's loop the bench counts no cycle for either client. The test
``block_bench-first_plan_loop`` applies the fault's patch to the RTL, builds the block from
the cells' extracted netlists without block wiring, and runs the bench on it. The test
``block_bench-inverted_channel`` does the same with an inverter closing each channel.

As a second calculation, ``tests/cases/block_bench_liberty.tcl`` steps the loop with the
typical Liberty delays and the bench's closing delays. It gives 2.880 ns for client 1
competing and 2.386 ns alone. The bench on the same block without wiring comes within 2 %
of both (``block_bench-liberty_competing`` and ``block_bench-liberty_alone`` hold it within
10 %), and the routed block is about 13 % slower than the Liberty figure because of its
wiring.

Timing
------

OpenSTA reads the routed netlist with the SPEF that OpenRCX writes at the end of the flow.
The same SPEF serves all three corners, since the platform has one set of extraction rules.
The table comes from the ``block-sta`` stage of ``make check`` at commit 54f7172.
Every loop of the block passes through B, so ``block/sta.tcl`` takes ``hold_1/Y`` and
``hold_2/Y`` off their nets before the analysis. Disabling those arcs was not enough, because
OpenSTA then broke the loops itself and one of its cuts fell on the mutex's grant. The
SDC bounds every port-to-port path by 2 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - slowest path
     - arrival (ns)
     - slack (ns)
   * - tt_025C_1v80
     - ``req1`` falling to ``out_req2``
     - 1.198
     - 0.802
   * - ss_100C_1v60
     - ``req1`` falling to ``out_req2``
     - 1.732
     - 0.268
   * - ff_n40C_1v95
     - ``req1`` falling to ``out_req2``
     - 0.989
     - 1.011

The slowest path is the handover. Client 1 drops its request, the mutex grants client 2, and
its token passes both stages. It is a little over a third of the competing cycle at each
corner, since a cycle also waits for the client, the output channel and the token's return
through B.

Growing the block
-----------------

The block is to use every row cell. Buffers at its ports come with ``edra_buf_1``, ``_2`` and
``_4``, and ``edra_tie_1`` joins it with the tie cell. Both stand in ``signoff/pending`` as
``block:port-buffers`` and ``block:tie`` until those cells are drawn. Each new cell enters
the RTL by name and ``block/config.mk``'s cell list, and the routed check then requires it in
the block.
