# AURIS residue stage

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT

CORNER ?= tt
SEED ?= 7
SEEDS ?= 8
PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= 8
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

SIM := signoff sim signoff/auris.toml
RUNS := build/signoff/auris.sim
CORNERS := tt ss_cold ss_hot ff_hot
comma := ,
space := $(subst ,, )

.PHONY: stage corners mc mc-trim mc-step mc-array trim test signoff stimulus crossings sine
.PHONY: model model-trim linearity spectrum

# A0 times beta of the hold-phase loop, from the loop bench on the extracted array: A0 of
# 77.1 dB with beta 0.384 at ss_cold, 74.2 dB with beta 0.365 at ff_hot
LOOP_GAIN_SS_COLD := 2750
LOOP_GAIN_FF_HOT := 1860

stimulus:
	$(PYTHON) benches/stimulus.py

# print D and the residue of every sample after the figures
stage: netlists lvs
	@echo "make stage: the stage testbench at $(CORNER), one ngspice run of about 12 minutes, then its samples"
	$(SIM) stage --corner $(CORNER) --out $(RUNS).stage.$(CORNER)
	cat $(RUNS).stage.$(CORNER)/spec/stage/$(CORNER)/stage_samples.txt

# every corner in one call, so the array is matched and extracted once
corners: netlists lvs
	@echo "make corners: the stage testbench at $(CORNERS) side by side, about 12 minutes on four free cores"
	$(SIM) stage --corner $(subst $(space),$(comma),$(CORNERS)) -j $(JOBS) --out $(RUNS).corners
	@for corner in $(CORNERS); do \
	  echo "stage at $$corner"; \
	  cat $(RUNS).corners/spec/stage/$$corner/stage_samples.txt || exit 1; \
	done

# recorded mismatch runs: the trim with the stage on its first draw, the step and the array
mc: mc-trim mc-step mc-array

mc-trim: netlists lvs
	@echo "make mc-trim: the production trim at tt on $(SEEDS) draws (about 5 minutes on 8 cores), then the stage on the first draw (about 12 minutes)"
	{ echo "make mc SEEDS=$(SEEDS): the production trim at tt on $(SEEDS) mismatch draws, extracted array, comparator and ladder, schematic cells"; \
	  $(SIM) trim --corner tt --samples $(SEEDS) -j $(JOBS) --out $(RUNS).mc; } | tee runs/mc_trim_tt.txt
	{ echo "make mc: the stage at tt on mismatch draw 1 of the trim runs, extracted array, comparator and ladder, schematic cells"; \
	  $(PYTHON) -m auris.seeded stage $(RUNS).mc/spec/trim/tt_sample_1 build/mc/stage_seed_1 && \
	  cat build/mc/stage_seed_1/stage_samples.txt; } | tee runs/stage_seed_1_tt.txt

mc-step: netlists lvs
	@echo "make mc-step: the step testbench at tt and ss_hot on $(SEEDS) draws, at 5 and 10 MS/s, about 2 minutes a run and 10 minutes on 8 cores"
	{ echo "make mc SEEDS=$(SEEDS): the step bench at tt and ss_hot on $(SEEDS) mismatch draws, extracted array, comparator and ladder, schematic cells"; \
	  signoff sim benches/records.toml step --corner tt,ss_hot --samples $(SEEDS) -j $(JOBS) \
	  --out $(RUNS).mc_step; } | tee runs/mc_step.txt

ARRAY_FIGURES := trim_step_pct trim_down_pct trim_up_pct gain_window_low_pct gain_window_high_pct
mc-array: netlists lvs
	@echo "make mc-array: the array testbench at ss_cold and ff_hot on $(SEEDS) draws, about 35 s a run"
	{ echo "make mc SEEDS=$(SEEDS): the array bench at ss_cold and ff_hot on $(SEEDS) mismatch draws, extracted array, comparator and ladder, schematic cells"; \
	  missed=0; \
	  signoff sim benches/records.toml array --corner ss_cold --samples $(SEEDS) -j $(JOBS) \
	  --at loop_gain=$(LOOP_GAIN_SS_COLD) --out $(RUNS).mc_array_ss_cold || missed=1; \
	  signoff sim benches/records.toml array --corner ff_hot --samples $(SEEDS) -j $(JOBS) \
	  --at loop_gain=$(LOOP_GAIN_FF_HOT) --out $(RUNS).mc_array_ff_hot || missed=1; \
	  for corner in ss_cold ff_hot; do \
	    $(PYTHON) -m auris.records $(RUNS).mc_array_$$corner/spec/array $(ARRAY_FIGURES) || exit 1; \
	  done; \
	  [ $$missed -eq 0 ] || { echo "make mc-array: a row was missed or a run failed, see above"; exit 1; }; } \
	  | tee runs/mc_array.txt

trim: netlists lvs
	$(SIM) trim --corner $(CORNER) --samples 2 --seed $(SEED) --out $(RUNS).trim.$(CORNER)
	grep -h "code\|gain" $(RUNS).trim.$(CORNER)/spec/trim/*/command.log

# each block's shortest bench once at the crossings of the ranges
CROSSINGS := ff_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs
crossings: netlists lvs
	{ echo "make crossings: benches/crossings.toml with signoff sim at $(CROSSINGS), extracted array, comparator and ladder, schematic cells"; \
	  signoff sim benches/crossings.toml loop switch array startup stage --corner $(CROSSINGS) \
	  -j $(JOBS) --out $(RUNS).crossings; \
	  signoff sim benches/crossings.toml comparator --corner $(CROSSINGS) --samples 2 \
	  -j $(JOBS) --out $(RUNS).crossings_comparator; } | tee runs/crossings.txt

# full-scale sines near 1.1 and 2.3 MHz, where input tracking shows
sine: netlists lvs
	{ echo "make sine: benches/records.toml with signoff sim at tt and ss_cold, extracted array, comparator and ladder"; \
	  signoff sim benches/records.toml sine --corner tt,ss_cold -j $(JOBS) --out $(RUNS).sine; } \
	  | tee runs/sine.txt

# the model from the block runs at tt, against the transistors, and its parameters recorded
MODEL_RUN := $(RUNS).model
MODEL_PARAMETERS := $(MODEL_RUN)/spec/model/tt/auris_model.params
model: netlists lvs
	{ echo "make model: signoff sim signoff/auris.toml model --corner tt, extracted array, comparator and ladder, schematic cells"; \
	  $(SIM) model --corner tt --out $(MODEL_RUN) && \
	  cat $(MODEL_RUN)/spec/model/tt/model_samples.txt; } | tee runs/model_tt.txt
	{ echo "make model: the model parameters from the block runs at tt ($(MODEL_PARAMETERS))"; \
	  cat $(MODEL_PARAMETERS); } > runs/model_parameters_tt.txt

# long records on the model with the parameters of make model at tt
MODEL_RECORD = $(PYTHON) -m auris.model $(1) --folder build/model/$(1) --parameters $(MODEL_PARAMETERS)
MODEL_SOURCE = the model with the parameters of the model testbench at tt ($(MODEL_PARAMETERS))

$(MODEL_PARAMETERS):
	$(MAKE) model

model-trim: $(MODEL_PARAMETERS)
	{ echo "make model-trim: python3 -m auris.model trim, the production search on $(MODEL_SOURCE)"; \
	  $(call MODEL_RECORD,trim); } | tee runs/model_trim_tt.txt

linearity: $(MODEL_PARAMETERS)
	{ echo "make linearity: python3 -m auris.model linearity, a slow ramp through $(MODEL_SOURCE), then an ideal 8-bit back end and digital correction, trim code 15"; \
	  $(call MODEL_RECORD,linearity); } | tee runs/linearity_tt.txt

spectrum: $(MODEL_PARAMETERS)
	{ echo "make spectrum: python3 -m auris.model spectrum, coherent sines through $(MODEL_SOURCE), then an ideal 8-bit back end and digital correction, trim code 15"; \
	  $(call MODEL_RECORD,spectrum); } | tee runs/spectrum_tt.txt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists lvs
	signoff run signoff/auris.toml

# drawn blocks
DRAWN := cap_array comparator ladder
DRAWN_GDS := $(patsubst %,build/layout/%.gds,$(DRAWN))

.PHONY: layout lvs pex

# draw, then the own checks of LU.b and of the wide-line spacing on each block
layout: $(DRAWN_GDS)
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/rules/latchup.py build/layout/$$cell.gds $$cell && \
	  $(PYTHON_EXE) layout/rules/wide_space.py build/layout/$$cell.gds $$cell || exit 1; \
	done

build/layout/cap_array.gds: layout/cap_array.py xschem/cap_array.py
	$(PYTHON_EXE) layout/cap_array.py

build/layout/%.gds: layout/%.py
	$(PYTHON_EXE) layout/$*.py

# match and extract once, reduce the array's and the ladder's extractions for the stage (shorted
# dummies, parallel fingers, the ladder's floating resistor-body nets), then the report of
# coupling, asymmetry and bridge wiring of the array
# The comparator keeps Magic's netlist, since its threshold rows draw mismatch for each finger.
lvs: netlists layout
	signoff extract signoff/cap_array.toml cap_array
	signoff extract signoff/subadc.toml comparator ladder
	$(PYTHON) layout/reduce.py build/extracted/cap_array.spice build/extracted/cap_array_stage.spice
	$(PYTHON) layout/reduce.py build/extracted/ladder.spice build/extracted/ladder_stage.spice
	$(PYTHON) layout/report.py build/extracted/cap_array.spice

# the stage takes these extractions through the extracted keys of signoff/auris.toml
pex: lvs
	signoff validate signoff/auris.toml

# the datasheet's pictures of the drawn blocks, in pixels
.PHONY: pictures
PICTURE_SIZE_cap_array := 1000 500
PICTURE_SIZE_comparator := 400 640
PICTURE_SIZE_ladder := 600 480
pictures: layout
	$(foreach cell,$(DRAWN),$(PYTHON_EXE) layout/picture.py build/layout/$(cell).gds doc/$(cell)_layout.png \
	  $(PICTURE_SIZE_$(cell)) && ) true

# datasheet and the curves it shows
CURVES := $(RUNS).curves
CURVE_JOBS ?= 2

.PHONY: datasheet curves ci-tables

# doc/datasheet.md from the tables in runs/ci (the stage's specification and project rows, the
# array and the sub-ADC) and the records under runs/
datasheet:
	$(PYTHON) -m auris.datasheet

# copy the tables of a clean-clone CI run into runs/ci: table.md and values.csv of cap_array,
# subadc and auris, the stage's sign-off log, and the array's and the sub-ADC's parts of the CI
# log with their report items (CLONE=its clone, CI_LOG=the output of .ci/run followed by a line
# 'exit STATUS' with its exit status, which must be 0)
ci-tables:
	$(PYTHON) -m auris.datasheet ci $(CLONE) $(CI_LOG)

# record the datasheet's curves at tt from the stage, step, loop and array testbenches
curves: netlists lvs
	@mkdir -p runs/curves_tt
	{ echo "make curves: $(SIM) stage step loop array --corner tt -j $(CURVE_JOBS), extracted array, comparator and ladder, schematic cells"; \
	  $(SIM) stage step loop array --corner tt -j $(CURVE_JOBS) --out $(CURVES); } | tee runs/curves_tt/figures.txt
	$(PYTHON) -m auris.datasheet curves $(CURVES)

# stock OpenROAD flow of auris_ctrl, timed alone at the slow and the fast corner
.PHONY: flow

flow:
	$(PYTHON) -m auris.flow build/flow
	$(PYTHON_EXE) layout/picture.py build/flow/results/ihp-sg13g2/auris_ctrl/base/6_final.gds doc/auris_ctrl_layout.png \
	  400 400 $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp
