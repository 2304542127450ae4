PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/camtide.toml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all rtl test pytest signoff pulse fine-step clean

all: rtl

rtl: build/seq_cosim.vvp

build/seq_cosim.vvp: rtl/seq.sv benches/seq_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

pulse: rtl
	$(SIGNOFF) sim $(CONFIG) pulse_hi --corner tt --samples 0
	$(PYTHON) scripts/plot_pulse.py build/signoff/camtide.sim.pulse_hi/spec/pulse_hi/tt/pulse.txt doc/pulse_tt.png

clean:
	rm -rf build

fine-step: rtl
	$(SIGNOFF) sim $(CONFIG) pulse_hi_fine --corner tt --samples 0
