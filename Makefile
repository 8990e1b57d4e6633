# ============================================================================
# Makefile    Builds, benches and checks of geopixelfront
# ============================================================================

PYTHON     ?= python3
VENV       := build/venv
VPY        := $(VENV)/bin/python
IVERILOG   ?= iverilog
VVP        ?= vvp
SIGNOFF    ?= signoff
CONFIG     := signoff/geopixelfront.toml
CORE       := signoff/core.toml
KLAYOUT    ?= klayout
KIT_LAYOUT  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_GDS   := build/gds/gpf_core.gds

comma      := ,
space      := $(empty) $(empty)

RTL        := rtl/gpf_logic.sv
WRAPPER    := benches/gpf_logic_cosim.sv
LOGIC_TB   := tests/logic/gpf_logic_tb.sv

# d_cosim images used by the transistor benches, as INJECTIONS_sSETTLE
COSIM_SETS := 1_s4
COSIM_VVPS := $(foreach set,$(COSIM_SETS),build/logic/gpf_logic_cosim_i$(set).vvp)

# testbench parameter sets, as INJECTIONS_sSETTLE
TB_SETS    := 1_s4 3_s4 4_s1 2_s0 64_s256 127_s256
TB_VVPS    := $(foreach set,$(TB_SETS),build/logic/gpf_logic_tb_i$(set).vvp)

.PHONY: all logic venv layout plot-layout test test-python test-logic logic-bench channel-model spread leakage clearing comparator crossings crossings-schematic flow model agreement plots signoff check pending clean

all: logic venv layout build/plots/case1_tt.png

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------

logic: $(COSIM_VVPS)

build/logic:
	mkdir -p $@

# -P sets the wrapper's parameters, one image per set
build/logic/gpf_logic_cosim_i%.vvp: $(RTL) $(WRAPPER) | build/logic
	$(IVERILOG) -g2012 -Wall -s gpf_logic_cosim \
	  -Pgpf_logic_cosim.INJECTIONS=$(word 1,$(subst _s, ,$*)) \
	  -Pgpf_logic_cosim.SETTLE=$(word 2,$(subst _s, ,$*)) \
	  -o $@ $(RTL) $(WRAPPER)

build/logic/gpf_logic_tb_i%.vvp: $(RTL) $(LOGIC_TB) | build/logic
	$(IVERILOG) -g2012 -Wall -s gpf_logic_tb \
	  -Pgpf_logic_tb.INJECTIONS=$(word 1,$(subst _s, ,$*)) \
	  -Pgpf_logic_tb.SETTLE=$(word 2,$(subst _s, ,$*)) \
	  -o $@ $(RTL) $(LOGIC_TB)

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

layout: $(CORE_GDS)

# KLAYOUT_PATH must be set on the same line, or the kit's PCells are missing
$(CORE_GDS): layout/gpf_core.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KIT_LAYOUT) $(KLAYOUT) -zz -rd output=$@ -r layout/gpf_core.py

# the committed picture, renewed by hand after a change of the drawing
plot-layout: $(CORE_GDS)
	KLAYOUT_PATH=$(KIT_LAYOUT) $(KLAYOUT) -zz -rd gds=$(CORE_GDS) -rd png=doc/plots/gpf_core_layout.png \
	  -r tools/plot_layout.py

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

# The package is installed, not linked, so a planted fault's copy of build/
# imports its own copy.
$(VENV)/.done: pyproject.toml $(wildcard src/geopixelfront/*.py)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Case 1 on the channel at typical
# ----------------------------------------------------------------------------

build/plots/case1_tt.png: logic venv $(wildcard blocks/*.sp) benches/hits.sp
	mkdir -p build/plots
	$(SIGNOFF) sim $(CONFIG) hits --corner tt --out build/case1
	$(VPY) tools/plot_case1.py build/case1/spec/hits/tt $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: test-python test-logic

test-python: venv
	$(VPY) -m pytest -q

test-logic: $(TB_VVPS)
	@status=0; for image in $(TB_VVPS); do $(VVP) -n $$image || status=1; done; exit $$status

# trim search on the channel model and the reset test, as signoff runs them
logic-bench: venv
	$(VPY) benches/logic_bench.py

# the channel model include of the logic bench, from the model's parameters at tt
MODEL_JSON ?= tests/cases/model_tt.json

channel-model: venv
	$(VPY) tools/logic_channel_model.py $(MODEL_JSON)

# block runs outside CI, schematic core
BLOCKS  := benches/blocks.toml
CORNERS := tt ss_cold ff_hot

# static threshold of 32 fixed-seed mismatch samples at each corner, outside CI
spread: venv
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(BLOCKS) offset --corner $$corner --samples 32 -j 2 --out build/blocks/offset_$$corner || exit 1; \
	done

# threshold at 0.5, 1 and 1.5 nA of sensor current after the trim at 1 nA,
# outside CI. The bisection starts 9 us after the step for the feedback to settle.
# signoff sim exits non-zero because the threshold row misses away from 1 nA,
# so the table fails instead when a run gave no threshold.
LEAKAGE    := -5e-10,0,5e-10

leakage: logic venv layout
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) calibration --corner $$corner --at leak_extra=$(LEAKAGE) --at t_search=22u --samples 0 -j 3 \
	    --out build/leakage/$$corner || true; \
	done
	$(VPY) benches/leakage_table.py build/leakage tt ss_cold ff_hot

# clearing charge by bisection to 500 e from 4000 e, and 16,000 e with gaps of 2 to 6 crossings, at each corner, outside CI
clearing: logic venv
	$(VPY) benches/clearing_search.py search --out build/clearing
	$(VPY) benches/clearing_search.py gaps --out build/clearing

# comparator delay for a 500 e step, and its offset and supply current over
# 32 fixed-seed mismatch samples, at each corner, outside CI
comparator: venv
	$(SIGNOFF) sim $(BLOCKS) comparator_step --corner $(subst $(space),$(comma),$(CORNERS)) -j 2 --out build/blocks/comparator_step
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(BLOCKS) comparator_dc --corner $$corner --samples 32 -j 2 --out build/blocks/comparator_dc_$$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Crossings of the corner ranges, outside CI
# ----------------------------------------------------------------------------

CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ff_hot_low_wcs ff_hot_low_bcs ff_hot_wcs ss_cold_bcs ss_hot_wcs ff_cold_wcs
CROSSING_BENCHES := noise hits startup stability comparator_ramp comparator_step comparator_dc
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)/$(corner).log))
stability_AT     := --at cdet=5e-14

# signoff judges each run and exits non-zero on a miss. Every run is made
# even when one fails, signoff's tables are gathered into one, and then
# either failure fails the target.
crossings: logic venv layout
	rm -rf build/crossings
	@runs=0; $(MAKE) -k -j2 $(CROSSING_RUNS) || runs=1; \
	$(VPY) benches/crossings_table.py build/crossings --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) \
	  || runs=1; \
	exit $$runs

# ENC at the crossings with the schematic core, for the margin before layout
crossings-schematic: logic venv
	$(SIGNOFF) sim $(CROSSINGS) noise --schematic --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) -j 2 \
	  --out build/crossings_schematic

build/crossings/%.log:
	mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSINGS) $(*D) -j 1 --corner $(*F) $($(*D)_AT) --out build/crossings/$* > $@.part 2>&1 \
	  || { cat $@.part; exit 1; }
	mv $@.part $@

# ----------------------------------------------------------------------------
# Logic through the stock flow
# ----------------------------------------------------------------------------

# the same run as the bench flow of signoff/geopixelfront.toml
flow: venv
	$(VPY) flow/run.py

# ----------------------------------------------------------------------------
# Channel model, agreement and the datasheet's plots
# ----------------------------------------------------------------------------

# the model's 32 fixed-seed mismatch samples and its nominal run at tt
model: venv layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 4 --out build/model

agreement: venv layout
	$(SIGNOFF) sim $(CONFIG) agreement --corner tt --out build/agreement

# plots of the model from the run folders of a sign-off run, renewed by hand
SPEC_RUN ?= build/signoff/geopixelfront/spec

plots: venv
	$(VPY) tools/plot_model.py $(SPEC_RUN) doc/plots

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: logic venv layout
	@status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CORE) || status=1; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: logic venv test signoff pending

clean:
	rm -rf build
