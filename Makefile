# pinion-gain: simulation, tests and sign-off

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/pinion_gain.toml

.PHONY: all layout layout_png sim breakdown crossings unit test signoff clean

all: test

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# pg_core drawn from the kit's generators into build/layout/pg_core.gds
layout:
	@mkdir -p build && rm -f build/layout/pg_core.gds
	$(MAGIC) layout/pg_core.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s build/layout/pg_core.gds || { echo "layout: no build/layout/pg_core.gds"; exit 1; }

# The picture of the drawn core in the datasheet and design notes
layout_png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/pg_core.gds doc/pg_core_layout.png

# Whole IP at the typical corner: the function and bandwidth benches, figures printed
sim:
	$(SIGNOFF) sim $(MAIN) function --corner tt
	$(SIGNOFF) sim $(MAIN) bandwidth --corner tt

# Noise by block at 85 C and open-loop distortion, at tt and ss_cold, for the design notes
breakdown:
	$(SIGNOFF) sim $(MAIN) noise_breakdown --schematic --corner tt --at temp=85
	$(SIGNOFF) sim $(MAIN) noise_breakdown --schematic --corner ss_cold --at temp=85
	$(SIGNOFF) sim $(MAIN) openloop --schematic --corner tt
	$(SIGNOFF) sim $(MAIN) openloop --schematic --corner ss_cold
	$(SIGNOFF) sim $(MAIN) openloop23 --schematic --corner tt
	$(SIGNOFF) sim $(MAIN) openloop23 --schematic --corner ss_cold

# Crossings outside the signed-off corners, one run of each bench, recorded in doc/crossings.rst
CROSSINGS := ff_hot_lowv ss_cold_highv ss_cold_plow ss_hot_plow ff_hot_phigh ff_cold_phigh
CROSSING_BENCHES := gain bandwidth loop thd noise startup function

crossings:
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        echo "== $$bench at $$corner"; \
	        $(SIGNOFF) sim crossings/pinion_gain.toml $$bench --corner $$corner --samples 0 \
	            || echo "== $$bench at $$corner: exit $$?"; \
	    done; \
	    echo "== op at $$corner"; \
	    $(SIGNOFF) sim crossings/pg_margins.toml op --corner $$corner --samples 0 \
	        || echo "== op at $$corner: exit $$?"; \
	done 2>&1 | tee build/crossings/crossings.log

# Tests of the project's own measurements
unit:
	tclsh tests/run.tcl

# Every configuration, whole; the last line of each run is its verdict
signoff:
	@set -e; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

test: unit layout signoff

clean:
	rm -rf build
