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

comma      := ,
space      := $(empty) $(empty)

RTL        := rtl/gpf_logic.sv
WRAPPER    := benches/gpf_logic_cosim.sv
LOGIC_TB   := tests/logic/gpf_logic_tb.sv

# d_cosim images used by the transistor benches, as INJECTIONS_sSETTLE
COSIM_SETS := 1_s4
COSIM_VVPS := $(foreach set,$(COSIM_SETS),build/logic/gpf_logic_cosim_i$(set).vvp)

# testbench parameter sets, as INJECTIONS_sSETTLE
TB_SETS    := 1_s4 3_s4 4_s1 2_s0 64_s256
TB_VVPS    := $(foreach set,$(TB_SETS),build/logic/gpf_logic_tb_i$(set).vvp)

.PHONY: all logic venv test test-python test-logic test-blocks spread comparator crossings signoff check pending clean

all: logic venv build/plots/case1_tt.png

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
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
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

test: test-python test-logic test-blocks

test-python: venv
	$(VPY) -m pytest -q tests

test-logic: $(TB_VVPS)
	@status=0; for image in $(TB_VVPS); do $(VVP) -n $$image || status=1; done; exit $$status

# comparator on a falling ramp at each corner, and the trim sign (code 16 above code 15)
BLOCKS       := tests/blocks/blocks.toml
JUDGE        := $(VPY) -m geopixelfront.judge
CORNERS      := tt ss_cold ff_hot
RECOVERY_MAX := 25
DELAY_MAX    := 10

# The ramp check fails when its stimulus misses 0.3 mV/ns by more than 10 %.
test-blocks: venv
	$(SIGNOFF) sim $(BLOCKS) comparator_ramp --corner $(subst $(space),$(comma),$(CORNERS)) -j 2 --out build/blocks/comparator_ramp
	@status=0; for corner in $(CORNERS); do \
	  log=build/blocks/comparator_ramp/spec/comparator_ramp/$$corner/run.log; \
	  PYTHONPATH=src $(JUDGE) $$log recovery_ns max $(RECOVERY_MAX) || status=1; \
	  PYTHONPATH=src $(JUDGE) $$log slope_mv_per_ns min -0.33 || status=1; \
	  PYTHONPATH=src $(JUDGE) $$log slope_mv_per_ns max -0.27 || status=1; \
	done; exit $$status
	$(SIGNOFF) sim $(BLOCKS) trim_sign --corner tt --out build/blocks/trim_sign
	PYTHONPATH=src $(JUDGE) build/blocks/trim_sign/spec/trim_sign/tt/run.log step16_e min 0

# static threshold of 32 fixed-seed mismatch samples at each corner, outside CI
spread: venv
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(BLOCKS) offset --corner $$corner --samples 32 -j 2 --out build/blocks/offset_$$corner || exit 1; \
	done

# comparator delay for a 500 e step, and its offset and supply current over
# 32 fixed-seed mismatch samples, at each corner, outside CI
comparator: venv
	$(SIGNOFF) sim $(BLOCKS) comparator_step --corner $(subst $(space),$(comma),$(CORNERS)) -j 2 --out build/blocks/comparator_step
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(BLOCKS) comparator_dc --corner $$corner --samples 32 -j 2 --out build/blocks/comparator_dc_$$corner || exit 1; \
	done
	@status=0; for corner in $(CORNERS); do \
	  PYTHONPATH=src $(JUDGE) build/blocks/comparator_step/spec/comparator_step/$$corner/run.log delay_ns max $(DELAY_MAX) || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Crossings of the corner ranges, outside CI
# ----------------------------------------------------------------------------

CROSSINGS        := tests/crossings/crossings.toml
CROSSING_CORNERS := ff_hot_low_wcs ff_hot_low_bcs ff_hot_wcs ss_cold_bcs ss_hot_wcs ff_cold_wcs
CROSSING_BENCHES := noise hits startup stability comparator_ramp comparator_step comparator_dc
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)/$(corner).log))
stability_AT     := --at cdet=5e-14

# Every run is made even when one fails, the table is written, and then
# either failure fails the target.
crossings: logic venv
	rm -rf build/crossings
	@runs=0; $(MAKE) -k -j2 $(CROSSING_RUNS) || runs=1; \
	$(VPY) tools/crossings_table.py $(CROSSINGS) build/crossings --limits signoff/geopixelfront.limits.toml \
	  --max comparator_ramp.recovery_ns=$(RECOVERY_MAX) --max comparator_step.delay_ns=$(DELAY_MAX) || runs=1; \
	exit $$runs

build/crossings/%.log:
	mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSINGS) $(*D) -j 1 --corner $(*F) $($(*D)_AT) --out build/crossings/$* > $@.part 2>&1 \
	  || { cat $@.part; exit 1; }
	mv $@.part $@

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: logic venv
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: logic venv test signoff pending

clean:
	rm -rf build
