# Builds what the benches need and runs the tests.

PYTHON ?= python3
BUILD := build

.PHONY: all cosim stimuli test convert stair powerup cost clean

all: cosim

cosim: $(BUILD)/cosim/adc_ctrl.vvp

$(BUILD)/cosim/adc_ctrl.vvp: rtl/adc_ctrl.sv benches/cosim/adc_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/cosim/adc_ctrl_cosim.sv rtl/adc_ctrl.sv

stimuli:
	$(PYTHON) -m suwfold.stimulus

test:
	$(PYTHON) -m pytest -q tests

convert: cosim
	signoff sim signoff/adc.toml convert --corner tt

clean:
	rm -rf $(BUILD)

# Calibration and both staircases at one corner, two mismatch samples
CORNER ?= tt
stair: cosim
	signoff sim signoff/adc.toml stair --corner $(CORNER)

# Supply ramp and calibration at the published reset wait, slow and cold (about 1.5 h)
powerup: cosim
	signoff sim runs/longruns.toml powerup --corner ss_cold --samples 0

# CPU seconds a simulated microsecond at tt: fast mode, the wait after SPEED falls, slow mode
cost: cosim
	signoff sim runs/longruns.toml cost --corner tt --samples 0
