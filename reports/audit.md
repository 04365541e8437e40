# Audit runs

These are the runs of the audit's first part (grid, wells, taps and lefgds) on our library and on the kit's sky130_fd_sc_hd. `doc/audit.rst` describes the checks and their items.

## How the runs were made

Both runs come from `make audit` at commit 4ff51d0, pinned to one core with `taskset`, on a tree where `make cells` and `make block` had run, so the edra run read the built cells and the routed handshake block's DEF. The hd run read the kit's GDS, its two cell LEFs (sky130_fd_sc_hd and sky130_ef_sc_hd) and its nominal technology LEF from the PDK.

| library | command | exit | findings | time |
|---|---|---|---|---|
| edra | `tclsh audit/edra.tcl audit/libraries/edra.tcl build/audit/edra` | 0 | 0 | 0.5 s |
| sky130_fd_sc_hd | `tclsh audit/edra.tcl audit/libraries/sky130_fd_sc_hd.tcl build/audit/sky130_fd_sc_hd` | 0 (report only) | 738 | 4.9 s |

The hd time is the whole run on one core: KLayout's tables of all 446 cells, OpenROAD's LEF reader, the table reader and the four checks. KLayout's tables took 2.4 s of it, OpenROAD 0.2 s, the table reader 0.5 s and the lefgds check, the slowest of the four, 1.2 s. The budget for it is one minute on two cores.

## edra

All ten cells passed the four checks. The grid check judged each GDS outline and LEF macro, the wells check held nine cells to the frame and `edra_tap_1` to its own implant bands, and lefgds compared every pin with its net on li1, met1, nwell and pwell. The taps check found both taps of `edra_tap_1` contacted and on VPWR and VGND, no tap in any other cell, and in the routed block (105 instances, 14 n and 14 p diffusion rectangles, 11 taps of each kind) the farthest diffusion 9.120 um from a tap of its kind, at `request_1`, against LU.2 and LU.3 of 15 um.

## sky130_fd_sc_hd

The run judged 446 cells, which are the 437 macros of the fd LEF and the 9 of the ef LEF. Four of the macros (conb_1, inv_2, nand2_2 and nor2_2) are not top cells of the GDS, because macro_sparecell places them.

| check | findings | cells |
|---|---|---|
| grid | 32 | 21 |
| wells | 230 | 149 |
| taps | 39 | 7 |
| lefgds | 437 | 426 |

Every finding below is a place where the kit departs from the frame most of its cells keep, except the six of the last row, which are ours.

| check and item | findings | what the kit does |
|---|---|---|
| grid `outline` | 13 | fill_1, _2, _4, _8, the ef fill_2, _4, _8, tap_1, tap_2, tapvgnd_1, tapvgnd2_1, tapvpwrvgnd_1 and probec_p_8 have no prBoundary (236/0) shape. The wells check cannot place their bands and lists them under Not run. |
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
| lefgds `pin HI`, `LO`, `VGND`, `VPWR` `no net` in conb_1 and macro_sparecell | 6 | Ours. conb_1 ties HI to VPWR and LO to VGND through li1 that it marks as a resistor. The audit does not know that marking, so it sees one net named `HI,VPWR` and one named `LO,VGND`, and no net of each pin's own name. |

The findings come from `build/audit/sky130_fd_sc_hd/findings.tsv` of the run above, and its `report.md` lists them cell by cell.
