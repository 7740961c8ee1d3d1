# -----------------------------------------------------------------------------
# Makefile    Builds, tests and signs off ALLOQ
# -----------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

TABLES := build/tables/lv_nmos.csv build/tables/lv_pmos.csv build/tables/cells.csv
LOGIC  := build/rtl/loop_logic.vvp build/rtl/control.vvp
RTL    := $(wildcard rtl/*.sv)
GDS    := build/gds/quad_divider.gds

.PHONY: all tables rtl layout logic-timing test pytest signoff behavioural plots clean

all: tables rtl layout

# -----------------------------------------------------------------------------
# Sizing tables from the kit
# -----------------------------------------------------------------------------

tables: $(TABLES)

build/tables/lv_nmos.csv build/tables/lv_pmos.csv &: scripts/sweep_mos.py
	$(PYTHON) scripts/sweep_mos.py --out build/tables

build/tables/cells.csv: scripts/sweep_cells.py
	$(PYTHON) scripts/sweep_cells.py --out build/tables

# -----------------------------------------------------------------------------
# Logic: co-simulated accumulator and control top
# -----------------------------------------------------------------------------

rtl: $(LOGIC)

build/rtl/loop_logic.vvp: rtl/accumulator.sv benches/logic/loop_logic.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ rtl/accumulator.sv benches/logic/loop_logic.sv

build/rtl/control.vvp: $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s control -o $@ $(RTL)

# synthesis onto the slow library and setup timing at 125 MHz, under a minute
logic-timing:
	$(PYTHON) scripts/logic_timing.py

# -----------------------------------------------------------------------------
# Layout of the quadrature divider
# -----------------------------------------------------------------------------

layout: $(GDS)

$(GDS): layout/quad_divider.py
	$(PYTHON) layout/quad_divider.py --out $@

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# -----------------------------------------------------------------------------
# Longer runs outside CI
# -----------------------------------------------------------------------------

# benches/loop.sp on every behavioural cell, about 40 CPU seconds
behavioural: all
	$(PYTHON) -m alloq.loopdeck --behavioural all --out build/loop/behavioural --p 14.3 --band 5 \
	    --phase-error 50e-12 --run

# Plots read the run folders of the last signoff run
RUNS := build/signoff/alloq/spec

plots: layout
	$(PYTHON) scripts/plot_layout.py $(GDS) doc/plots/quad_divider_layout.png
	$(PYTHON) scripts/plot_tuning.py $(RUNS)/vco/tt/vco_tuning.txt --out doc/plots/tuning_curves.png
	$(PYTHON) scripts/plot_lock.py $(RUNS)/loop/tt doc/plots/lock_transient.png
	$(PYTHON) -m alloq.model.plot $(RUNS)/model/tt/phase_noise.txt --out doc/plots/phase_noise.png

clean:
	rm -rf build
