CONFIG := signoff/giamix.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build model model-params layout impedance test signoff bench dev flow crossings overload tone halfstep plots datasheet-plots clean

all: build

# BUILD
build: build/sim/selftest_cosim.vvp build/python.stamp build/model/giamix_model layout

build/python.stamp: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk
	touch $@

build/sim/selftest_cosim.vvp: benches/selftest_cosim.sv rtl/sequencer.sv
	mkdir -p build/sim
	iverilog -g2012 -o $@ $^

# MODEL
MODEL_SOURCES := model/param_file.sv rtl/sequencer.sv model/giamix_model.sv model/model_run.sv

model: build/model/giamix_model

build/model/giamix_model: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary -O3 --top-module model_run -Wno-fatal -Mdir build/model/obj \
		-CFLAGS -O2 -MAKEFLAGS OPT_FAST=-O2 -o giamix_model $(MODEL_SOURCES)
	cp build/model/obj/giamix_model $@

# The block parameters at tt that the model's tests read are written by the model bench's own
# characterisation, on the extracted core.
model-params: build
	signoff sim $(CONFIG) model --corner tt --out build/signoff/model_params
	cp build/signoff/model_params/spec/model/tt/blocks.params tests/cases/model_tt.params

# LAYOUT
# The drawn core is rebuilt from its scripts whenever one of them changes; GDS is never committed.
GDS := build/gds/tia_opamp.gds build/gds/tia_feedback.gds build/gds/mixer.gds

layout: $(GDS)

$(GDS) &: layout/draw.py layout/devices.py layout/mixer.py layout/tia_feedback.py layout/tia_opamp.py build/python.stamp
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

# SEQUENCER FLOW
flow:
	flow/sequencer/run.sh build/flow

# OUTSIDE CI
# Results of these runs are recorded in doc/crossings.rst and doc/long_runs.rst.
crossings: build
	$(PYTHON) tools/run_crossings.py --out build/crossings

overload: build
	signoff sim $(CONFIG) impedance --corner ss_cold --at dc_offset=0.22 --out build/signoff/overload_positive
	signoff sim $(CONFIG) impedance --corner ss_cold --at dc_offset=-0.22 --out build/signoff/overload_negative

tone: build
	signoff sim benches/dev.toml tone --corner tt --out build/signoff/tone_tt
	signoff sim benches/dev.toml tone --corner ff_hot --out build/signoff/tone_ff_hot

# Step check at ss_cold: the impedance stimulus as the deck stands and with about half its step
# through the regeneration and the DAC edges from clock 100, compared clock by clock.
STEP_RUNS := build/signoff/halfstep/spec/halfstep
halfstep: build
	signoff sim benches/timestep.toml halfstep --corner ss_cold --at refine=0,1 --out build/signoff/halfstep
	$(PYTHON) -m giamix.halfstep $(STEP_RUNS)/ss_cold_refine_0.0/halfstep.txt \
		$(STEP_RUNS)/ss_cold_refine_1.0/halfstep.txt --first 100 --vdd 1.62

# The datasheet's plots are drawn from the last whole signoff run: the model runs take the
# parameters that its model bench wrote at each corner.
RUN := build/signoff/giamix/spec
datasheet-plots: build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	for corner in tt ss_cold ff_hot; do \
		$(PYTHON) tools/model_runs.py $(RUN)/model/$$corner/model.params --out build/model_runs/$$corner || exit 1; \
	done
	$(PYTHON) tools/plot_datasheet.py sndr_levels build/model_runs --out doc/figures/sndr_levels.png \
		--label "model: tools/model_runs.py with the parameters of each corner's model bench, TIA noise from .noise, seed 1"
	$(PYTHON) tools/plot_datasheet.py z_error build/model_runs --out doc/figures/z_error.png \
		--label "model: tools/model_runs.py, resistive samples, 10 mV squares (2 uA peak below 5 kOhm), gains of the same parameters, seed 1"
	$(PYTHON) tools/plot_datasheet.py selftest_spread $(RUN)/selftest_mismatch --out doc/figures/selftest_mismatch.png \
		--label "model: selftest_mismatch bench of a whole signoff run, 30 samples a corner, lo high and lo low"
	$(PYTHON) tools/plot_datasheet.py tia_loop $(RUN)/tia_loop/tt_rs_1000 $(RUN)/tia_loop/ss_cold_rs_1000 \
		$(RUN)/tia_loop/ff_hot_rs_1000 --out doc/figures/tia_loop.png \
		--label "extracted tia_opamp and tia_feedback: tia_loop bench of a whole signoff run, Rs 1 kOhm, Cdl 180 pF, Rct 100 kOhm, zero current"

# The spectrum is drawn from the impedance run at tt of the last whole signoff run.
plots: build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	PYTHONPATH=. $(PYTHON) tools/plot_spectrum.py build/signoff/giamix/spec/impedance/tt \
		--label "impedance bench, tt, extracted core, signoff run" --out doc/figures/impedance_spectrum.png

clean:
	rm -rf build
