# OpenROAD-flow-scripts configuration of the handshake block on sky130hs, run from
# the project's root: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk
ROOT := $(CURDIR)

export DESIGN_NAME = edra_handshake
export DESIGN_NICKNAME = edra_handshake
export PLATFORM = sky130hs
export WORK_HOME = $(ROOT)/build/block/flow

# The RTL is already a netlist of our cells, so synthesis only copies it.
export SYNTH_NETLIST_FILES = $(ROOT)/block/rtl/edra_handshake.v
export SDC_FILE = $(ROOT)/block/constraint.sdc

# our cell views in place of the platform's, its technology LEF kept
EDRA_CELLS = edra_c2_1 edra_c2r_1 edra_ac2_1 edra_mutex_1 edra_inv_1 \
	edra_tap_1 edra_fill_1 edra_fill_2 edra_fill_4 edra_fill_8
override export SC_LEF = $(ROOT)/lef/edra_site.lef
export ADDITIONAL_LEFS = $(foreach cell,$(EDRA_CELLS),$(ROOT)/lef/$(cell).lef)
override export LIB_FILES = $(ROOT)/lib/edra_tt_025C_1v80.lib
override export GDS_FILES = $(foreach cell,$(EDRA_CELLS),$(ROOT)/build/gds/$(cell).gds)

# No kit cell may be chosen by any step, even though none is loaded.
export DONT_USE_CELLS = sky130_fd_sc_hs__*

# The platform sets these with plain '=' after reading this file.
override export PLACE_SITE = edra_unit
override export TAP_CELL_NAME = edra_tap_1
override export REMOVE_CELLS_FOR_LEC = edra_tap_1
export TAPCELL_TCL = $(ROOT)/block/tapcell.tcl
export MAKE_TRACKS = $(ROOT)/block/tracks.tcl
export FILL_CELLS = edra_fill_8 edra_fill_4 edra_fill_2 edra_fill_1
export PRE_FLOORPLAN_TCL = $(ROOT)/block/keep_cells.tcl
export PRE_RESIZE_TCL = $(ROOT)/block/skip_repair.tcl
export PRE_CTS_TCL = $(ROOT)/block/no_clock.tcl

# The library has no buffer and no tie cell yet, and every RTL instance is kept as it
# is drawn, so nothing may be inserted, removed or resized.
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1

# floorplan: 60 sites by 8 rows, core x on the site grid
export DIE_AREA = 0 0 34.56 36.63
export CORE_AREA = 2.88 3.33 31.68 33.30
export PLACE_DENSITY = 0.40

# KLayout 0.30 reads the LEF/DEF options of the sky130hs technology file only in part,
# so the DEF's wiring lands on made-up layers (met1 as 3/0) and the GDS loses it. The
# sky130hd file maps the same layer names to the same GDS numbers in the form it reads.
override export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt
