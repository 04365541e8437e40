# EDRA

EDRA is a QA kit for SKY130 standard-cell libraries and a small asynchronous cell library, `edra`, that proves it. The library is drawn by our own Magic Tcl procedures from gencell devices (`nfet_01v8`, `pfet_01v8`) in a frame of 3.33 um rows and 0.48 um sites, and it is signed off with `signoff`. The audit reads any library's GDS and LEF and checks its architecture. Its checks of the placement grid, wells and implants, taps, LEF against GDS, pin access on the routing tracks and abutment of every pair of cells gate `edra` and report on the kit's sky130_fd_sc_hd and sky130_fd_sc_hs (`doc/audit.rst`). OpenROAD's own pin access gives a second opinion on pin access, and the kit's KLayout deck on real abutted pairs a second method on abutment. The electrical checks come next.

## Building

| command | what it does |
|---|---|
| `make` | builds every cell in `cells/` into `build/gds/CELL.gds` and `build/lef/CELL.lef` in one Magic process |
| `make lib` | extracts every cell with `signoff extract`, characterises it at the three corners into `build/lib/edra_CORNER.lib`, and writes the Verilog models into `build/verilog/` (`CHAR_WORKERS` sets the pool, `nproc` by default) |
| `make views` | builds and characterises, then copies LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/` for committing |
| `make datasheet` | writes `doc/datasheet.rst` from the last `make lib` |
| `make block` | places and routes the handshake block with OpenROAD-flow-scripts into `build/block/` (`doc/block.rst`) |
| `make odb-check` | checks the routed block's ODB for foreign cells and rows, floating supply pins and lost RTL instances |
| `make block-tb` | runs the block's Verilator testbench on the committed cell models |
| `make block-sta` | runs OpenSTA on the routed block with its parasitics at the three corners |
| `make audit` | audits `edra` (`make audit-edra`, findings gate), sky130_fd_sc_hd (`make audit-hd`) and sky130_fd_sc_hs (`make audit-hs`), both reported only, and the abutment of edra's cells with hs's (`make audit-edra-hs`, reported only) into `build/audit/`, then runs OpenROAD's pin access on both as a second opinion (`make audit-access`) and the kit's KLayout deck on real abutted pairs as a second method for abutment (`make audit-pairs`) |
| `make check` | everything CI runs: the build, extraction, characterisation, the block and its checks, the audit of the three libraries, the unit tests (`tclsh tests/run.tcl`), then `signoff run signoff/edra.toml` whole, and prints `signoff/pending` |

`make check` fails when either audit cannot run or the edra audit has a finding, when the unit tests fail or when the verdict is SIGNOFF FAIL or SIGNOFF ERROR. `.ci/run` installs what a fresh machine lacks and runs `make check`.

## Tools

We need Magic 8.3 with the sky130A technology under `$PDK_ROOT`, ngspice 45, OpenSTA (`sta`), Verilator 5, OpenROAD with the sky130hs platform of OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, a Python with the `klayout` module (`$PYTHON_EXE`), `tclsh` 8.6 and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason, and that list holds every cell, bench, check and fault of the specification that is not built yet.

## Layout

| path | holds |
|---|---|
| `layout/frame.tcl` | the frame's numbers: site, rails, wells, implants, device rows, tracks |
| `layout/geometry.tcl` | grid, track and placement arithmetic, testable in plain `tclsh` |
| `layout/magic.tcl` | the procedures that draw a cell in Magic |
| `layout/build.tcl` | the build of every cell, the site LEF and the outline layer |
| `cells/CELL/` | `layout.tcl` (placement and wiring), `CELL.spice` (the schematic), `cell.tcl` (pins, function or statetable) |
| `char/` | the characteriser, the Liberty and Verilog writers and the datasheet tables |
| `lef/`, `lib/`, `verilog/` | generated views, committed and checked against each build by `signoff` |
| `benches/` | the spec benches (`celem.sp`, `reset.sp`, `mutex.sp`), `reset_arcs.tcl`, which sets `edra_c2r_1`'s RESET_B tables against ngspice, the sizing sweeps, the kit comparison and the benches' own tests |
| `audit/` | the audit: `edra.tcl` (the entry), `across.tcl` (abutment across two libraries), `access.tcl` and `pairs.tcl` (the second opinion and the second method), `libraries/` (library descriptions), `rules/`, `klayout/` and `openroad/` (the readers and the pair builder), `tables.tcl`, `checks/` and `report.tcl` |
| `reports/` | `kit_comparison.md`, our cells beside the kit's, and `audit.md`, the audit's runs on the three libraries |
| `signoff/` | `edra.toml`, the locked `edra.limits.toml` and `pending` |
| `doc/` | `library.rst` (cells and figures), `block.rst`, `design_review.rst` and `audit.rst` |
| `block/` | the handshake block: `rtl/`, the flow's `config.mk`, SDC and hook scripts, `tracks.tcl` (read from the frame), the ODB check, the STA script and the testbench in `tb/` |
| `tests/` | `run.tcl`, the tcltest files, `cases/` (inputs we write), `fixtures/` (captured tool output) and `faults/` |
