=============
Design review
=============

This is our table of the findings against the plan in the architecture, with the fix
each one brought and the test or run that covers it. The design review of the plan had
three readers, one working the ordinary flow, one the limits and error cases, and one
the budgets. A second review added two cases later, and the revised block and the audit's
second part had reviews of their own.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 30 26 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - 1
     - A band rule at the top and bottom edges flags every cell with a device
     - high
     - A 1.27 um band leaves only y = 1.27 to 2.06 free in a 3.33 um row, so every drain lies in
       a band. All three readers found it.
     - Each layer keeps its own half-rule keep-out from every edge (diffusion 0.135, poly 0.105,
       li1 0.085, met1 0.07 um).
     - built; frame layers are held to their positions by the wells check
       (``tests/audit_wells.test``, the damaged copy ``well_short``), and every other
       layer to its half-rule keep-out by the abutment check. ``tests/audit_tables.test``
       finds no abutment finding on the built ``edra_inv_1`` or hd inv_1
       (``audit_tables-edra-abutment-clean``, ``-kit-abutment-clean``) and one on each with
       its gate poly taken to 0.100 um of the top, half of poly.2 less 5 nm
       (``-edra-abutment-top``, ``-kit-abutment-top``). ``tests/audit_abutment.test`` holds
       li1 at 0.080 and 0.090 um from the top and bottom edges, and the rail's own net
       exempt (``audit-abutment-top-*``, ``-bottom-inside``). The damaged copy
       ``li1_at_edge`` is the same fault at a side edge.
   * - 2
     - Edge-profile classes save almost nothing
     - medium
     - The 874 hd edges give 806 profiles, so 649,636 class pairs against 763,876 junctions,
       49 s on one core.
     - Each edge is checked once, and only edges that break the keep-out get pair checks.
     - built; the hd audit run of ``reports/audit.md`` (``make audit`` at 6bdd540 on two
       cores) reports 820,444 junctions covered with 892 edge checks, one an edge, 29
       edges breaking a keep-out and 4257 pair checks, in 8.5 s. The kit's deck on 400
       real pairs took 20.0 s in the same run, 4850 times the check's time for every
       junction at that rate. ``tests/audit_abutment.test`` counts the edge and pair
       checks of small libraries (``audit-abutment-counts``, ``-edge-checks``,
       ``-pair-checks``).
   * - 3
     - Pin access depends on where the cell is placed
     - medium
     - Vertical met1 tracks take 37 positions against a cell. A pin at x = 0.07 to 0.41 has two
       points at site 0 and none at site 1.
     - Access is counted on horizontal met1 tracks, and from vertical ones at the worst of the
       37 positions in R0 and MY.
     - built; ``tests/audit_tracks.test``, whose pin of two strips on the vertical tracks of
       site 0 has two points there and none at site 1 (``audit-tracks-placement-site-0``,
       ``-site-1``) and is reported at its first placement without one
       (``audit-tracks-placement-worst``). The hand calculation of ``edra_inv_1``'s A
       (``audit-tracks-hand-rows``, ``-hand-worst``) and the fault ``pin_off_track`` name
       their placements too. The grid check holds every cell to whole sites with its origin
       at (0, 0), which the 37 positions assume.
   * - 4
     - The electrical check cannot measure state-holding cells
     - high
     - With one enabling level per input, ``edra_c2_1`` never falls with B = 1, B rising never
       moves ``edra_ac2_1`` and the mutex's losing grant never crosses. Each run would exit 2.
     - Side levels and starting state follow characterisation's rule. An edge no state lets
       through is reported by name as not sensitisable.
     - Characterisation follows the rule now. ``char/model.tcl`` walks each cell's statetable
       from power-up and keeps every side state in which an edge moves an output, and
       ``tests/char.test`` holds the arcs of ``edra_c2_1`` on both edges, of ``edra_ac2_1``'s
       input B and of the mutex with both requests active, with the worst run kept at each
       point in both orders. The audit's electrical check, which is to use the same rule, is
       not built yet (pending row ``audit:electrical``).
   * - 5
     - Mismatch rows run only at the typical corner
     - high
     - A keeper fight reached 0.355 of VDD at tt, 0.207 at ff 1.95 V -40 C and 0.166 at sf.
     - ``switch_ac2_1``, ``mutex_exclusive`` and ``mutex_glitch`` name all three corners. Our
       own study runs sf and fs.
     - ``benches/celem.sp`` and ``benches/mutex.sp`` run these rows with 30 mismatch samples at
       each of the three corners in every ``signoff run``, and ``doc/library.rst`` gives the
       worst sample. The sf and fs study is not written yet (pending rows ``corner:sf`` and
       ``corner:fs``).
   * - 6
     - The handshake block deadlocks on its first return to zero
     - high
     - With B of ``edra_ac2_1`` on the far end's acknowledge, a state model stopped at req = 0
       with R1 = G1 = S1 = S2 = ack = 1.
     - B comes from the first pipeline stage, which still deadlocks (second review, case 1).
     - ``make block-tb``, whose Verilator testbench runs 200 full cycles per client at three
       delay seeds with a watchdog and a final count, and whose fault ``first_plan_loop``
       puts B on the first stage and must stop at the watchdog. ``tests/handshake.test``
       finds no stuck state in the block as built.
   * - 7
     - The flow removes buffers that the RTL instantiates
     - high
     - Placement's ``remove_buffers`` took three buffers from a stand-in netlist, two at ports.
     - Every RTL instance gets ``set_dont_touch`` before floorplanning.
     - The routed check of ``signoff run``, which found every row cell of the RTL in the
       routed block, and ``make odb-check``, which finds every RTL instance under its name.
   * - 8
     - Width targets were below what gencell devices allow
     - high
     - A contacted finger takes 0.48 um and diffusion keeps 0.135 um from each edge, so
       ``edra_c2_1`` with 6 gates a row needs 8 sites, not 6.
     - Width limits are n + 2 sites for n gates in a row. The 6-site C-element stays an aim of
       the topology study.
     - The ``goals`` check of ``signoff run`` now, with the ``edra_c2_1`` area goal at 12.7872
       um2, and the cell widths in the library documentation.
   * - 9
     - The locked goal lets the C-element equal the kit's composite
     - medium
     - An 8-site cell equals the kit's maj3_1 composite exactly, and goals hold value <= bar,
       so the plan's "smaller" was not what the goal said.
     - The plan now says "no larger than". The 6-site aim is not locked.
     - The ``goals`` check of ``signoff run`` now, through the ``edra_c2_1.area_um2`` goal.
   * - 10
     - The hd electrical audit overruns its budget on model loads
     - medium
     - 158 families at 3.74 s a model load make 591 CPU s, and 3,682 ramps at 35 ms add 129 s.
     - Each worker is one ngspice process for a list of families, 4 min on two cores.
     - The hd audit run's printed time, not built yet (pending row ``audit:electrical``).

Second review
-------------

The second review found its cases by reading the plan. For case 1 the gate-level model of
``tests/handshake.test`` reads the block's RTL and explores every order in which its signals
may switch, for both clients and the mutex. With B on the first stage it stops after one
token in the state the case names, and with B on the inverse of the second stage no state is
stuck and each client completes 200 requests.

.. list-table::
   :header-rows: 1
   :widths: 4 44 27 25

   * - No.
     - Case
     - Fix
     - Status
   * - 1
     - The request loop deadlocks on each client's first token. With stages C1 = C(G, !C2) and
       C2 = C(C1, !ack), the client lowers its request while R, G, C1 and C2 are high.
       ``edra_ac2_1`` has A = 0 and B = C1 = 1, so C1 waits for G, G for R and R for C1.
     - Drive B from the inverse of C2 through an ``edra_c2r_1`` with its inputs tied, so that
       reset clears the mutex request.
     - built; ``tests/handshake.test`` (``handshake-plan-deadlocks``,
       ``handshake-fixed-no-deadlock``), ``make block-tb`` and its fault ``first_plan_loop``
   * - 2
     - Pin access counts points blocked by met1 inside the cell. A pin on the tracks at
       y = 1.295 and 1.665 um, with met1 straps of other nets across both, counts two points
       though either landing would short.
     - Count a point only if its met1 landing, with the kit's mcon enclosure, keeps spacing to
       all met1 and obstructions of other nets, rails included.
     - built; ``audit-tracks-strap-one`` and ``audit-tracks-strap-two`` (a pin crossed by
       one strap keeps one horizontal track, by two none), ``audit-tracks-strap-obstruction``
       (a strap held only by the LEF's obstructions), and the rail and met1 spacing cases
       5 nm each side of m1.2. The hd run finds 18 pins that met1 inside the cell blocks
       this way (``reports/audit.md``).

Review of the revised block
---------------------------

The revised block (B from the inverse of the second stage, and a simulation of the extracted
block) had a review of its own with a gate-level model of both clients and small Verilator
runs. Its five findings and what covers each of them now:

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 38

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 1
     - The extracted bench closed the output channel with an inverter, so S2 = C(S1, S2)
       never changes and a correct block counts no cycles
     - A delayed buffer closes each output channel (ack = S2) and a delayed inverter each
       client (req = !S1)
     - ``handshake-ack-inverter-stuck`` rejects the inverter, the model's other tests use
       the bench's polarities, and the extracted block's bench counts cycles at tt and ss
       (``benches/block.sp``)
   * - 2
     - Reset cleared B and the mutex but not a plain C-element pipeline
     - S2 is an ``edra_c2r_1`` and S1 takes B
     - ``handshake-fixed-reset`` and ``handshake-fixed-reset-settles`` reset from each of
       the 4,563 reachable states. ``handshake-plain-reset-rises`` rejects a plain second
       stage, and the testbench starts every run from reset
   * - 3
     - A Verilator run whose processes all wait ends with status 0
     - A watchdog ending in ``$fatal`` and a final count of 200 cycles per client
     - ``tests/block_tb.test`` and the fault ``first_plan_loop``, which the watchdog stops
   * - 4
     - A tie at the mutex left both grants low for ever under Verilator's default x handling
     - ``--x-assign unique`` with ``+verilator+seed+1``, and both clients start in one step
     - ``make block-tb``, where grant2 wins the start's tie at seed 1. Seeds 4 and 10 must
       stop at the same step with both grants high and both low, which only the model's tie
       branch can give. Over Verilator seeds 1 to 20 the tie gave one grant 9 times, both
       high 8 times and both low 3 times, so the seed is part of the test
   * - 5
     - With S1 = C(G, !S2) a fast client drops its request while B is still low, a runt on a
       granted request
     - S1 = C(G, B)
     - ``handshake-fixed-no-hazard`` over the block as built and
       ``handshake-first-on-second-hazard`` on the variant. The zero-delay testbench cannot
       see this race

Review of the audit's second part
---------------------------------

The plan was revised after the audit's first part, and one reviewer worked it through with
small Yosys, OpenROAD and ngspice runs. Two of its findings concern the audit's pin access
and its rules for the kit's cells. The others concern the cells and the block and join this
table with the work that builds them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 28 38

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 2
     - OpenROAD's ``pin_access`` groups placements by li1's vertical tracks, whose pitch is
       the site, so it saw 148 instances of 37 offsets as 4, and all hd cells at one
       placement took 13 CPU minutes
     - The second opinion gives li1 the vertical met1 pattern, compares only on-track access
       points, runs every edra offset and a fixed list of hd cells at their worst placement,
       in a stage of its own
     - ``access-router-strips`` in ``tests/audit_access.test``, where the router takes the
       tracks check's pin of two strips on both vertical tracks at site 0 and on neither at
       site 1, as ``audit-tracks-placement-site-0`` and ``-site-1`` count it, and
       ``access-entry-run`` over all 74 placements of that cell. ``make audit-access``
       prints each library's agreement, and the stage's time stands in ``signoff/pending``
       as ``budget:audit-access`` while it is over its 3 minutes
   * - 5
     - The two rules for kit cells missed the kit's cells. conb_1 ties HI and LO through
       poly marked with poly.short (66/15), which a split at the ``res`` layers leaves
       whole, and the cells without a prBoundary carry areaid.sc on their outline
     - Nets are cut at poly.short as well as the kit's LVS markers, and the outline comes
       from areaid.sc where there is no prBoundary, from the LEF only where neither exists
     - ``audit_tables-kit-conb-nets``, ``-kit-conb-poly`` and ``-kit-conb-lefgds`` on hd's
       own conb_1, ``audit_tables-kit-fill-size`` on hd's fill_1 and ``audit-grid-fill-wide``
       and ``-narrow`` on a fill cell of ours, with a SIZE 5 nm each way, and the hd run,
       where conb_1 and macro_sparecell lose their six lefgds findings and the 13 cells
       without a prBoundary are judged on their areaid.sc
