VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/rapidtune.toml
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
START ?= 0
JOBS ?= 2

RTL := rtl/tune_fsm.sv rtl/tune_fsm_cosim.sv

# signoff's post scripts and command benches call python3, so the environment's
# interpreter comes first on PATH for every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl layout extract mim-check tables size bench blocks cal model check-model model-run fsm flow \
  crossings carrier datasheet test check clean

all: rtl

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

rtl: build/rtl/tune_fsm.vvp

build/rtl/tune_fsm.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s tune_fsm_cosim $(RTL)

# The script takes a second, so the target always runs and a patched copy never keeps an older GDS.
layout: venv
	$(PYTHON) layout/lna_core.py
	GDS=build/layout/lna_core.gds PNG=doc/plots/lna_core_layout.png klayout -zz -r layout/plot.py

# Magic's netlists hold one device a finger. The reduced copy holds the same devices
# as multi-finger transistors with all of Magic's wiring capacitance, and the RC
# netlist's feed and return resistances lumped in front of them.
extract: layout
	$(SIGNOFF) extract layout/extract_rc.toml lna_core
	mv build/extracted/lna_core.spice build/layout/lna_core.rc.spice
	$(SIGNOFF) extract layout/extract.toml lna_core
	$(PYTHON) layout/reduce.py build/extracted/lna_core.spice build/layout/lna_core.rc.spice build/layout/lna_core.reduced.spice
	$(PYTHON) layout/reduce.py --without-mim-overlap build/extracted/lna_core.spice build/layout/lna_core.rc.spice build/layout/lna_core.corrected.spice

# The sparam bench on the reduced netlist less Magic's metal 4 to metal 3 overlap
# under each MIM, which signoff does not sign off (signoff/pending).
mim-check: extract
	for corner in tt ss ff; do $(SIGNOFF) sim $(CONFIG) sparam --corner $$corner -D core=corrected || exit 1; done

tables: venv
	$(PYTHON) -m rapidtune.tables

size: tables
	$(PYTHON) -m rapidtune.size

bench: venv extract
	$(SIGNOFF) sim $(CONFIG) sparam --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD)
	$(PYTHON) -m rapidtune.sparam --table \
	  --dir "$$(ls -d build/signoff/rapidtune.sim.sparam/spec/sparam/$(CORNER)_* | head -n 1)" \
	  --touchstone build/bench/rapidtune_$(CORNER)_$(TEMP)C_$(VDD)V.s2p

blocks: venv
	$(PYTHON) -m rapidtune.blocks peak_detector_tb strongarm_tb --corners tt,ss,ff --seeds 1-5 \
	  --jobs $(JOBS) --rst doc/blocks.rst

cal: venv rtl extract
	$(PYTHON) -m rapidtune.calibration --start $(START) --corner $(CORNER) --temp $(TEMP) \
	  --vdd $(VDD) --steps --plot

model: venv extract
	$(PYTHON) -m rapidtune.model --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)

# Both starts on transistors, then the model from the same point's block runs.
check-model: venv rtl extract
	$(PYTHON) -m rapidtune.calibration --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) \
	  --side-by-side

crossings: venv rtl extract
	$(PYTHON) -m rapidtune.crossings --jobs $(JOBS)

# RUNS picks a subset, as corner:dBm:start[:seed] separated by commas.
carrier: venv rtl extract
	$(PYTHON) -m rapidtune.carrier --jobs $(JOBS) $(if $(RUNS),--runs $(RUNS) --command "make carrier RUNS=$(RUNS)")

# PARAMS is a model parameter file; STARTS picks start codes, as 0,15.
PARAMS ?= tests/cases/model_params_tt.txt
model-run: venv
	$(PYTHON) -m rapidtune.model_run --params $(PARAMS) $(if $(STARTS),--starts $(STARTS))

fsm: venv
	$(PYTHON) -m rapidtune.fsm_bench --dir build/fsm

# OpenROAD flow of tune_fsm into build/flow, timed at the slow and fast corners.
flow: venv
	$(PYTHON) -m rapidtune.flow --dir build/flow

# ONLY picks a subset of s21, nf, cal and p1db, separated by commas.
datasheet: venv rtl extract
	$(PYTHON) -m rapidtune.datasheet --jobs $(JOBS) $(if $(ONLY),--only $(ONLY)) \
	  --command "make datasheet$(if $(ONLY), ONLY=$(ONLY))"

test: venv rtl
	$(PYTHON) -m pytest -q tests

check: test size extract
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
