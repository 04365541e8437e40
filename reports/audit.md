# Audit runs

These are the runs of the audit (grid, wells, taps, lefgds, tracks and abutment) on our library and on the kit's sky130_fd_sc_hd and sky130_fd_sc_hs, of edra's cells against hs's, of the pin-access second opinion and of the kit's deck on real abutted pairs. `doc/audit.rst` describes the checks and their items.

## How the runs were made

All runs come from one `make audit ACCESS_THREADS=2` at commit 6bdd540, pinned to two cores with `taskset -c 6,7`, on a tree where `make cells` and `make block` had run, so the edra run read the built cells and the routed handshake block's DEF. The hd run read the kit's GDS, its two cell LEFs (sky130_fd_sc_hd and sky130_ef_sc_hd) and its nominal technology LEF from the PDK, and the hs run the GDS, merged LEF and technology LEF of the flow's sky130hs platform. The unit tests ran on two other cores of the machine at the same time.

| run | command | exit | findings or agreement | time |
|---|---|---|---|---|
| edra | `tclsh audit/edra.tcl audit/libraries/edra.tcl build/audit/edra` | 0 | 0 findings | 1.6 s |
| sky130_fd_sc_hd | `tclsh audit/edra.tcl audit/libraries/sky130_fd_sc_hd.tcl build/audit/sky130_fd_sc_hd` | 0 (report only) | 1232 findings | 33.4 s |
| sky130_fd_sc_hs | `tclsh audit/edra.tcl audit/libraries/sky130_fd_sc_hs.tcl build/audit/sky130_fd_sc_hs` | 0 (report only) | 1873 findings | 77.7 s |
| edra against hs | `tclsh audit/across.tcl audit/libraries/edra.tcl audit/libraries/sky130_fd_sc_hs.tcl build/audit/edra_sky130_fd_sc_hs` | 0 (report only) | 72 findings | 12.9 s |
| edra, second opinion | `tclsh audit/access.tcl audit/libraries/edra.tcl build/audit/edra` | 0 | 16 of 16 pins agree | 373.8 s |
| sky130_fd_sc_hd, second opinion | `tclsh audit/access.tcl audit/libraries/sky130_fd_sc_hd.tcl build/audit/sky130_fd_sc_hd` | 0 | 238 of 238 pins agree | 100.2 s |
| edra, deck on pairs | `tclsh audit/pairs.tcl audit/libraries/edra.tcl build/audit/edra` | 0 | 400 of 400 junctions agree | stage with hd 68 s |
| sky130_fd_sc_hd, deck on pairs | `tclsh audit/pairs.tcl audit/libraries/sky130_fd_sc_hd.tcl build/audit/sky130_fd_sc_hd` | 0 (report only) | 395 of 400 junctions agree | |

The hd audit is the whole run: KLayout's tables of all 446 cells (7.2 s), OpenROAD's LEF reader (0.5 s), the table reader (1.3 s) and the six checks, of which tracks took 9.9 s, abutment 8.5 s and lefgds 3.2 s. Its budget is 90 s on two cores. The second opinion's stage took 474 s against its budget of 3 minutes, and that figure stands in `signoff/pending` as `budget:audit-access`.

## edra

All ten cells passed the six checks. The grid check judged each GDS outline and LEF macro and found `boundary` and `areaid_sc` on every outline, the wells check held nine cells to the frame and `edra_tap_1` to its own implant bands, and lefgds compared every pin with its net on li1, met1, nwell and pwell. The taps check found both taps of `edra_tap_1` contacted and on VPWR and VGND, no tap in any other cell, and in the routed block (105 instances, 14 n and 14 p diffusion rectangles, 11 taps of each kind) the farthest diffusion 9.120 um from a tap of its kind, at `request_1`, against LU.2 and LU.3 of 15 um.

The tracks check judged the 16 signal pins of the five logic cells at 74 placements each (37 sites in R0 and MY). The least count is 2, so every pin meets the limit, and 9 of the 16 have no point to spare at their worst placement: A and B of `edra_ac2_1`, B of `edra_c2_1`, B and RESET_B of `edra_c2r_1`, A of `edra_inv_1`, and G2, R1 and R2 of `edra_mutex_1`. Each of those reaches two horizontal tracks and, at its worst placement, no vertical one. The outputs reach 3 to 7 tracks.

The abutment check covered all 400 junctions of the ten cells' 20 edges, each edge checked once. Six edges break a keep-out, each by a frame group whose band ends within its rule of the edge (the nwell of the one- and two-site tap and fill cells, which are narrower than nwell.2a), so 19 pair checks ran and none failed. The 280 top and bottom checks found no shape within half a rule of the top or bottom edge but those of the rail's own net.

OpenROAD's router ran the same five cells at all 370 placements, 1184 pin instances with 22,434 access points, and its on-track count equals the check's for every pin at every placement.

## sky130_fd_sc_hd

The run judged 446 cells, which are the 437 macros of the fd LEF and the 9 of the ef LEF. Four of the macros (conb_1, inv_2, nand2_2 and nor2_2) are not top cells of the GDS, because macro_sparecell places them.

| check | findings | cells |
|---|---|---|
| grid | 19 | 8 |
| wells | 230 | 149 |
| taps | 39 | 7 |
| lefgds | 431 | 424 |
| tracks | 282 | 208 |
| abutment | 231 | 75 |

The 13 cells without a prBoundary (fill_1, _2, _4, _8, the ef fill_2, _4, _8, tap_1, tap_2, tapvgnd_1, tapvgnd2_1, tapvpwrvgnd_1 and probec_p_8) take their outline from areaid.sc, which each draws as one rectangle on its LEF outline. The wells check now judges them, and the fill cells keep the frame's bands and the tap cells the bands their description states, with no finding.

Every finding below is a place where the kit departs from the frame most of its cells keep, or where one of its pins has less access than our limit.

| check and item | findings | what the kit does |
|---|---|---|
| grid `size`, `outline LEF`, `height` | 7, 7, 4 | The seven lpflow_lsbuf isowell level shifters have a LEF SIZE two rows high (5.44 um, site unithddbl) over a prBoundary one row high (2.72 um). |
| grid `vertex pwell_pin` | 1 | a2111oi_1 has four vertices of its pwell pin shape (122/16) off the 0.005 um grid, the first at (1.975, -0.067). |
| wells `psdm bottom` | 133 | The psdm of these cells starts above 1.355 um over part of the width. The deepest is most often 1.935 (73 cells), then 1.485 (16, the ef decaps among them) and 1.715 (8). In some cells this reaches a side (a21boi_0 from x = 0), in others it is a notch inside (and2b_1 at x 1.35 to 1.84). |
| wells `nsdm top` | 21 | nsdm reaches above 1.015 um, to 1.035, 1.065, 1.145 or 1.155. |
| wells `nwell bottom` | 13 | The nwell starts above 1.305 um over part of the width, at 1.425 in the sdfr flip-flops, 1.435 in the sedfx flip-flops and 1.355 in dlclkp_1 and _2. |
| wells `psdm hole` | 17 | In the or, and and inputiso cells an island of about 1.0 by 0.46 um inside the psdm band has no psdm. |
| wells `nwell top`, `nwell hole`, `nwell right`, `psdm top`, `psdm stray`, `psdm left`, `nsdm stray`, `nsdm left`, `nsdm right` | 46 | The seven isowell level shifters draw two rows and an isolated well inside a one-row outline (nwell up to 4.135 um, nsdm strays of 6.44 by 1.205 um), and and2_0 starts its psdm 0.540 um in from its left side at the bottom of the band. |
| taps `tap in tapless cell` | 39 | The seven isowell level shifters carry their own taps, three to six each. The five tap cells of the description hold their taps on the nets it states. |
| lefgds `pin VNB pwell beyond net` | 412 | The LEF gives VNB a pwell shape over the cell's n devices (0.84 to 11.97 um2 of it), while the GDS draws only a small pwell pin box (122/16) on the VNB label. |
| lefgds `pin ... pwell no net` | 11 | The tap cells and the isowell cells give VGND or VNB a pwell port with no pwell pin shape or label under it in the GDS. |
| lefgds `pin ... short of net` on met3, met4, met5 and pwell | 7 | probe_p_8 and probec_p_8 have LEF pins smaller than their upper metal in the GDS, and a2111oi_1's VNB pin leaves out 0.00034 um2 of its off-grid pwell pin shape. |
| lefgds `no LEF macro` | 1 | The GDS has sky130_ef_sc_hd__fill_2 and neither LEF has a macro for it. |
| tracks `pin`, a pad that reaches one horizontal track | 264 | Most are input pads of the logic cells, such as nand2_1's A (0.940 to 1.275 by 1.075 to 1.325 um). They are shorter than 0.51 um, an mcon and a met1 pitch, so an mcon fits on one horizontal track only, and narrower than an mcon and a pitch, 0.51 um, so some placement leaves them without a vertical track. nand2_1 A has 1 at site 0 MY. |
| tracks `pin`, a track blocked by met1 inside the cell | 18 | The pad reaches two horizontal tracks, but a met1 strap of another net, or a met1 pin such as fa's A and B, crosses one of them within m1.2 of any landing. a2bb2o_4's A1_N keeps 1.190 and loses 1.530 to an obstruction strap at y 1.415 to 1.645, 1 at site 0 R0. The others are ebufn_2 and _4 TE_B, fa_1, _2 and _4 CIN, fah_1, o2bb2a_4, and the sedfxbp and sedfxtp flip-flops. |
| abutment `npc npc.2`, and2_0 | 184 | and2_0's npc band (0.975 to 1.345 um) reaches its left edge, and an npc arm stands 0.160 um in from that edge above the band, up to 1.900. A neighbour whose npc band reaches higher at the edge, as the decaps' (0.925 to 1.475) and a2111oi_0's (to 1.500), leaves a notch of 0.160 um between its band and the arm, against npc.2's 0.27. |
| abutment `npc npc.2`, conb_1 | 20 | conb_1 has an npc piece 0.255 um in from its edges below its band (0.135 to 0.905). A neighbour whose band reaches lower at the edge, as a2111oi_0's (from 0.745), comes 0.255 um from it. |
| abutment on met3 to met5, via3 and via4 | 23 | probe_p_8 and probec_p_8 draw pads up to 1.26 um past their outlines. Beside each other the pads come within m4.2, via3.2 and via4.2, and their met5 comes 0.095 um apart or overlaps. In probec_p_8 beside itself met3 and met4 overlap too. An overlap is a short between the two cells' pads, which we give as a space of 0. |
| abutment `top` and `bottom met5 m5.2` | 4 | The same probe cells' met5 comes within half of m5.2 (0.8 um) of their top and bottom edges, probec_p_8's 1.105 um past them. |

The findings come from `build/audit/sky130_fd_sc_hd/findings.tsv` of the run above, and its `report.md` lists them cell by cell.

No hd pin has fewer than one access point at its worst placement. The 282 tracks findings fall in 208 cells, 159 of them with one finding, 31 with two, 13 with three, 4 with four (o221ai_1, o211a_1, o211a_2 and a211o_2) and one with six (a222oi_1). 49 cells have a signal pin without li1 in the LEF, such as the RESET_B of the dfrtp flip-flops, fa's A and B and dlclkp's CLK, which are on met1, and the report names them under Not run. The 27 fill, tap and decap cells have no signal pin. We know of no finding that is a miss of ours.

The abutment check covered 820,444 junctions: the 892 edges of the 446 cells in R0 and MY on each side, and the seven isowell level shifters, two rows high, beside every cell in each of their rows. It checked each edge once, 29 edges broke a keep-out, and 4257 pair checks ran, 8.5 s in all against the 60 s the issue allows on two cores. 215 junctions failed, in 149 classes, and every failing class but five is confirmed by the kit's deck on the built pair (below). The isowell cells stand by their areaid_sc and LEF macro, two rows high, which the report names. Outside the rails only npc reaches hd's cell edges, in 428 cells, and where two such bands meet at the same heights they merge cleanly. o32ai_2's npc reaches 5 nm past its right edge, and the check finds no junction of o32ai_2 at fault.

conb_1 and macro_sparecell lost the six lefgds findings of the audit's first runs (`pin HI`, `LO`, `VGND` and `VPWR` `no net`), because the nets are now cut at poly.short (66/15), where conb_1 draws its two tie resistors.

## sky130_fd_sc_hs

The run judged the 390 macros of the platform's merged LEF. The description names no SPICE netlist or Liberty, which the platform does not carry and no geometry check reads.

| check | findings | cells |
|---|---|---|
| grid | 0 | 0 |
| wells | 461 | 353 |
| taps | 0 | 0 |
| lefgds | 813 | 386 |
| tracks | 599 | 283 |
| abutment | 0 | 0 |

| check and item | findings | what the kit does |
|---|---|---|
| lefgds `pin VPB met1 no net`, `pin VNB met1 no net` | 768 | The LEF gives the body pins VPB and VNB met1 shapes over the VPWR and VGND rails in 384 cells. In the GDS that met1 is the rails', on VPWR and VGND, and the bodies reach the rails only through taps, so no met1 net bears their names. |
| wells `psdm bottom` | 353 | hs's psdm does not start at 1.66 um across the whole width. Its deepest departure is most often at 1.71 um (125 cells), 1.83 (43) or 1.81 (42), and at 2.41 in 34 cells. |
| wells `nwell bottom` | 58 | The nwell starts at 1.47 to 2.245 um over part of the width. |
| wells `nsdm top` | 47 | nsdm stops at 1.52 to 1.655 um over part of the width, or reaches 1.72 or 1.875, mostly in flip-flops, latches and adders. |
| wells `psdm hole`, `psdm left` | 3 | ebufn_1 and xnor2_4 leave an island without psdm in the band, and einvp_1 starts its psdm 0.92 um in from its left side above 2.715 um. |
| lefgds li1 items | 43 | The decaps, the dfr and sdfr flip-flops, dfxbp and xnor2 give li1 obstructions and pins that cover more or less than the GDS's li1, such as the CLK pins of the dfr flip-flops, 0.013 to 0.034 um2 past their net. |
| lefgds `pin VPB met1 beyond net` | 2 | tapvgnd_1 and tapvgnd2_1 give VPB met1 0.0625 um2 past its net. |
| tracks `pin` | 599 | As in hd, pads that reach one horizontal track or lose one to met1 inside the cell. |

The abutment check covered 608,400 junctions of 780 edges. 25 edges broke a keep-out, all by nwell in cells narrower than nwell.2a. hs's implants reach the edges at many heights, as the wells findings show, so the frames of two edges often differ and 73,959 pair checks ran, 45.3 s. None failed: hs's cells abut each other cleanly in every flip.

## edra against sky130_fd_sc_hs

The run covered 31,200 junctions, edra's 20 edges against hs's 780 in both orders, with 1344 pair checks. All 72 findings are `edra_tap_1` against 18 hs cells, in the four flips of each pair. edra_tap_1 swaps its implants around its taps, with a psdm band from 1.66 to 2.275 um at its edges. 17 of them (flip-flops such as dfrtp_1 and sdfbbn_1, sdlclkp, einvn_2, nor4b_4 and and3b_2) start their psdm at the edge at 1.905 to 2.165 um, so the two bands overlap by 0.110 to 0.370 um, a neck narrower than psdm.2's 0.38 um. At its left edge einvp_1's psdm stops at 2.715 um, and edra_tap_1's upper psdm band, from 3.075 um, comes 0.360 um from it, under psdm.1's 0.38. edra's logic cells keep psdm from 1.66 to 3.52 at their edges and give no finding. hs's own tap cells swap their implants in other bands (psdm 0.19 to 1.275 and 3.14 to 3.52), so edra_tap_1 is the one cell of ours that should not stand beside these hs cells as drawn.

## Second opinion

| library | cells | placements | pin instances | access points | router time | pins agreeing |
|---|---|---|---|---|---|---|
| edra | 5 | 370 | 1184 | 22,434 | 373.6 s | 16 of 16 |
| sky130_fd_sc_hd | 63 | 148 | 585 | 19,147 | 93.7 s | 238 of 238 |

hd's 63 cells of `access_cells` ran at the worst placements of their pins, 148 in all. The router counted every pin instance as a unique instance of its own, which the block sets up on purpose. The two methods agree on every pin compared. Two earlier runs while the check was built disagreed on edra, and each disagreement led to a change in the check and a test. In the first the router held a landing to m1.2 from the pin's own separate met1, which the check did not (`edra_c2r_1` Y at y 0.925, `edra_mutex_1` G2 at 2.775). In the second it joined a landing to the whole own-net shape it touched, where the check judged each rectangle of that shape alone (`edra_c2r_1` Y on the vertical track at 3.765 in MY). Before either, trial runs against a stand-in table that tried the landing in one turn only showed the router reaching points beside the VPWR rail with the turned mcon via, and the check now tries both turns. In the same trials the router's default rule, which lets an mcon hang past the pin, counted more vertical tracks than the check on most pins, and its default stop at 3 points counted fewer. The run holds it to an mcon inside the pin and to every point, and `doc/audit.rst` says why.

Most of the time goes to the router's own rule checks of every candidate point, about 50,000 on edra, of which about half fail. Letting it stop at its default 3 points takes 88 s for edra, but then it stops before it has found the points we compare.

## The kit's deck on real pairs

| library | pairs built | failing classes | clean junctions | markers at a junction | agreement | deck on the pairs | a pair | all junctions at that rate | against the check |
|---|---|---|---|---|---|---|---|---|---|
| edra | 400 | 0 | 400 | 0 | 400 of 400 | 15.7 s | 0.039 s | 16 s | 215 times its 73 ms |
| sky130_fd_sc_hd | 400 | 149 | 251 | 176 | 395 of 400 | 20.0 s | 0.050 s | 41,059 s | 4850 times its 8465 ms |

edra has 400 junctions in all, so every one was built. The deck marks none of them, and the check finds none. For hd the deck confirmed 144 of the 149 failing classes with the same rules, the npc.2 notches at 0.160 and 0.255 um among them, and marks nothing at the 251 clean junctions. The two other markers were a lone cell's own, which the lone run holds as well.

The five disagreements are probe_p_8 and probec_p_8 beside each other. In each the check gives m5.2 (and m3.2 and m4.2 in one) as a space of 0 where the two cells' pads overlap, and the deck marks the m4.2, via3.2 and via4.2 spaces but not the overlap. The deck knows no nets and measures a merged shape as one, so it cannot see a short, which we count as a finding of our own. The five are listed with their markers in `build/audit/sky130_fd_sc_hd/pairs.md`.

The deck's rate here is 0.050 s a pair, including about 7 s of start-up a batch, so the whole of hd's junctions would take it about 11.4 CPU hours. The plan estimated 4.7 CPU hours at 8.9 s a batch of 400; the deck took 20.0 s for ours.
