# pinion-gain: simulation, tests and sign-off

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/pinion_gain.toml
FD := signoff/pinion_gain_fd.toml
SIM_JOBS ?= 2

.PHONY: all layout layout_png integrate symmetry sim breakdown crossings datasheet unit test signoff clean

all: test

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# pg_core, pg_bias and pg_fd_core drawn from the kit's generators, then placed as the two
# macros with their LEFs: build/layout/*.gds, pinion_gain.lef and pinion_gain_fd.lef
LAYOUTS := pg_core pg_bias pg_fd_core pinion_gain pinion_gain_fd
MACROS := pinion_gain pinion_gain_fd

layout:
	@rm -rf build/layout && mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	    echo "magic layout/$$cell.tcl"; \
	    $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 \
	        || { tail -20 build/layout/$$cell.log; exit 1; }; \
	    test -s build/layout/$$cell.gds || { echo "layout: no build/layout/$$cell.gds"; exit 1; }; \
	done
	@for macro in $(MACROS); do \
	    test -s build/layout/$$macro.lef || { echo "layout: no build/layout/$$macro.lef"; exit 1; }; \
	done

# Each macro's LEF in an OpenROAD flow of the kit's standard cells: buffers on the digital
# pins, every signal pin routed, vdd and vss on a power grid of its own (build/integrate/).
# The last line of each run is its verdict.
OPENROAD := openroad -exit -no_init -threads 2

integrate: layout
	@mkdir -p build/integrate
	@for macro in $(MACROS); do \
	    echo "openroad layout/integrate.tcl: $$macro"; \
	    MACRO=$$macro $(OPENROAD) layout/integrate.tcl > build/integrate/$$macro.log 2>&1; status=$$?; \
	    grep -E '^(integrate:|INTEGRATE )' build/integrate/$$macro.log || tail -20 build/integrate/$$macro.log; \
	    test $$status -eq 0 || exit $$status; \
	done

# The mirrored nets of the drawn pg_fd_core, compared on signoff's extraction of it
symmetry: layout
	$(SIGNOFF) extract signoff/pg_fd_core.toml pg_fd_core
	tclsh layout/symmetry.tcl build/extracted/pg_fd_core.spice

# The pictures of the drawn macros in the datasheet, README and design notes
layout_png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/pinion_gain.gds doc/pinion_gain_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/pinion_gain_fd.gds doc/pinion_gain_fd_layout.png

# Whole IP at the typical corner, single-ended and fully differential: the function and
# bandwidth benches, figures printed
sim: layout
	$(SIGNOFF) sim $(MAIN) function --corner tt
	$(SIGNOFF) sim $(MAIN) bandwidth --corner tt
	$(SIGNOFF) sim $(FD) fd_function --corner tt
	$(SIGNOFF) sim $(FD) fd_bandwidth --corner tt

# Noise by block at 85 C and open-loop distortion, at tt and ss_cold, for the design notes;
# the leakage by device with en low at ff_hot; the fully differential version's noise by block
# at tt and ss_cold and its CMFB path's lag, poles and zero at the common-mode crossover at
# every corner
breakdown:
	$(SIGNOFF) sim $(MAIN) noise_breakdown --schematic --corner tt --at temp=85
	$(SIGNOFF) sim $(MAIN) noise_breakdown --schematic --corner ss_cold --at temp=85
	$(SIGNOFF) sim $(MAIN) openloop --schematic --corner tt
	$(SIGNOFF) sim $(MAIN) openloop --schematic --corner ss_cold
	$(SIGNOFF) sim $(MAIN) openloop23 --schematic --corner tt
	$(SIGNOFF) sim $(MAIN) openloop23 --schematic --corner ss_cold
	$(SIGNOFF) sim $(MAIN) power_down_breakdown --schematic --corner ff_hot
	$(SIGNOFF) sim $(FD) fd_noise_breakdown --schematic --corner tt --at temp=85
	$(SIGNOFF) sim $(FD) fd_noise_breakdown --schematic --corner ss_cold --at temp=85
	$(SIGNOFF) sim $(FD) fd_cmfb_poles --schematic --corner $(DATASHEET_CORNERS) --at code=0,3 -j $(SIM_JOBS)

# Crossings outside the signed-off corners, one run of each bench at each, recorded in
# doc/crossings.rst. A bench that fails or misses still lets the others run.
CROSSINGS := ff_hot_lowv,ss_cold_highv,ss_cold_plow,ss_hot_plow,ff_hot_phigh,ff_cold_phigh
CROSSING_BENCHES := gain bandwidth loop thd noise startup function power_down wake_up
FD_CROSSING_BENCHES := fd_gain fd_bandwidth fd_loop fd_cmloop fd_thd fd_noise fd_startup fd_rejection \
    fd_function fd_power_down fd_wake_up

crossings: layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench"; \
	    $(SIGNOFF) sim crossings/pinion_gain.toml $$bench --corner $(CROSSINGS) --samples 0 \
	        -j $(SIM_JOBS) --out build/crossings/$$bench || echo "== $$bench: exit $$?"; \
	done 2>&1 | tee build/crossings/crossings.log
	@{ echo "== op"; $(SIGNOFF) sim crossings/pg_margins.toml op --corner $(CROSSINGS) --samples 0 \
	    -j $(SIM_JOBS) --out build/crossings/op || echo "== op: exit $$?"; } 2>&1 \
	    | tee -a build/crossings/crossings.log
	@for bench in $(FD_CROSSING_BENCHES); do \
	    echo "== $$bench"; \
	    $(SIGNOFF) sim crossings/pinion_gain_fd.toml $$bench --corner $(CROSSINGS) --samples 0 \
	        -j $(SIM_JOBS) --out build/crossings/$$bench || echo "== $$bench: exit $$?"; \
	done 2>&1 | tee -a build/crossings/crossings.log

# Datasheet curves and tables from fresh runs: both whole runs, the datasheet benches at their
# corners, then the data files, doc/plots/*.png, doc/characteristics.rst and the README's results,
# then the fully differential run and its results in the README.
# A whole run that ends SIGNOFF FAIL (exit 1) still goes on, because the tables list every miss;
# a missing figure stops doc/tables.tcl.
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt,ss_cold,ff_hot,ss_hot,ff_cold
THD_FREQUENCIES := 1e5,2e5,5e5,1e6,2e6,3e6
THD_LEVELS := 0.2,0.4,0.6,0.8,1.0,1.2,1.4,1.6
TRANSISTOR_PLOTS := response loop noise psrr thd_frequency wake_up
MODEL_PLOTS := thd_level step clipping

datasheet:
	@command -v gnuplot >/dev/null || { echo "datasheet: gnuplot is not installed (Debian package gnuplot-nox draws the curves)"; exit 1; }
	$(MAKE) layout_png
	rm -rf $(DATASHEET)
	$(SIGNOFF) run $(MAIN) || test $$? -eq 1
	$(SIGNOFF) run signoff/pg_margins.toml || test $$? -eq 1
	$(SIGNOFF) sim $(MAIN) response --corner $(DATASHEET_CORNERS) --at code=0,1,2,3 -j $(SIM_JOBS) --out $(DATASHEET)/runs/response
	$(SIGNOFF) sim $(MAIN) psrr --corner $(DATASHEET_CORNERS) -j $(SIM_JOBS) --out $(DATASHEET)/runs/psrr
	$(SIGNOFF) sim $(MAIN) noise_curve --corner tt --at temp=27,85 -j $(SIM_JOBS) --out $(DATASHEET)/runs/noise_curve
	$(SIGNOFF) sim $(MAIN) thd_sweep --corner tt --at frequency=$(THD_FREQUENCIES) --at level=0.8 -j $(SIM_JOBS) --out $(DATASHEET)/runs/thd_frequency
	$(SIGNOFF) sim $(MAIN) thd_sweep --corner tt --at frequency=1e6 --at level=$(THD_LEVELS) -j $(SIM_JOBS) --out $(DATASHEET)/runs/thd_level
	tclsh doc/plots/curves.tcl transistor $(DATASHEET_CORNERS) $(THD_FREQUENCIES) $(THD_LEVELS)
	@for plot in $(TRANSISTOR_PLOTS); do \
	    echo "gnuplot doc/plots/$$plot.gp"; \
	    gnuplot doc/plots/$$plot.gp && tclsh doc/plots/curves.tcl tag doc/plots/$$plot.png doc/plots/$$plot.gp || exit 1; \
	done
	tclsh doc/tables.tcl
	$(SIGNOFF) run $(FD) || test $$? -eq 1
	tclsh doc/fd_tables.tcl
	tclsh doc/plots/curves.tcl model
	@for plot in $(MODEL_PLOTS); do \
	    echo "gnuplot doc/plots/$$plot.gp"; \
	    gnuplot doc/plots/$$plot.gp && tclsh doc/plots/curves.tcl tag doc/plots/$$plot.png doc/plots/$$plot.gp || exit 1; \
	done

# Tests of the project's own measurements
unit:
	tclsh tests/run.tcl

# Every configuration, whole; the last line of each run is its verdict
signoff: layout
	@set -e; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

test: unit layout integrate symmetry signoff

clean:
	rm -rf build
