# ----------------------------------------------------------------------------
# Makefile    Builds, benches and sign-off of the UWB receive LNA
# ----------------------------------------------------------------------------

CONFIG  := signoff/lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

# the command benches run python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: check test signoff venv lna bench layout ladder trim-range plots clean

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

test: venv
	$(PYTHON) -m pytest -q tests

# every configuration runs to its verdict before the first failure is reported
signoff: venv layout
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
lna: venv layout
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner: make bench BENCH=gain CORNER=ss_hot
bench: venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Layout of the drawn core, from the kit's Magic generators
# ----------------------------------------------------------------------------

LAYOUT_CELLS := lna_stage1 lna_stage2 lna_switch lna_trim_dac
MAGICRC      := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# one work folder per cell, since Magic writes its generated cells there
build/layout/%.gds: layout/%.tcl layout/lib.tcl layout/build.tcl
	rm -rf build/layout/$*.work $@
	mkdir -p build/layout/$*.work
	cd build/layout/$*.work && LAYOUT_CELL=$* LAYOUT_SOURCE=../../../layout \
	  LAYOUT_GDS=../$*.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../layout/build.tcl </dev/null >../$*.log 2>&1 \
	  || { tail -20 ../$*.log; exit 1; }
	test -s $@

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ----------------------------------------------------------------------------

ladder:
	mkdir -p build/ladder
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/ladder/
	cd build/ladder && ngspice -b $(CURDIR)/benches/ladder_tolerance.sp | tee ladder_tolerance.log
	grep RESULT build/ladder/ladder_tolerance.log

trim-range: venv layout
	mkdir -p build
	for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim $(CONFIG) trim_range --corner $$corner --samples 8 || exit 1; \
	  signoff sim $(CONFIG) trim_range --corner $$corner || exit 1; \
	done 2>&1 | tee build/trim_range.log

# datasheet curves, doc/curves.png
plots: venv layout
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements-plots.txt
	rm -rf build/curves
	for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim $(CONFIG) curves --corner $$corner || exit 1; \
	  mkdir -p build/curves/$$corner; \
	  cp build/signoff/lna.sim.curves/spec/curves/$$corner/curves_*.txt build/curves/$$corner/; \
	done
	$(PYTHON) -m goslna.plots build/curves doc/curves.png "make plots, $$(date +%F)"

clean:
	rm -rf build
