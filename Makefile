CONFIG := signoff/giamix.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build layout impedance test signoff bench dev plots clean

all: build

# BUILD
build: build/sim/selftest_cosim.vvp build/python.stamp layout

build/python.stamp: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk
	touch $@

build/sim/selftest_cosim.vvp: benches/selftest_cosim.sv rtl/sequencer.sv
	mkdir -p build/sim
	iverilog -g2012 -o $@ $^

# LAYOUT
# The drawn core is rebuilt from its script every time; GDS is never committed.
layout: build/python.stamp
	$(PYTHON) layout/draw.py build/gds

# MAIN JOB
impedance: build
	signoff sim $(CONFIG) impedance --corner $(CORNER)

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: build
	signoff run $(CONFIG)

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

dev:
	signoff sim benches/dev.toml $(BENCH) --corner $(CORNER)

# The spectrum is drawn from the impedance run at tt of the last whole signoff run.
plots: build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	PYTHONPATH=. $(PYTHON) tools/plot_spectrum.py build/signoff/giamix/spec/impedance/tt \
		--label "impedance bench, tt, schematic, signoff run" --out doc/figures/impedance_spectrum.png

clean:
	rm -rf build
