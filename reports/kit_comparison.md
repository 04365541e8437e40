# Comparison with the kit

We compare two of our cells with the way a designer would build the same function from the kit's own cells. `edra_c2_1` stands beside `sky130_fd_sc_hd__maj3_1` with its output X fed back to its input C, which makes X a C-element of A and B. `edra_mutex_1` stands beside two cross-coupled `sky130_fd_sc_hd__nand2_1`, the latch of a mutex without its filter. Each pair is simulated in one deck, `benches/kit_comparison.sp`, with the same drivers and loads on both sides.

Both sides come from netlists that `signoff extract` wrote with Magic, so wiring capacitance counts on both. The kit's own SPICE netlists carry none, and against them our C-element looked about a fifth dearer and a quarter slower (tool notes), so we compare extracted with extracted only.

## How the figures were made

Every figure below comes from one run at commit fe8ab71 of the bench branch, from the repository root, in plain ngspice at tt, 1.8 V and 25 C with the kit's tt model files.

| step | command |
|---|---|
| layouts | `make` |
| extraction | `signoff extract build/try/try.toml edra_mutex_1 edra_c2_1 edra_inv_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__nand2_1` |
| delay, energy and time constants | `ngspice -b benches/kit_comparison.sp` |
| energy split and node capacitances | `python3 benches/kit_energy.py --again` |

`edra_mutex_1` was not yet on the bench branch then, so that run took its views from main through a configuration of its own. We ran the deck again on main at commit 16308c4, after `signoff extract signoff/edra.toml edra_mutex_1 edra_c2_1 edra_inv_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__nand2_1`, and it printed the same delays, energies and time constants to the digits given below. The energy split was not run again.

Each cell is driven by its own `edra_inv_1` copies from 50 ps source ramps. The cells load their drivers differently, so a small capacitor on each input net (0.45 fF for ours, 2.85 fF for the kit's) brings the rising edge at the pins to 50 ps from 20 % to 80 %. The output carries 10 fF. A and B go through two full cycles, one with B as the last input and one with A.

## C-element

| figure | `edra_c2_1` | `maj3_1`, X to C |
|---|---|---|
| area (um2) | 12.79 | 10.01 |
| delay, last input to output rising, B last / A last (ps) | 191.7 / 184.8 | 246.6 / 243.9 |
| delay, last input to output falling, B last / A last (ps) | 230.9 / 230.1 | 414.1 / 416.7 |
| output transition, rising / falling (ps) | 132.1 / 78.5 | 159.5 / 124.4 |
| input edge at B, rising / falling (ps) | 50.2 / 41.3 | 51.5 / 43.3 |
| energy per full cycle with 10 fF, B last / A last (fJ) | 44.5 / 43.6 | 40.1 / 40.4 |
| energy per full cycle with no load, B last / A last (fJ) | 42.2 / 41.2 | 38.7 / 39.0 |

Delays are at 50 % of VDD and transitions from 20 % to 80 %. Energy is the supply charge of the cell over the cycle times VDD, less leakage and less the C V^2 of the load, which the cell charges once a cycle. That is the definition `signoff` compares.

Our cell is faster on both edges, by 55 ps rising and 183 ps falling, because its first stage uses 0.65 um and 0.84 um devices where the kit's majority gate uses 0.42 um devices with high-threshold pfets. It also spends more. With 10 fF and B last it takes 4.3 fJ (11 %) more per cycle than the kit's composite, and 3.2 fJ (8 %) more with A last.

## Where the energy goes

We split each cycle's supply charge by the channel currents of the cell's devices (`benches/kit_energy.py`). ngspice gives each channel current's size, and its direction comes from the terminal voltages. The charge entering through the output stage's pfet and through the first stage's pfets adds up to the supply charge, within 0.1 fJ in every row. Each of those parts is then split into the charge that raised its node and the charge that crossed to VGND while both networks conducted.

| cell, 10 fF | cycle | cell energy | output node | stage node | inner nets | crossing current |
|---|---|---|---|---|---|---|
| `edra_c2_1` | B last | 44.4 | 14.5 | 21.8 | 8.1 | 0.0 |
| `edra_c2_1` | A last | 43.6 | 14.7 | 22.0 | 6.5 | 0.4 |
| `maj3_1`, X to C | B last | 40.1 | 17.6 | 21.8 | 0.6 | 0.0 |
| `maj3_1`, X to C | A last | 40.4 | 17.7 | 22.2 | 0.5 | 0.1 |

All values are in fJ. The output node's column has the load's C V^2 taken out.

The difference lies in the inner nets of the first stage. Ours spend 7.5 fJ (B last) and 6.0 fJ (A last) more there, and our output node costs 3.1 fJ less, so the net is the 4.3 fJ and 3.2 fJ above. The stage nodes cost the same in both cells. The crossing current is close to zero in both, since the stage node pushes the output a little past the rail through the output stage's gate-drain capacitance, and the output stage's nfet then brings charge back from VGND rather than carrying it away.

The node capacitances explain the split. We took wiring from the extracted netlists and junction and gate capacitance from ngspice's operating points, averaged over A = B = 0 and A = B = 1.

| net | `edra_c2_1` (fF) | `maj3_1`, X to C (fF) |
|---|---|---|
| output, with the kit's C pin | 3.02 | 3.78 |
| stage node | 3.42 | 3.61 |
| inner nets, all | 5.27 (pshared 1.89, nshared 1.75, pmid 0.85, nmid 0.78) | 1.98 (six nets of 0.32 to 0.34) |

Our parallel pairs share a contact on nshared and pshared, which join three devices each and carry 0.7 fF of wiring each, against 0.01 fF on each of the kit's inner nets. Those two nets swing on every input edge, and they take most of the extra energy. The kit's output node is the larger, because its X also drives the C pin's four gates.

As a hand check, the stage node's full swing costs 3.42 fF times (1.8 V)^2, or 11.1 fJ, in our cell and 11.7 fJ in the kit's. The split counts about twice that in both, 21.8 fJ. We have not traced the rest charge by charge. The waveforms show the stage node overshooting to 1.95 V when an input rises and the output undershooting as the stage falls, so we take it to be refills after the inputs and the output couple into the node. Since the stage node costs the same in both cells by either count, the comparison rests on the inner nets and the output node.

## Latch

| figure | `edra_mutex_1` | two `nand2_1` |
|---|---|---|
| area (um2) | 15.98 | 7.51 |
| metastability time constant at tt (ps) | 39.7 | 66.6 |

Both latches get the requests of `benches/mutex.sp`. For each latch we find the balance point of the request skew by bisection, first on a 0.1 ps grid and then by a fine shift of one request's ramp, and take resolution times at skews of 1e-14 to 1e-17 s on each side of it. The time constant is the slope of a least-squares fit of resolution time against the log of the skew, with one intercept for each winner. `edra_mutex_1` has resolved when a grant crosses VDD/2, and the kit's latch when n1 and n2 are VDD/2 apart.

Our mutex resolves 1.7 times faster than the kit's latch, at twice its area, which also holds the filter that keeps both grants low until the latch has resolved. It meets the 40 ps stretch row at tt but not at ss, where `benches/mutex.sp` gives 68.1 ps.

As a second estimate, `benches/mutex.sp` also takes tau from two resolution times a decade of skew apart. On the same cell at tt, `signoff sim build/try/try.toml mutex --out build/try/mutex_samples -j 2` gave 39.69 ps from the fit and 39.68 ps from the decade. Over its 3 nominal and 90 mismatch runs the two estimates differed by at most 0.4 %.

## Against the Liberty

`tests/views.test` reads the B-last delays above and looks up `edra_c2_1`'s B to Y tables in `lib/edra_tt_025C_1v80.lib` at the same input edges and 10 fF. The tables give 183.3 ps rising and 224.6 ps falling against 191.7 ps and 230.9 ps here. The test allows 10 %, because the deck drives B through an inverter rather than with a straight ramp, and it fails when the two edges are swapped.

## Open points

The latch comparison has no filter on the kit's side, so it compares time constants only. The stage node's share of the energy split is twice its C V^2, which we have not traced.
