# ----------------------------------------------------------------------------
# Makefile  reset test of the logic in Icarus
# ----------------------------------------------------------------------------

ROOT    = ../..
BUILD  ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(ROOT)/build/reset)
VVP     = $(BUILD)/reset_tb.vvp
LOG     = $(BUILD)/reset_tb.log

.PHONY: run clean

# A run that stops before its figure line fails, whatever the exit status of vvp.
run:
	@mkdir -p $(BUILD)
	@iverilog -g2012 -o $(VVP) reset_tb.sv $(ROOT)/rtl/weldclk_ctrl.sv
	@vvp -n $(VVP) > $(LOG); status=$$?; cat $(LOG); \
	 test $$status -eq 0 && grep -q '^unknown_outputs = [0-9][0-9]*$$' $(LOG)

clean:
	rm -rf $(BUILD)
