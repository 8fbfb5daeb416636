# ----------------------------------------------------------------------------
# Makefile  build, benches and tests of the clock multiplier
# ----------------------------------------------------------------------------

SIGNOFF  ?= signoff
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CONFIG   := signoff/weldclk.toml
CORNER   ?= tt

# Bench scripts run as python3 under signoff, so the environment leads the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build lint reset pytest signoff test loop loop-full loop-half ring bench crossings plots clean

all: build

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: lint
	$(MAKE) -C rtl test
	$(MAKE) -C rtl build

lint:
	$(MAKE) -C rtl lint

reset:
	$(MAKE) -C benches/reset

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/.installed
	$(SIGNOFF) run $(CONFIG)

test: build pytest signoff

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

loop: $(VENV)/.installed
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

loop-full: $(VENV)/.installed
	$(SIGNOFF) sim $(CONFIG) loopfull --corner tt

loop-half: $(VENV)/.installed
	$(SIGNOFF) sim $(CONFIG) loophalf --corner $(CORNER)

ring: $(VENV)/.installed
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)

bench: $(VENV)/.installed
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

crossings: $(VENV)/.installed
	$(SIGNOFF) sim benches/crossings.toml bias --corner ss_cold,ff_hot_low,ss_fastrc,ff_slowrc
	$(SIGNOFF) sim benches/crossings.toml detector --corner ss_cold,ff_hot_low,ss_fastrc,ff_slowrc --samples 0
	$(SIGNOFF) sim benches/crossings.toml ring --corner ss_cold,ff_hot_low,ss_fastrc,ff_slowrc
	$(SIGNOFF) sim benches/crossings.toml header --corner ss_cold,ff_hot_low,ss_fastrc,ff_slowrc
	$(SIGNOFF) sim benches/crossings.toml dac --corner ss_cold,ff_hot_low,ss_fastrc,ff_slowrc --samples 0
	$(SIGNOFF) sim benches/crossings.toml pulse --corner ss_cold,ff_hot_low,ss_fastrc,ff_slowrc
	$(SIGNOFF) sim benches/crossings.toml divider --corner ss_cold,ff_hot_low,ss_fastrc,ff_slowrc
	$(SIGNOFF) sim benches/crossings.toml buffer --corner ss_cold,ff_hot_low,ss_fastrc,ff_slowrc

# Plots from the model bench folders of the last sign-off run; RUN names that run.
MODEL_RUNS ?= build/signoff/weldclk/spec/model
RUN        ?= the last sign-off run

plots: $(VENV)/.installed
	$(PYTHON) -m weldclk.plots $(MODEL_RUNS) --name "$(RUN)" --out doc/plots

clean:
	rm -rf build
