# ---------------------------------------------------------------------------
# Makefile   build, main conversion and checks of the column
# ---------------------------------------------------------------------------
PYTHON   ?= python3
IVERILOG ?= iverilog
SIGNOFF  ?= signoff

RTL      := rtl/row_timer.sv rtl/column_ctrl.sv
COSIM    := build/cosim/column_cosim.vvp
LOGIC_TB := build/cosim/column_ctrl_tb.vvp
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CODES    := build/signoff/column.sim.codes/spec/codes/tt/run.log

MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := build/layout/preamp.gds build/layout/current_control.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
FIGURES  := doc/figures/preamp_layout.png doc/figures/current_control_layout.png

CROSSINGS := column:wake column:tail column:stability column:startup \
             column:az_precharge column:pd_current column:codes preamp:offsets \
             current_control:gating_share
CROSSING_SEEDS := 10

.PHONY: all convert check test signoff layout figures plots flow crossings full_scale_seeds window_seeds clean

all: $(COSIM) $(LOGIC_TB)

# Logic that the transistor benches run through d_cosim
$(COSIM): $(RTL) benches/column_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

$(LOGIC_TB): $(RTL) tb/column_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# Drawn blocks, from their Magic Tcl scripts
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.magic.log 2>&1 \
	    || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -20 $(@D)/$*.magic.log; exit 1; }

# Layout pictures for the documents (committed, not built by CI); the
# Python must have the klayout module
figures: $(FIGURES)

doc/figures/%_layout.png: build/layout/%.gds doc/figures/layout_png.py
	$(KLAYOUT_PYTHON) doc/figures/layout_png.py $< $@ 400

# Datasheet plots from the build/signoff folder of one run, named by RUN
# (e.g. make plots RUN_BUILD=/tmp/ci/build/signoff RUN="CI run on COMMIT")
RUN_BUILD ?= build/signoff
plots:
	@test -n "$(RUN)" || { echo "name the run: make plots RUN=..."; exit 1; }
	$(PYTHON) doc/figures/datasheet_plots.py $(RUN_BUILD) doc/figures "$(RUN)"

# Logic through the stock OpenROAD flow
flow:
	$(PYTHON) benches/flow.py

# Three codes at the typical corner, on the drawn blocks as signoff
# extracts them
convert: $(COSIM) $(LAYOUTS)
	$(SIGNOFF) sim signoff/column.toml codes --corner tt
	@$(PYTHON) -m wane_slope.figures $(CODES)

test: all
	$(PYTHON) -m pytest -q tests

# Each block's shortest benches once at the crossings of the specification's
# ranges, outside CI, with the codes and the window over 10 seeds. Figures
# and rows, missed ones too, are recorded in build/crossings/rows.txt; a run
# that prints neither stops the target.
CROSSING_CORNERS := ss_cold ff_hot_low ss_cold_high ss_cold_rc_low ff_hot_rc_high

crossings: all layout
	@mkdir -p build/crossings
	@rm -f build/crossings/rows.txt
	@for item in $(CROSSINGS); do \
	    config=$${item%%:*}; bench=$${item#*:}; \
	    for corner in $(CROSSING_CORNERS); do \
	        echo "signoff sim crossings/$$config.toml $$bench --corner $$corner"; \
	        $(SIGNOFF) sim crossings/$$config.toml $$bench --corner $$corner --samples 0 \
	            > build/crossings/$$bench.$$corner.log 2>&1; \
	        grep -E "^(row |$$bench )" build/crossings/$$bench.$$corner.log \
	            > build/crossings/last.txt || { tail -5 build/crossings/$$bench.$$corner.log; exit 1; }; \
	        cat build/crossings/last.txt | tee -a build/crossings/rows.txt; \
	    done; \
	done
	@for corner in $(CROSSING_CORNERS); do \
	    echo "signoff sim crossings/column.toml window --corner $$corner --samples $(CROSSING_SEEDS)"; \
	    $(SIGNOFF) sim crossings/column.toml window --corner $$corner --samples $(CROSSING_SEEDS) \
	        > build/crossings/window.$$corner.log 2>&1; \
	    grep -E "^(row |window )" build/crossings/window.$$corner.log \
	        > build/crossings/last.txt || { tail -5 build/crossings/window.$$corner.log; exit 1; }; \
	    cat build/crossings/last.txt | tee -a build/crossings/rows.txt; \
	done

# Full-scale decks over 20 mismatch seeds at ss_cold, tt and ff_hot, outside
# CI: the codes (45 minutes on two cores) and the window near full scale
# (9 minutes with SWEEP_JOBS=8 on eight cores). Every seed's figure is
# printed, missed ones too.
SWEEP_JOBS ?= 2

# $(call seeds,BENCH,ROW): BENCH over the sweep's seeds and corners, its
# printed rows and every seed's figure of ROW
define seeds
	@mkdir -p build/sweeps
	-$(SIGNOFF) sim sweeps/column.toml $(1) --corner ss_cold,tt,ff_hot -j $(SWEEP_JOBS) \
	    --out build/sweeps/$(1) > build/sweeps/$(1).log 2>&1
	@grep -E "^(row |$(1) )" build/sweeps/$(1).log
	@grep "^$(2)," build/sweeps/$(1)/spec/values.csv
endef

full_scale_seeds: all layout
	$(call seeds,full_scale,full_scale_seeds)

window_seeds: all layout
	$(call seeds,window_full_scale,window_full_scale_seeds)

# Every configuration, whole; SIGNOFF FAIL and ERROR exit non-zero. The
# configurations run at once, so that the preamp's and the current
# control's runs fill the cores that the column's last long runs leave
# idle; each one's output is printed whole when all have ended.
signoff: all layout
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    rm -f build/$$name.signoff.log build/$$name.signoff.status; \
	    ( $(SIGNOFF) run $$config > build/$$name.signoff.log 2>&1; \
	      echo $$? > build/$$name.signoff.status ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat build/$$name.signoff.log; \
	    test "$$(cat build/$$name.signoff.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

check: test signoff

clean:
	rm -rf build
