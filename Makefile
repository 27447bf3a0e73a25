# ----------------------------------------------------------------------------
# Makefile    Builds, benches and sign-off of the UWB receive LNA
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lna.toml
CORNER  ?= tt
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: check test signoff lna bench ladder trim-range plots clean

# ----------------------------------------------------------------------------
# Continuous integration
# ----------------------------------------------------------------------------

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Design work
# ----------------------------------------------------------------------------

# whole LNA in transient at the typical corner
lna:
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner: make bench BENCH=gain CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ----------------------------------------------------------------------------

ladder:
	mkdir -p build/ladder
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/ladder/
	cd build/ladder && ngspice -b $(CURDIR)/benches/ladder_tolerance.sp | tee ladder_tolerance.log
	grep RESULT build/ladder/ladder_tolerance.log

trim-range:
	mkdir -p build
	for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim $(CONFIG) trim_range --corner $$corner --samples 8 || exit 1; \
	  signoff sim $(CONFIG) trim_range --corner $$corner || exit 1; \
	done 2>&1 | tee build/trim_range.log

# datasheet curves, doc/curves.png (needs matplotlib)
plots:
	rm -rf build/curves
	for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim $(CONFIG) curves --corner $$corner || exit 1; \
	  mkdir -p build/curves/$$corner; \
	  cp build/signoff/lna.sim.curves/spec/curves/$$corner/curves_*.txt build/curves/$$corner/; \
	done
	$(PYTHON) -m goslna.plots build/curves doc/curves.png "make plots, $$(date +%F)"

clean:
	rm -rf build
