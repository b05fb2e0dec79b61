# burin build and checks

PYTHON ?= python3
BUILD  := build

.PHONY: all setup pending rtl test signoff check demo whole clean

all: rtl

# Python packages the scripts import; every tool else comes with the machine image
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# the controller as XSPICE gates for the transistor benches, and a synthesis check
rtl: $(BUILD)/rtl/burin_ctrl_gates.spice $(BUILD)/rtl/burin_ctrl_synth.log

$(BUILD)/rtl/burin_ctrl_gates.spice: rtl/burin_ctrl.sv tools/ctrl_xspice.py
	mkdir -p $(dir $@)
	$(PYTHON) tools/ctrl_xspice.py rtl/burin_ctrl.sv $@

# Yosys's ABC can hang with a long TMPDIR, so it gets /tmp.
$(BUILD)/rtl/burin_ctrl_synth.log: rtl/burin_ctrl.sv
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l $@.part -p "read_slang $<; synth -top burin_ctrl; check -assert"
	mv $@.part $@

test: rtl
	$(PYTHON) -m pytest -q tests

# signoff prints its verdict last; SIGNOFF FAIL exits non-zero
signoff: rtl
	signoff run signoff/burin.toml

# every open item, also those that signoff does not read (keys with no colon), printed before the checks
pending:
	@echo "== open items (signoff/pending)"
	@sed -e '/^#/d' -e '/^[[:space:]]*$$/d' signoff/pending

check: setup
	$(MAKE) pending
	$(MAKE) rtl
	$(MAKE) test
	$(MAKE) signoff

# whole circuit at tt tracking a step of VOC,FBR, and its plot
TRACK_RUN := $(BUILD)/signoff/whole.sim.track/spec/track/tt
# The plot is drawn from whatever the run wrote, and the target still fails when the run did.
demo: setup rtl
	signoff sim benches/whole.toml track --corner tt; status=$$?; \
	mkdir -p $(BUILD)/demo; \
	$(PYTHON) tools/plot_track.py $(TRACK_RUN)/track.txt $(BUILD)/demo/track_tt.png; \
	exit $$status

# long whole-circuit runs, outside CI: regulation at every corner, control power at typical, and the
# sampling chain's mismatch row
whole: setup rtl
	signoff sim benches/whole.toml system; s1=$$?; \
	signoff sim benches/whole.toml power; s2=$$?; \
	signoff sim benches/whole.toml sample_chain; s3=$$?; \
	test $$s1 -eq 0 -a $$s2 -eq 0 -a $$s3 -eq 0

clean:
	rm -rf $(BUILD)

# controller testbench in Icarus (the ctrl bench of signoff/burin.toml)
.PHONY: ctrl-bench
ctrl-bench: $(BUILD)/tb/burin_ctrl_tb.vvp
	vvp -n $<

$(BUILD)/tb/burin_ctrl_tb.vvp: tb/burin_ctrl_tb.sv benches/burin_ctrl_sim.sv rtl/burin_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s burin_ctrl_tb -o $@ $^
