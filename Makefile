# pinion-gain: simulation, tests and sign-off

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/pinion_gain.toml

.PHONY: all sim breakdown unit test signoff clean

all: test

# Whole IP at the typical corner: the function and bandwidth benches, figures printed
sim:
	$(SIGNOFF) sim $(MAIN) function --corner tt
	$(SIGNOFF) sim $(MAIN) bandwidth --corner tt

# Noise by block at 85 C and open-loop distortion, at tt and ss_cold, for the design notes
breakdown:
	$(SIGNOFF) sim $(MAIN) noise_breakdown --corner tt --at temp=85
	$(SIGNOFF) sim $(MAIN) noise_breakdown --corner ss_cold --at temp=85
	$(SIGNOFF) sim $(MAIN) openloop --corner tt
	$(SIGNOFF) sim $(MAIN) openloop --corner ss_cold
	$(SIGNOFF) sim $(MAIN) openloop23 --corner tt
	$(SIGNOFF) sim $(MAIN) openloop23 --corner ss_cold

# Tests of the project's own measurements
unit:
	tclsh tests/run.tcl

# Every configuration, whole; the last line of each run is its verdict
signoff:
	@set -e; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

test: unit signoff

clean:
	rm -rf build
