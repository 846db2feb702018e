# ============================================================================
# Makefile   Havcap build, demo and test
# ============================================================================
PYTHON  ?= python3
NGSPICE ?= ngspice
SIGNOFF ?= signoff

RTL      = rtl/havcap_seq.sv rtl/havcap_range.sv rtl/havcap_logic.sv rtl/havcap_cosim.sv
LOGIC_SO = build/logic/havcap_cosim.so

.PHONY: all logic demo test pytest signoff clean

all: logic

# ----------------------------------------------------------------------------
# Range logic for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its library after the first .v file; with .sv sources it
# writes '.so', which is renamed here.
$(LOGIC_SO): $(RTL)
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && $(NGSPICE) vlnggen -- --top-module havcap_cosim -Wall -Wno-fatal \
	  $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/logic/.so || (cat build/logic/vlnggen.log; exit 1)
	mv build/logic/.so $@

logic: $(LOGIC_SO)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: logic pytest signoff

# ----------------------------------------------------------------------------
# Demo: the ramp at typical and its plot
# ----------------------------------------------------------------------------
DEMO_RUN = build/signoff/havcap.sim.ramp/spec/ramp/tt

demo: logic
	$(SIGNOFF) sim signoff/havcap.toml ramp --corner tt
	$(PYTHON) -m havcap.plots ramp $(DEMO_RUN)/ramp_readings.csv build/demo/ramp_tt.png
	@echo "plot: build/demo/ramp_tt.png"
