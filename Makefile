# ----------------------------------------------------------------------------
# Makefile  build, benches and tests of the clock multiplier
# ----------------------------------------------------------------------------

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/weldclk.toml
CORNER   ?= tt

.PHONY: all build lint reset pytest signoff test loop loop-full ring bench clean

all: build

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

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: build pytest signoff

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

loop-full:
	$(SIGNOFF) sim $(CONFIG) loopfull --corner tt

ring:
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
