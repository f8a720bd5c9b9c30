SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/decisionpipe.toml
CONFIGS := $(wildcard signoff/*.toml)
EXTRA := benches/extra.toml
CROSSINGS := ss_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs
BENCHES := sine ramp linearity residue comparator align

.PHONY: all setup $(BENCHES) test check signoff layout crossed decision tolerance clean

all: sine

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# One bench at typical, for design work
$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

# Every configuration side by side, each with its own log, then what is still open
signoff: layout
	@mkdir -p build/logs; status=0; configs="$(filter-out %.limits.toml,$(CONFIGS))"; \
	for config in $$configs; do signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & done; \
	for config in $$configs; do wait -n || status=1; done; \
	for config in $$configs; do echo "== $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

# Outside CI: the shortest bench of each block at the crossed corners, results in build/crossed/
crossed: setup
	mkdir -p build/crossed
	for corner in $(CROSSINGS); do for bench in timing deadband comparator steps linearity residue align; do \
		signoff sim $(EXTRA) $$bench --corner $$corner > build/crossed/$$bench.$$corner.log 2>&1 || true; \
		tail -n 3 build/crossed/$$bench.$$corner.log; done; done

clean:
	rm -rf build

# Outside CI: a decision near the threshold after the opposite one at ss_cold, and one ramp segment at two tolerances
decision tolerance: setup
	mkdir -p build/extra
	for corner in $(if $(filter decision,$@),ss_cold,tt ss_cold ff_hot); do \
		signoff sim $(EXTRA) $@ --corner $$corner | tee build/extra/$@.$$corner.log; done

# Stage one drawn, GDS in build/layout/
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $${PYTHON_EXE:-python3} layout/stage_one.py build/layout
