# palisade-sigma
SIGNOFF ?= signoff
CONFIG := signoff/palisade.toml
GENERATED := benches/include/modulator.sp benches/include/core.sp benches/include/pins.sp

.PHONY: all build test spectrum signoff clean

all: build

# Generate the bench pin ties
build: $(GENERATED)

$(GENERATED): scripts/make_pins.tcl
	tclsh scripts/make_pins.tcl

# Run every tcltest suite
test: build
	tclsh tests/all.tcl

# Whole modulator at tt: the -4 dBFS spectrum
spectrum: build
	$(SIGNOFF) sim $(CONFIG) tran_sndr --corner tt

# Sign-off of every configuration
signoff: build
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
