# Control logic: lint, the logic and reset benches around the model, synthesis check and the d_cosim image

TOP   := quadclk_ctl
SRC   := $(abspath $(wildcard *.sv))
BUILD := $(abspath ../build/rtl)
COSIM := $(abspath ../benches/loop_cosim.sv)

.PHONY: all lint sim synth cosim clean

all: lint sim synth cosim

lint:
	verilator --lint-only -Wall --top-module $(TOP) $(SRC)

sim: | $(BUILD)
	cd .. && SIGNOFF_DIR=$(BUILD)/logic python3 -m harness.logic logic
	cd .. && SIGNOFF_DIR=$(BUILD)/reset python3 -m harness.logic reset

# abc stalls when TMPDIR is long
synth: | $(BUILD)
	cd $(BUILD) && TMPDIR=/tmp yosys -q -l synth.log -p "read_slang $(SRC); synth -top $(TOP); stat"

# loop_cosim.vvp goes beside the deck that runs it (sim_args=["loop_cosim.vvp"])
cosim: $(BUILD)/loop_cosim.vvp

$(BUILD)/loop_cosim.vvp: $(COSIM) $(SRC) | $(BUILD)
	iverilog -g2012 -s loop_cosim -o $@ $(SRC) $(COSIM)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
