# ----------------------------------------------------------------------------
# Makefile    Builds, benches and sign-off of the UWB receive LNA
# ----------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG  := signoff/lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
CORNERS := tt ss_hot ss_cold ff_cold
comma   :=,
space   :=$(subst ,, )
CORNER_LIST := $(subst $(space),$(comma),$(CORNERS))
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

# the command benches run python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: check test signoff venv model lna bench layout ladder trim-range mc crossings conditions records record-plots plots layout-plot datasheet search-plot noise-budget clean

# ----------------------------------------------------------------------------
# Continuous integration
# ----------------------------------------------------------------------------

check: test signoff

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: venv model
	$(PYTHON) -m pytest -q tests

# every configuration runs to its verdict before the first failure is reported
signoff: venv layout model
	@echo "== signoff/pending"
	@cat signoff/pending
	@failed=""; for config in $(CONFIGS); do \
	  signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

# ----------------------------------------------------------------------------
# Design work
# ----------------------------------------------------------------------------

# whole LNA in transient at the typical corner
lna: venv layout model
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner: make bench BENCH=gain CORNER=ss_hot
bench: venv layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# trim search through the kit's OpenROAD flow, then OpenSTA at slow and fast
.PHONY: flow
flow: venv
	signoff sim $(CONFIG) search_flow --corner tt

# ----------------------------------------------------------------------------
# Behavioural model, compiled from source
# ----------------------------------------------------------------------------

# generic code, since a native build may not run on another CI host
model: build/model/lna.osdi build/model/step_limit.osdi

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf --target_cpu generic $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	test -s $@

# time step limiter of the closed-loop benches
build/model/step_limit.osdi: benches/step_limit.va
	mkdir -p build/model
	openvaf --target_cpu generic $< -o $@ >build/model/step_limit.log 2>&1 || { cat build/model/step_limit.log; exit 1; }
	test -s $@

# ----------------------------------------------------------------------------
# Layout of the drawn core, from the kit's Magic generators
# ----------------------------------------------------------------------------

LAYOUT_CELLS := lna_stage1 lna_stage2 lna_switch lna_trim_dac lna_core
MAGICRC      := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/lna_core.lef

# one work folder per cell, since Magic writes its generated cells there
build/layout/%.gds: layout/%.tcl layout/lib.tcl layout/build.tcl
	rm -rf build/layout/$*.work $@
	mkdir -p build/layout/$*.work
	cd build/layout/$*.work && LAYOUT_CELL=$* LAYOUT_SOURCE=../../../layout \
	  LAYOUT_GDS=../$*.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../layout/build.tcl </dev/null >../$*.log 2>&1 \
	  || { tail -20 ../$*.log; exit 1; }
	test -s $@

# the macro draws its four cells again in its own session, and writes its
# LEF abstract beside the GDS
build/layout/lna_core.gds: layout/lna_stage1.tcl layout/lna_stage2.tcl layout/lna_switch.tcl \
                           layout/lna_trim_dac.tcl

build/layout/lna_core.lef: build/layout/lna_core.gds
	test -s $@

# picture of the drawn macro for the README, doc/layout.png
layout-plot: layout
	klayout -zz -r layout/plot.py -rd cells=build/layout/lna_core.gds \
	  -rd layers=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp -rd out=doc/layout.png

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ----------------------------------------------------------------------------

# gate impedance at each corner, then synthesis, refinement and tolerance
LADDER_C12_FF ?= 50
ladder: venv layout model
	rm -rf build/ladder
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) gate_impedance --corner $$corner --out build/ladder/$$corner || exit 1; \
	done
	$(PYTHON) -m goslna.ladder circuits/lna_ladder.spice,circuits/lna_ladder_coils.spice $(LADDER_C12_FF) \
	  $(foreach corner,$(CORNERS),$(corner)=build/ladder/$(corner)/spec/gate_impedance/$(corner)/gate_impedance.txt) \
	  > build/ladder/ladder.log || { cat build/ladder/ladder.log; exit 1; }
	cat build/ladder/ladder.log

trim-range: venv layout model
	mkdir -p build
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) trim_range --corner $$corner --schematic --samples 8 || exit 1; \
	  signoff sim $(CONFIG) trim_range --corner $$corner --schematic || exit 1; \
	done 2>&1 | tee build/trim_range.log

# trim bench with 40 fixed-seed samples, and the 16-code sweep at 4 samples
MC_SAMPLES ?= 40
JOBS       ?= 4
# every run goes to its end, and a missed row fails the target afterwards
mc: venv layout model
	rm -rf build/mc
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) trim --corner $$corner --samples $(MC_SAMPLES) -j $(JOBS) \
	    --out build/mc/trim_$$corner || echo "== failed: trim $$corner"; \
	  signoff sim $(CONFIG) trim_sweep --corner $$corner --samples 4 -j $(JOBS) \
	    --out build/mc/sweep_$$corner || echo "== failed: trim_sweep $$corner"; \
	done 2>&1 | tee build/mc.log; \
	! grep -q "^== failed\|missed on\|not measured" build/mc.log

# Crossings of the specification's ranges that the corners leave out, from
# benches/crossings/corners.toml. Every run goes to its end, and one that
# fails or misses a row fails the target afterwards. signoff sim judges
# every row at the corners that it is given, so a miss of a row that holds
# at tt alone (TT_ROWS) is printed and fails nothing here.
CROSSINGS    := ff_hot,ss_bcs,ff_wcs,ss_mixed,ff_mixed
CROSS_RUNS   := "lna gain match settle function" "lna trim --samples $(MC_SAMPLES)" "lna_stage1 stage1_ratio" \
                "lna_stage2 stage2_ratio" "lna_switch switch_rise" "lna_trim_dac dac_code5"
TT_ROWS      := ^row \(function_typical\|power\|flatness_typical\),

crossings: venv layout model
	rm -rf build/crossings
	mkdir -p build/crossings
	index=0; for run in $(CROSS_RUNS); do \
	  set -- $$run; config=$$1; shift; index=$$((index + 1)); \
	  echo "== $$config $$* at $(CROSSINGS)"; \
	  log=build/crossings/$$index.log; \
	  signoff sim benches/crossings/$$config.toml $$* --corner $(CROSSINGS) -j $(JOBS) \
	    --out build/crossings/$$index >$$log 2>&1; status=$$?; cat $$log; \
	  if [ $$status -ne 0 ] && ! { grep -q "$(TT_ROWS).* missed" $$log && \
	       ! grep "missed" $$log | grep -qv "$(TT_ROWS)"; }; then \
	    echo "== failed: $$config $$*"; \
	  fi; \
	done 2>&1 | tee build/crossings.log; \
	! grep -v "$(TT_ROWS)" build/crossings.log | grep -q "^== failed\|missed on\|missed:\|not measured"

# gain at code 6 and at every code over the corners, the supply ends and the
# crossings, without a trim search, into doc/datasheet.rst
CONDITIONS := tt,tt_1v08,tt_1v32,ss_hot,ss_cold,ff_cold,ff_hot,ss_bcs,ff_wcs,ss_mixed,ff_mixed
conditions: venv layout model
	rm -rf build/conditions
	signoff sim benches/conditions/lna.toml conditions --corner $(CONDITIONS) -j $(JOBS) \
	  --out build/conditions
	$(PYTHON) -m goslna.conditions build/conditions build/conditions.rst "make conditions, $$(date +%F)"
	$(PYTHON) -m goslna.splice doc/datasheet.rst conditions=build/conditions.rst

# Records on the behavioural model at every corner, with the transistors
# beside it at tt: gain against frequency at all codes, compression, IIP3,
# the spectrum of an OOK train, and the trim search on the model
records: venv layout model
	rm -rf build/records
	signoff sim $(CONFIG) records --corner $(CORNER_LIST) -j $(JOBS) \
	  --out build/records 2>&1 | tee build/records.log

# datasheet plots from the records run: doc/model_gain.png, gain_code.png,
# turn_on.png and large_signal.png
record-plots: venv
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements-plots.txt
	test -s build/records.log
	$(PYTHON) -m goslna.record_plots build/records doc build/records_table.csv \
	  "make records, $$(date -r build/records.log +%F)"
	$(PYTHON) -m goslna.splice doc/datasheet.rst records=build/records_table.csv

# electrical characteristics and pin positions into doc/datasheet.rst, from
# a whole sign-off run of signoff/lna.toml: make datasheet RUN_NAME="..."
DATASHEET_RUN ?= build/signoff/lna
datasheet: venv layout
	test -n "$(RUN_NAME)" || { echo "RUN_NAME must name the sign-off run"; exit 1; }
	klayout -zz -r layout/pins.py -rd cells="$(LAYOUT_CELLS:%=build/layout/%.gds)" -rd out=build/pins.csv
	$(PYTHON) -m goslna.datasheet $(DATASHEET_RUN) build/characteristics.rst "$(RUN_NAME)"
	$(PYTHON) -m goslna.model_table $(DATASHEET_RUN) build/model_table.csv "$(RUN_NAME)"
	$(PYTHON) -m goslna.splice doc/datasheet.rst characteristics=build/characteristics.rst \
	  pins=build/pins.csv model=build/model_table.csv

# datasheet curves, doc/curves.png
plots: venv layout model
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements-plots.txt
	rm -rf build/curves
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) curves --corner $$corner || exit 1; \
	  mkdir -p build/curves/$$corner; \
	  cp build/signoff/lna.sim.curves/spec/curves/$$corner/curves_*.txt build/curves/$$corner/; \
	done
	$(PYTHON) -m goslna.plots build/curves doc/curves.png "drawn cells extracted, make plots, $$(date +%F)"

# output noise by device group at tt and ss_hot, the datasheet's noise budget
NOISE_BUDGET_CORNERS := tt ss_hot
noise-budget: venv layout model
	rm -rf build/noise_budget
	for corner in $(NOISE_BUDGET_CORNERS); do \
	  signoff sim $(CONFIG) noise_budget --corner $$corner --out build/noise_budget/$$corner || exit 1; \
	done
	for corner in $(NOISE_BUDGET_CORNERS); do \
	  echo "== noise budget at $$corner"; \
	  cat build/noise_budget/$$corner/spec/noise_budget/$$corner/noise_budget.rst || exit 1; \
	done

# timing picture of one search on the extracted core at tt, doc/search_timing.png
search-plot: venv layout model
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements-plots.txt
	rm -rf build/search_plot
	signoff sim $(CONFIG) function --corner tt --out build/search_plot
	$(PYTHON) -m goslna.search_plot build/search_plot/spec/function/tt/search_loop_wave.txt \
	  doc/search_timing.png "extracted core at tt, make search-plot, $$(date +%F)"

clean:
	rm -rf build
