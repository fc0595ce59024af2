# dhasar

CONFIG := signoff/dhasar.toml
JOBS ?= $(shell nproc)
CORNER ?= typical
BUILD := build

.PHONY: all deps rtl test conversion pump offset model logic flow crossings mismatch delays layout layout-png plots signoff lock clean

all: rtl test layout signoff

# Install the Python packages that the project imports
deps:
	python3 -m pip install -q -r requirements.txt

# Compile the controller and its d_cosim wrapper
rtl: $(BUILD)/rtl/sar_control.vvp

$(BUILD)/rtl/sar_control.vvp: rtl/sar_control.sv benches/cosim/sar_control_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Run the project's own tests
test: deps rtl
	python3 -m pytest -q tests

# Run one bench at one corner while designing
conversion pump offset: deps rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/sim/$@ -j $(JOBS)

# Run the model bench at one corner on two mismatch seeds
model: deps rtl layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 2 --out $(BUILD)/sim/model -j $(JOBS)

# Run the logic bench and the reset test
logic: deps
	signoff sim $(CONFIG) logic --out $(BUILD)/sim/logic

# Run the controller through the OpenROAD flow and time, check and power it
flow:
	signoff sim $(CONFIG) flow --out $(BUILD)/sim/flow

# Run the phase driver's delay cells with their loads at one corner, outside CI
delays:
	signoff sim signoff/design/delay_cell.toml delay_cell --corner $(CORNER) --out $(BUILD)/sim/delay_$(CORNER) -j 1

# Run every block's shortest bench at each crossing of the ranges, outside CI
crossings: deps rtl layout
	python3 scripts/crossings.py --jobs $(JOBS)

# Run the whole circuit at typical on four mismatch seeds, outside CI
mismatch: deps rtl layout
	python3 scripts/mismatch.py --jobs 2

# Draw the DAC array into build/layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dac_array.py

# Redraw the layout picture in doc/
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

# Redraw the model and residue plots in doc/ from the sign-off runs
plots: deps
	python3 scripts/plots.py

# Sign off every configuration
signoff: layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# Compare the project's copy of the locked files
lock:
	signoff lock

clean:
	rm -rf $(BUILD)
