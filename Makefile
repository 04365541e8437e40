MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
TCLSH ?= tclsh
SIGNOFF ?= signoff

export PYTHON_EXE

# wall time of a stage, printed when it ends; leaves the stage's exit status in $status
timed = start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( $$(date +%s) - start )) s"

.PHONY: all cells views test signoff check clean

all: cells

cells:
	@mkdir -p build/logs
	@$(call timed,$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
		> build/logs/cells.log 2>&1,cells); \
	grep -a 'build:\|outline:' build/logs/cells.log; \
	exit $$status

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

check: cells test signoff

clean:
	rm -rf build
