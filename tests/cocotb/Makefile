# ----------------------------------------------------------------------------
# Makefile  cocotb loop bench of the tracking logic
# ----------------------------------------------------------------------------

ROOT    = ../..
PYTHON ?= $(ROOT)/build/venv/bin/python
BUILD  ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(ROOT)/build/cocotb)
LOG     = $(BUILD)/loop_cases.log

.PHONY: run clean

# Only the figure lines go to stdout. A run that stops before them fails,
# whatever the exit status of the runner.
run:
	@mkdir -p $(BUILD)
	@SIGNOFF_DIR=$(abspath $(BUILD)) $(PYTHON) run.py > $(LOG) 2>&1; status=$$?; \
	 grep -E '^(failures|missed_checks|cases|search_peak) = [0-9.]+$$' $(LOG); \
	 if test $$status -ne 0 || ! grep -q '^failures = [0-9]*$$' $(LOG) || \
	    ! grep -q '^cases = [0-9]*$$' $(LOG); then \
	     tail -40 $(LOG) >&2; exit 1; fi

clean:
	rm -rf $(BUILD)
