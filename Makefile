MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
TCLSH ?= tclsh
SIGNOFF ?= signoff

export PYTHON_EXE

# wall time of a stage, printed when it ends
timed = start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells views test signoff check clean

all: cells

cells:
	@mkdir -p build/logs
	@$(call timed,$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
		> build/logs/cells.log 2>&1 || { grep -a 'build:\|outline:' build/logs/cells.log; false; },cells)
	@grep -a '^build:' build/logs/cells.log

# refresh the committed LEF from a build
views: cells
	cp build/lef/*.lef lef/

test:
	@$(call timed,$(TCLSH) tests/run.tcl,test)

signoff:
	@$(call timed,$(SIGNOFF) run signoff/edra.toml,signoff); \
	status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: cells test signoff

clean:
	rm -rf build
