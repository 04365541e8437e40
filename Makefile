MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
TCLSH ?= tclsh
SIGNOFF ?= signoff

export PYTHON_EXE

# wall time of a stage, printed when it ends; leaves the stage's exit status in $status
timed = start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( $$(date +%s) - start )) s"

.PHONY: all cells views extract lib test signoff check clean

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

lib: extract
	@$(call timed,$(TCLSH) char/characterise.tcl -workers $(CHAR_WORKERS),lib); exit $$status

# refresh the committed LEF from a build
views: cells
	cp build/lef/*.lef lef/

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

check: cells extract lib test signoff

clean:
	rm -rf build
