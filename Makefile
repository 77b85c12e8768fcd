# alpfold: benches, measurements and sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

JOBS ?= 3
SHELL := bash
LEVELS_FLAGS ?=

.PHONY: stage test setup measure-tests layout rules layout-png logic signoff pending levels lp-offset steady crossings mode-corners model tone-check plots clean

# main bench at tt, figures printed
stage: setup layout
	signoff sim signoff/alpfold.toml stage_step --corner tt

test: setup measure-tests layout rules logic signoff pending

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest klayout

measure-tests:
	$(PYTHON) -m pytest -q tests

# drawn OTA, from the kit's PCells
layout:
	$(LAYOUT_PYTHON) layout/alp_ota.py build/gds/alp_ota.gds

rules: layout
	$(PYTHON) layout/check_rules.py build/gds/alp_ota.gds

layout-png: layout
	$(PYTHON) layout/plot_layout.py build/gds/alp_ota.gds doc/alp_ota_layout.png

# the controller through the stock OpenROAD flow, and its gates as a SPICE subcircuit in build/logic
logic:
	logic/build.sh

# each configuration's wall time and the CPU time of all its runs, for the README's CI time
signoff: layout logic
	@for config in $(CONFIGS); do echo "== signoff run $$config"; \
	    TIMEFORMAT="== $$config: %R s wall, %U s user and %S s system CPU"; \
	    time signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

# the model bench alone: block runs, parameters, Icarus and Verilator, at tt
model: setup layout
	signoff sim signoff/alpfold.toml model --corner tt --out build/model

# long runs outside CI, JOBS simulations at a time
levels: setup layout
	$(PYTHON) benches/levels.py --jobs $(JOBS) $(LEVELS_FLAGS)

steady: setup layout
	$(PYTHON) benches/steady.py --jobs $(JOBS)

# each block's shortest bench at the crossings of the ranges, results in build/crossings
CROSSING_BENCHES := ota_open ota_swing clkgen tgate_ron stage_loop stage_step
crossings: setup layout
	signoff sim -j $(JOBS) crossings/alpfold_crossings.toml $(CROSSING_BENCHES) --corner slow_cold,slow_fast_passives,fast_slow_passives --out build/crossings/passives
	signoff sim -j $(JOBS) signoff/alpfold.toml $(CROSSING_BENCHES) --corner fast_hot --at vdd=1.08 --out build/crossings/fast_low

# the two mode changes at the four corners that CI leaves out, doc/notes/mode-controller.md
MODE_CORNERS := slow_hot,slow_cold,fast_cold,fast_hot
mode-corners: setup layout logic
	signoff sim -j $(JOBS) signoff/alpfold.toml mode_enter mode_leave --corner $(MODE_CORNERS) --out build/mode_corners

# offset of the low-power setting over 30 samples, doc/notes/lp-offset.md
lp-offset: setup layout
	signoff sim -j $(JOBS) benches/long.toml lp_stage_offset --corner tt --samples 30 --at temp=27 --out build/lp_offset/27C
	signoff sim -j $(JOBS) benches/long.toml lp_stage_offset --corner tt --samples 30 --at temp=125 --out build/lp_offset/125C

# short coherent tone on the transistor stage against the model, doc/model-harmonics.md
tone-check: setup layout
	signoff sim benches/long.toml tone_check --corner tt --out build/tone_check

# the datasheet's plots, doc/*.png, from the runs of make model and make test
MODEL_RUN := build/model/spec/model/tt
SIGNOFF_RUN := build/signoff/alpfold/spec
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py all --out doc --netlist extracted \
		--transistor $(MODEL_RUN)/stage_step --model $(MODEL_RUN)/icarus --tone $(MODEL_RUN)/icarus \
		--source-step "make model (signoff sim signoff/alpfold.toml model --corner tt)" \
		--source-model "make model (signoff sim signoff/alpfold.toml model --corner tt), Icarus" \
		--source-thd "make model (signoff sim signoff/alpfold.toml model --corner tt), Icarus" \
		--loop $(SIGNOFF_RUN)/stage_loop/tt --source-loop "signoff run signoff/alpfold.toml (make test)" \
		--offset $(SIGNOFF_RUN) --source-offset "signoff run signoff/alpfold.toml (make test)"

clean:
	rm -rf build
