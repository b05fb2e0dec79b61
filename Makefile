# burin build and checks

PYTHON ?= python3
BUILD  := build

.PHONY: all setup rtl test signoff check demo clean

all: rtl

# Python packages the scripts import; every tool else comes with the machine image
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

rtl: $(BUILD)/rtl/burin_ctrl.vvp

$(BUILD)/rtl/burin_ctrl.vvp: rtl/burin_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

test: rtl
	$(PYTHON) -m pytest -q tests

# signoff prints its verdict last; SIGNOFF FAIL exits non-zero
signoff: rtl
	signoff run signoff/burin.toml

check: setup
	$(MAKE) rtl
	$(MAKE) test
	$(MAKE) signoff

# whole circuit at tt tracking a step of VOC,FBR, and its plot
TRACK_RUN := $(BUILD)/signoff/burin.sim.track/spec/track/tt
# The plot is drawn from whatever the run wrote, and the target still fails when the run did.
demo: setup rtl
	signoff sim signoff/burin.toml track --corner tt; status=$$?; \
	mkdir -p $(BUILD)/demo; \
	$(PYTHON) tools/plot_track.py $(TRACK_RUN)/track.txt $(BUILD)/demo/track_tt.png; \
	exit $$status

clean:
	rm -rf $(BUILD)

# controller testbench in Icarus (the ctrl bench of signoff/burin.toml)
.PHONY: ctrl-bench
ctrl-bench: $(BUILD)/tb/burin_ctrl_tb.vvp
	vvp -n $<

$(BUILD)/tb/burin_ctrl_tb.vvp: tb/burin_ctrl_tb.sv rtl/burin_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^
