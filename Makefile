# ============================================================================
# Makefile   Havcap build, demo and test
# ============================================================================
PYTHON  ?= python3
NGSPICE ?= ngspice
SIGNOFF ?= signoff

RTL      = rtl/havcap_seq.sv rtl/havcap_range.sv rtl/havcap_logic.sv rtl/havcap_cosim.sv
LOGIC_SO = build/logic/havcap_cosim.so

.PHONY: all setup logic layout layout-plots demo test pytest signoff clean crossings solver-reference

all: logic layout

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
# The benches' post scripts run python3 from PATH, so install into that one
# unless PYTHON names another.
REQUIREMENTS = build/requirements.stamp

$(REQUIREMENTS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(REQUIREMENTS)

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

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------
# Each script places the kit's device generators and draws its own wires.
MAGIC   ?= magic
MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN    = ota tg_rst cf_bank
LAYOUTS  = $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	test -f $@ || (cat build/layout/$*.log; exit 1)

# The benches simulate the amplifier with its fingers merged. Extract with
# merged set empty, or signoff writes back the merged netlist in place of
# Magic's, and keep its logs out of build/signoff/ota, which it empties.
OTA_MERGED = build/extracted/ota_merged.spice

$(OTA_MERGED): build/layout/ota.gds cells/ota.spice signoff/ota.toml havcap/merge_extracted.py
	$(SIGNOFF) extract -D merged= --out build/extracted/ota_magic signoff/ota.toml ota
	$(PYTHON) -m havcap.merge_extracted build/extracted/ota.spice $@

layout: $(LAYOUTS) $(OTA_MERGED)

# The layout pictures in doc/ are committed; this target remakes them.
layout-plots: $(LAYOUTS)
	for cell in $(DRAWN); do $(PYTHON) -m havcap.layout_png build/layout/$$cell.gds doc/$${cell}_layout.png 900 || exit 1; done

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup logic layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: logic pytest signoff

# ----------------------------------------------------------------------------
# Demo: a short ramp through the three ranges at typical, and its plot
# ----------------------------------------------------------------------------
# The ramp deck with demo = 1 runs 19 conversions on transistors, up through
# every range and down again.
DEMO_OUT = build/demo

demo: setup logic layout
	$(SIGNOFF) sim signoff/havcap.toml ramp --corner tt --at demo=1 -j 1 --out $(DEMO_OUT)
	$(PYTHON) -m havcap.plots ramp $(DEMO_OUT)/spec/ramp/tt_demo_1.0/ramp_readings.csv $(DEMO_OUT)/ramp_tt.png
	@echo "plot: $(DEMO_OUT)/ramp_tt.png"

# ----------------------------------------------------------------------------
# Sweeps outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench at the crossings of the supply, temperature and
# passive corners, and the solver reference at tt. Results go to
# doc/crossings.rst and the design notes by hand of the run's output.
SWEEPS    = signoff/sweeps/havcap.toml
BLOCK_BENCHES = ota:ota_gain tg_rst:tg_rst_ron cf_bank:cf_bank_coupling
CROSSINGS = slow_hot_low fast_cold_low slow_mos_fast_passives fast_mos_slow_passives
CROSSING_BENCHES = settle leak noise loop startup reference
JOBS     ?= 4

crossings: logic layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$(SIGNOFF) sim $(SWEEPS) $$bench --corner $$corner -j 1 --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1"; \
	done; for pair in $(BLOCK_BENCHES); do cell=$${pair%%:*}; bench=$${pair#*:}; \
	  echo "$(SIGNOFF) sim signoff/sweeps/$$cell.toml $$bench --corner $$corner -j 1 --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1"; \
	done; done | xargs -P $(JOBS) -I{} sh -c '{}'; \
	status=0; for log in build/crossings/*.log; do echo "== $$log"; tail -n 4 $$log; \
	  grep -q "not met\|missed\|not measured\|exited with" $$log && status=1; done; exit $$status

solver-reference: logic layout
	$(SIGNOFF) sim $(SWEEPS) reference --corner tt -j 1 --out build/reference
