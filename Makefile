PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/camtide.toml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all rtl model model-curve test pytest signoff signoff-core newton pulse fine-step crossings crossings-record codes codes-record clean layout layout-png extracted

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
STAGES := rtl model layout extracted pytest signoff signoff-core newton

test:
	@for stage in $(STAGES); do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "--- stage $$stage took $$(( $$(date +%s) - start )) s"; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl model layout extracted
	$(SIGNOFF) run $(CONFIG)

pulse: rtl layout extracted
	$(SIGNOFF) sim $(CONFIG) pulse_hi --corner tt --samples 0
	$(PYTHON) scripts/plot_pulse.py build/signoff/camtide.sim.pulse_hi/spec/pulse_hi/tt/pulse.txt doc/pulse_tt.png

clean:
	rm -rf build

fine-step: rtl layout extracted
	$(SIGNOFF) sim $(CONFIG) pulse_hi_fine --corner tt --samples 0

# LAYOUT
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py $@

# The netlist that both configurations simulate for the drawn core: Magic's extraction (the
# netlist that the lvs check matches), with each device's fingers as one instance of m fingers
# and the shorted dummies dropped. Both configurations name this target's output as the core's
# netlist, and `signoff extract` then writes the named netlist back, so Magic's own extraction
# runs from a copy of signoff/core.toml without that key, written into build/extracted.
extracted: build/extracted/core_reduced.spice

build/extracted/core_reduced.spice: build/gds/core.gds scripts/reduce_extracted.py signoff/core.toml
	mkdir -p build/extracted
	sed '/^extracted = /d' signoff/core.toml > build/extracted/magic_core.toml
	$(SIGNOFF) extract build/extracted/magic_core.toml core
	$(PYTHON) scripts/reduce_extracted.py build/extracted/core.spice $@

signoff-core: layout extracted
	$(SIGNOFF) run signoff/core.toml

# Newton iterations of every ngspice run of both sign-off runs, each also weighted by its MOS
# count; a run without its count fails.
newton:
	$(PYTHON) scripts/newton_sum.py build/signoff/camtide build/signoff/core --runs build/newton_runs.txt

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

crossings: rtl layout extracted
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

# CODES
# One pulse at each code in both ranges at tt and the two extremes of full scale, about thirty
# whole-circuit pulses. Outside CI; doc/codes.txt is the committed record that these targets
# write, failures included. CODES and CODE_CORNERS narrow the sweep.
CODES ?= 1,2,3,5,10
CODE_CORNERS ?= tt,ss_cold,ff_hot
CODE_BENCHES ?= pulse_code_lo pulse_code_hi
CODE_RUN ?= build/signoff/codes

codes: rtl layout extracted
	@mkdir -p build
	{ $(SIGNOFF) sim $(CONFIG) $(CODE_BENCHES) --corner $(CODE_CORNERS) --at code=$(CODES) --samples 0 -j 4 --out $(CODE_RUN) 2>&1; \
	  echo "signoff sim exit status $$?"; } > build/codes.log
	$(MAKE) --no-print-directory codes-record

codes-record:
	$(PYTHON) scripts/code_record.py $(CODE_RUN) --benches $(CODE_BENCHES) \
	  --corners $(CODE_CORNERS) --codes $(CODES) --log build/codes.log > doc/codes.txt

# SEQUENCER FLOW
# rtl/seq.sv through the stock OpenROAD flow into build/flow, with its three figures.
.PHONY: flow
flow:
	flow/run.sh

# DATASHEET CURVES
# doc/dac_transfer.png, doc/onsets.png and doc/fullscale_corners.png are committed and
# generated by these targets. RUN is a sign-off run of signoff/camtide.toml, with the
# fullscale_hi runs at 3.0 V beside the five corners.
DAC_RUN := build/signoff/core.sim.dac_transfer
DAC_SAMPLES_RUN := build/signoff/core.sim.dac_samples

.PHONY: dac-curve curves

dac-curve: layout extracted
	$(SIGNOFF) sim signoff/core.toml dac_transfer --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(DAC_RUN)
	$(SIGNOFF) sim signoff/core.toml dac_transfer --corner tt --samples 16 -j 2 --out $(DAC_SAMPLES_RUN)
	$(PYTHON) scripts/plot_dac.py $(DAC_RUN) doc/dac_transfer.png --samples $(DAC_SAMPLES_RUN) --count 16

curves:
	$(PYTHON) scripts/plot_onsets.py $(RUN) doc/onsets.png
	$(PYTHON) scripts/plot_fullscale.py $(RUN) doc/fullscale_corners.png
