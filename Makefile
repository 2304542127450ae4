PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/camtide.toml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all rtl model model-curve test pytest signoff signoff-core pulse fine-step crossings crossings-record clean layout layout-png

all: rtl model

rtl: build/seq_cosim.vvp

build/seq_cosim.vvp: rtl/seq.sv benches/seq_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# MODEL
model: build/camtide.osdi

build/camtide.osdi: model/camtide.va
	@mkdir -p build
	openvaf $< -o $@

# doc/double_layer.png is committed; it is drawn from the model bench's 1000-pulse runs of a
# sign-off run at the five corners.
RUN ?= build/signoff/camtide
model-curve:
	$(PYTHON) scripts/plot_model.py $(RUN) doc/double_layer.png

# Stages of the CI, in order, each with its wall time.
STAGES := rtl model layout pytest signoff signoff-core

test:
	@for stage in $(STAGES); do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "--- stage $$stage took $$(( $$(date +%s) - start )) s"; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl model layout
	$(SIGNOFF) run $(CONFIG)

pulse: rtl layout
	$(SIGNOFF) sim $(CONFIG) pulse_hi --corner tt --samples 0
	$(PYTHON) scripts/plot_pulse.py build/signoff/camtide.sim.pulse_hi/spec/pulse_hi/tt/pulse.txt doc/pulse_tt.png

clean:
	rm -rf build

fine-step: rtl layout
	$(SIGNOFF) sim $(CONFIG) pulse_hi_fine --corner tt --samples 0

# LAYOUT
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py $@

signoff-core: layout
	$(SIGNOFF) run signoff/core.toml

# doc/core_layout.png is committed; layout/picture.py writes it from the GDS.
layout-png: build/gds/core.gds
	klayout -zz -r layout/picture.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png

# CROSSINGS
# Each block testbench at the crossings of slow and fast MOS with the supply, temperature and
# passive corners that the locked corners leave out. Outside CI; doc/crossings.txt is the
# committed record that these targets write, failures included.
BLOCKS := cgm_ref lvl_shift vddl_det idac sink hbridge discharge onset
CROSSINGS := ss_cold_3v0 ff_hot_3v0 ss_bcs_hot_3v0 ff_wcs_cold_3v6
CROSSING_BENCHES := $(BLOCKS) pulse_hi

crossings: rtl layout
	{ $(SIGNOFF) sim benches/blocks/crossings.toml $(CROSSING_BENCHES) -j 4 --samples 0 --out build/signoff/crossings 2>&1; \
	  echo "signoff sim exit status $$?"; } > build/crossings.log
	$(MAKE) --no-print-directory crossings-record

crossings-record:
	{ echo "Block testbenches at the crossings, written by make crossings on $$(date -u +%Y-%m-%d)."; \
	  echo "Configuration benches/blocks/crossings.toml: schematic blocks, and pulse_hi on the whole circuit with the extracted core."; echo; \
	  echo "SUMMARY BY SIGNOFF SIM"; cat build/crossings.log; \
	  for block in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	    echo; echo "FIGURES OF $$block AT $$corner"; \
	    run=build/signoff/crossings/spec/$$block/$$corner; \
	    if [ -f $$run/run.log ]; then cat $$run/run.log $$(ls $$run/post.log 2>/dev/null) \
	      | grep -E "^[a-z_0-9]+ += " | awk '{print $$1, "=", $$3}'; else echo "no run log"; fi; \
	  done; done; } > doc/crossings.txt

# SEQUENCER FLOW
# rtl/seq.sv through the stock OpenROAD flow into build/flow, with its three figures.
.PHONY: flow
flow:
	flow/run.sh
