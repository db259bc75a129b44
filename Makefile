# palisade-sigma
SIGNOFF ?= signoff
CONFIG := signoff/palisade.toml

.PHONY: all build test spectrum cpu signoff clean

all: build

# Generate the bench pin ties and the loop-gain deck, every time, so a clone never keeps a stale copy
build:
	tclsh scripts/make_pins.tcl
	tclsh scripts/make_ota_loop.tcl
	tclsh scripts/make_phase_gen_bench.tcl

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
