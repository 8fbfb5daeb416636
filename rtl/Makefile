# ----------------------------------------------------------------------------
# Makefile  lint and self-check of the tracking logic
# ----------------------------------------------------------------------------

SOURCES   = weldclk_ctrl.sv
TOP       = weldclk_ctrl
BUILD     = ../build/rtl
TESTBENCH = ../tests/rtl/weldclk_ctrl_tb.sv

.PHONY: build lint test cocotb clean

build: $(BUILD)/weldclk_ctrl_tb.vvp

lint:
	verilator --lint-only -Wall $(SOURCES)
	yosys -q -p "read_slang $(SOURCES); synth -top $(TOP)"

test: $(BUILD)/weldclk_ctrl_tb.vvp
	vvp -n $<

cocotb:
	$(MAKE) -C ../tests/cocotb

$(BUILD)/weldclk_ctrl_tb.vvp: $(TESTBENCH) $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

clean:
	rm -rf $(BUILD)
