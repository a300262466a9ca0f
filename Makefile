# ============================================================================
# Makefile: wurfold stage benches, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test layout layout-plot signoff stage bench design review pending cpu-times clean

# ----------------------------------------------------------------------------
# Continuous integration
# ----------------------------------------------------------------------------

check:
	$(MAKE) test
	$(MAKE) layout
	@status=0; $(MAKE) signoff || status=1; $(MAKE) pending; \
	  $(MAKE) cpu-times || status=1; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole. The verdicts are collected first so that a
# failing configuration still leaves the others' reports.
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

cpu-times:
	$(PYTHON) scripts/cpu_times.py build/signoff

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/ota_core.py build/gds/ota_core.gds

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/ota_core.gds \
	  -rd png=doc/plots/ota_core_layout.png

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

stage:
	signoff sim signoff/wurfold.toml stage --corner $(CORNER)

bench:
	signoff sim signoff/wurfold.toml $(BENCH) --corner $(CORNER)

# The simulator runs in the compatibility mode that signoff uses, because
# the kit's nf= is read differently in the default mode.
design:
	mkdir -p build/design/$(BENCH)
	cd build/design/$(BENCH) && \
	  printf 'set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n' > .spiceinit && \
	  $(PYTHON) ../../../scripts/header.py $(CORNER) > hdr.spice && \
	  ngspice -b ../../../benches/design/$(BENCH).sp | tee $(CORNER).log

# Runs that the design review asks for, recorded in the design review table
review:
	for corner in ss_cold ss_hot ff_cold; do \
	  $(MAKE) design BENCH=switch_ron CORNER=$$corner; done
	for corner in tt ss_cold; do \
	  $(MAKE) design BENCH=ota_op CORNER=$$corner; done
	signoff sim signoff/wurfold.toml psrr --corner tt --samples 10

clean:
	rm -rf build
