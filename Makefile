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

.PHONY: all convert check test signoff clean

all: $(COSIM) $(LOGIC_TB)

# Logic that the transistor benches run through d_cosim
$(COSIM): $(RTL) benches/column_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

$(LOGIC_TB): $(RTL) tb/column_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# Three codes at the typical corner
convert: $(COSIM)
	$(SIGNOFF) sim signoff/column.toml codes --corner tt
	@$(PYTHON) -m wane_slope.figures $(CODES)

test: all
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; SIGNOFF FAIL and ERROR exit non-zero
signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
