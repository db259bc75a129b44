# palisade-sigma
SIGNOFF ?= signoff
CONFIG := signoff/palisade.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all build test spectrum cpu signoff layout-figure clean

all: build

# Generate the bench pin ties, the loop-gain deck and the drawn comparator, every time, so a clone never keeps a stale copy
build:
	tclsh scripts/make_pins.tcl
	tclsh scripts/make_ota_loop.tcl
	tclsh scripts/make_phase_gen_bench.tcl
	mkdir -p build/layout && rm -f build/layout/*.gds
	DRAW=slice $(MAGIC) layout/comparator.tcl </dev/null >build/layout/comparator.log 2>&1 || (tail -20 build/layout/comparator.log; exit 1)
	DRAW=array $(MAGIC) layout/comparator.tcl </dev/null >build/layout/comparator_array.log 2>&1 || (tail -20 build/layout/comparator_array.log; exit 1)
	test -s build/layout/comparator.gds -a -s build/layout/comparator_array.gds

# Comparator slice and flash column figure, from the built GDS
layout-figure: build
	$(PYTHON_EXE) scripts/layout_figure.py build/layout/comparator_array.gds doc/comparator_layout.png

# Run every tcltest suite
test: build
	tclsh tests/all.tcl

# Whole modulator at tt: the -4 dBFS spectrum
spectrum: build
	$(SIGNOFF) sim $(CONFIG) tran_sndr --corner tt

# Whole modulator at tt: MOS count and simulator cost of 10 converting clocks
cpu: build
	tclsh scripts/cpu.tcl

# Sign-off of every configuration
signoff: build
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
