MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
TCLSH ?= tclsh
SIGNOFF ?= signoff
OPENROAD ?= openroad

export PYTHON_EXE

# wall time of a stage, printed when it ends; leaves the stage's exit status in $status
timed = start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( $$(date +%s) - start )) s"

.PHONY: all cells views extract lib datasheet block odb-check block-sta block-tb block-extract audit audit-edra \
	audit-hd audit-hs audit-edra-hs audit-access audit-pairs test signoff check clean

all: cells

cells:
	@mkdir -p build/logs
	@$(call timed,$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
		> build/logs/cells.log 2>&1,cells); \
	grep -a 'build:\|outline:' build/logs/cells.log; \
	exit $$status

# netlists of every cell of signoff/edra.toml, for characterisation
extract:
	@mkdir -p build/logs
	@$(call timed,$(SIGNOFF) extract signoff/edra.toml > build/logs/extract.log 2>&1,extract); \
	if [ $$status -ne 0 ]; then cat build/logs/extract.log; fi; \
	exit $$status

# Liberty at the three corners, one ngspice run a cell and corner, CHAR_WORKERS at once
CHAR_WORKERS ?= $(shell nproc)
TYPICAL = build/lib/edra_tt_025C_1v80.lib

lib: extract
	@mkdir -p build/logs
	@$(call timed,$(TCLSH) char/characterise.tcl -workers $(CHAR_WORKERS) \
		> build/logs/lib.log 2>&1,lib); \
	cat build/logs/lib.log; \
	if [ $$status -eq 0 ]; then \
		$(TCLSH) char/verilog.tcl $(TYPICAL) build/verilog || status=1; \
	fi; \
	exit $$status

# the datasheet tables of doc/library.rst, from the last make lib
datasheet:
	$(TCLSH) char/datasheet.tcl doc/datasheet.rst "make lib at $$(git rev-parse --short HEAD)" \
		build/logs/lib.log

# refresh the committed views from a build
views: cells lib
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# The handshake block through OpenROAD-flow-scripts, from a clean flow folder each time
# so that no step is taken from an older run. The results sit in build/block.
BLOCK_RESULTS = build/block/flow/results/sky130hs/edra_handshake/base
BLOCK_CORES ?= $(shell nproc)

block: cells
	@rm -rf build/block/flow
	@mkdir -p build/logs build/block
	@$(call timed,$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=block/config.mk NUM_CORES=$(BLOCK_CORES) > build/logs/block.log 2>&1,block); \
	if [ $$status -ne 0 ]; then tail -n 40 build/logs/block.log; exit $$status; fi; \
	for file in 6_final.odb 6_final.gds 6_final.def 6_final.v 6_final.sdc 6_final.spef; do \
		cp $(BLOCK_RESULTS)/$$file build/block/ || exit 1; \
	done

# the routed block's ODB against our cells, rows and RTL, before signoff
BLOCK_ODB ?= build/block/6_final.odb

odb-check:
	@$(call timed,EDRA_ODB=$(BLOCK_ODB) $(OPENROAD) -no_init -no_splash -exit \
		block/check_odb.tcl,odb-check); exit $$status

# OpenSTA on the routed block with its parasitics, one corner at a time
STA ?= sta
BLOCK_CORNERS = tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95

block-sta:
	@mkdir -p build/logs
	@$(call timed,failed=0; for corner in $(BLOCK_CORNERS); do \
		EDRA_CORNER=$$corner $(STA) -no_init -exit block/sta.tcl \
			> build/logs/sta_$$corner.log 2>&1 || failed=1; \
		grep 'slowest\|cannot run\|Error' build/logs/sta_$$corner.log; \
	done; [ $$failed -eq 0 ],block-sta); \
	exit $$status

# the handshake block's Verilator testbench on the committed cell models, one build and
# three delay seeds
block-tb:
	@$(call timed,$(TCLSH) block/tb/run.tcl,block-tb); exit $$status

# The routed block's flat netlist with its wiring capacitance, for benches/block.sp.
# Magic ends with status 0 even when the script stops on an error, so the stage
# passes only on the script's last line.
block-extract:
	@mkdir -p build/logs build/block
	@$(call timed,$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) block/extract.tcl \
		< /dev/null > build/logs/block-extract.log 2>&1,block-extract); \
	grep -a '^block-extract:' build/logs/block-extract.log; \
	grep -q '^block-extract: wrote' build/logs/block-extract.log || status=1; \
	exit $$status

# The audit of our library, whose findings gate, and of the kit's hd library, whose
# findings are reported only. Neither rebuilds what it reads, so a damaged copy of a
# built view stays damaged for the audit.
audit: audit-edra audit-hd audit-hs audit-edra-hs audit-access audit-pairs

audit-edra:
	@$(call timed,$(TCLSH) audit/edra.tcl audit/libraries/edra.tcl build/audit/edra,audit-edra); \
	exit $$status

audit-hd:
	@$(call timed,$(TCLSH) audit/edra.tcl audit/libraries/sky130_fd_sc_hd.tcl \
		build/audit/sky130_fd_sc_hd,audit-hd); \
	exit $$status

# The kit's hs library, whose rows edra shares, reported only, and the junctions of edra's
# cells with hs's in both orders
audit-hs:
	@$(call timed,$(TCLSH) audit/edra.tcl audit/libraries/sky130_fd_sc_hs.tcl \
		build/audit/sky130_fd_sc_hs,audit-hs); \
	exit $$status

audit-edra-hs:
	@$(call timed,$(TCLSH) audit/across.tcl audit/libraries/edra.tcl \
		audit/libraries/sky130_fd_sc_hs.tcl build/audit/edra_sky130_fd_sc_hs,audit-edra-hs); \
	exit $$status

# OpenROAD's pin access as a second opinion on the tracks check of both audits, which
# it follows, ACCESS_THREADS router threads (nproc by default)
ACCESS_THREADS ?= $(shell nproc)

audit-access: audit-edra audit-hd
	@$(call timed,worst=0; \
		for library in edra sky130_fd_sc_hd; do \
			ACCESS_THREADS=$(ACCESS_THREADS) $(TCLSH) audit/access.tcl audit/libraries/$$library.tcl \
				build/audit/$$library; code=$$?; [ $$code -gt $$worst ] && worst=$$code; \
		done; (exit $$worst),audit-access); \
	exit $$status

# The kit's KLayout deck on real abutted pairs as a second method for the abutment check
# of both audits, which it follows, one deck thread each
audit-pairs: audit-edra audit-hd
	@$(call timed,worst=0; \
		for library in edra sky130_fd_sc_hd; do \
			$(TCLSH) audit/pairs.tcl audit/libraries/$$library.tcl build/audit/$$library; \
			code=$$?; [ $$code -gt $$worst ] && worst=$$code; \
		done; (exit $$worst),audit-pairs); \
	exit $$status

# test files side by side, TEST_WORKERS at once (nproc by default)
test:
	@$(call timed,$(TCLSH) tests/run.tcl,test); exit $$status

# The verdict is repeated after the pending list so that a run ends with it.
signoff:
	@mkdir -p build/logs
	@$(call timed,$(SIGNOFF) run signoff/edra.toml > build/logs/signoff.txt 2>&1,signoff); \
	cat build/logs/signoff.txt; \
	echo; echo "signoff/pending:"; cat signoff/pending; echo; \
	tail -n 1 build/logs/signoff.txt; \
	exit $$status

check: cells extract lib block odb-check block-tb block-sta block-extract audit test signoff

clean:
	rm -rf build
