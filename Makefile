# ============================================================================
# Makefile: wurfold stage benches, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test layout layout-plot plots signoff stage stage-ramp bench logic flow design review crossings pending cpu-times clean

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
# Datasheet plots
# ----------------------------------------------------------------------------

# Every plot of doc/plots but the layout, from the last sign-off run
plots:
	$(PYTHON) scripts/plots.py build/signoff/wurfold

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

# signoff/wurfold.toml simulates the drawn core, so its layout is built first.
# The stage runs in build/stage, so that the CPU-time report of a later
# make check covers the sign-off run alone.
stage: layout
	signoff sim --out build/stage/$(CORNER) signoff/wurfold.toml stage --corner $(CORNER)

bench: layout
	signoff sim signoff/wurfold.toml $(BENCH) --corner $(CORNER)

# Whole stage from a 1 us supply ramp with clocks running, the run of design
# review R7, kept out of CI for its CPU time (about 250 s a corner)
stage-ramp: layout
	for corner in tt ss_cold; do \
	  signoff sim -j 1 --out build/stage_ramp/$$corner signoff/wurfold.toml stage_ramp \
	    --corner $$corner || exit 1; done

# The logic and flow benches of signoff/wurfold.toml, in folders of build/
logic:
	$(PYTHON) tb/logic.py --work build/logic

flow:
	$(PYTHON) flow/flow.py --work build/flow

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

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges
# ----------------------------------------------------------------------------

# Each block's shortest testbench at every corner of scripts/crossings.toml,
# and the stage at the corners marked stage there, in a scratch copy of the
# configuration. One line a run goes to build/crossings/results.txt. A run
# that gives no verdict or no figure fails the target, after the others. The
# stage runs with the drawn core extracted, so the layout is built first.
CROSSING_DIR     := build/crossings
CROSSING_BLOCKS  := ota_core:ota_op bias:bias_op sampler:switch_ron \
                    ladder:ladder_taps comparator:comparator_timing decode:decode_truth
CROSSING_TIMEOUT := 1800
STAGE_FIGURES    := residue_error_mv settle_error_mv power_mw

crossings:
	@rm -rf $(CROSSING_DIR) && mkdir -p $(CROSSING_DIR)
	@$(MAKE) --no-print-directory layout > $(CROSSING_DIR)/layout.log 2>&1 || \
	  { echo "crossings: make layout failed, see $(CROSSING_DIR)/layout.log"; exit 1; }
	@corners=$$($(PYTHON) scripts/header.py --crossings) || exit 1; \
	stages=$$($(PYTHON) scripts/header.py --crossings --stage) || exit 1; \
	runs=""; for corner in $$corners; do for pair in $(CROSSING_BLOCKS); do \
	  runs="$$runs $(CROSSING_DIR)/$${pair#*:}.$$corner.line"; done; done; \
	status=0; \
	$(MAKE) --no-print-directory -k -j2 $$runs $(CROSSING_DIR)/stage.lines \
	  STAGE_CROSSINGS="$$stages" || status=1; \
	{ echo "# make crossings on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches signoff scripts || echo ' with local changes'), schematic"; \
	  for run in $$runs $(CROSSING_DIR)/stage.lines; do \
	    cat $$run 2>/dev/null || { echo "$$run: no result"; status=1; }; done; \
	} > $(CROSSING_DIR)/results.txt; \
	cat $(CROSSING_DIR)/results.txt; \
	echo "crossings: $$(grep -c ' pass ' $(CROSSING_DIR)/results.txt) pass," \
	  "$$(grep -c ' fail ' $(CROSSING_DIR)/results.txt) fail," \
	  "$$(grep -c -e ' no verdict' -e ' no figure' -e ': no result' $(CROSSING_DIR)/results.txt) could not run"; \
	exit $$status

# Block run: BENCH.CORNER.line. The decks include ../../../cells, so each run
# folder sits at the depth of build/design/BENCH.
$(CROSSING_DIR)/%.line:
	@bench=$(firstword $(subst ., ,$*)); corner=$(lastword $(subst ., ,$*)); \
	block=$$(for pair in $(CROSSING_BLOCKS); do \
	  case $$pair in *:$$bench) echo $${pair%%:*};; esac; done); block=$${block:-none}; \
	run=$(CROSSING_DIR)/$*; mkdir -p $$run; \
	printf 'set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n' > $$run/.spiceinit; \
	if ! $(PYTHON) scripts/header.py $$corner > $$run/hdr.spice; then \
	  printf '%-14s %-11s %-18s no verdict (no model header)\n' $$corner $$block $$bench > $@; exit 1; fi; \
	(cd $$run && timeout $(CROSSING_TIMEOUT) ngspice -b ../../../benches/design/$$bench.sp > run.log 2>&1); \
	rc=$$?; \
	verdict=$$(awk '/^verdict /{ count++; line = $$0 } \
	  END { if (count != 1) exit 1; n = split(line, field, " "); \
	        if (field[2] != "pass" && field[2] != "fail") exit 1; \
	        for (i = 3; i <= n; i++) if (field[i] !~ /^[a-z0-9_]+=[-+]?[0-9.]+([eE][-+]?[0-9]+)?$$/) exit 1; \
	        sub(/^verdict /, "", line); print line }' $$run/run.log); \
	if [ $$rc -eq 0 ] && [ -n "$$verdict" ]; then \
	  printf '%-14s %-11s %-18s %s\n' $$corner $$block $$bench "$$verdict" > $@; \
	else \
	  printf '%-14s %-11s %-18s no verdict (ngspice exit %s, %s)\n' $$corner $$block $$bench $$rc $$run/run.log > $@; \
	  exit 1; \
	fi

# Stage runs, one after the other and each on one core, so that with a block
# run beside them no more than two simulations run at once. signoff also
# runs the ripple case of the stage at every corner it is given, and its
# figure is kept. signoff exits non-zero when a row misses, so a run counts
# as made when its figures are printed.
$(CROSSING_DIR)/stage.lines:
	@config=$(CROSSING_DIR)/wurfold.toml; \
	{ cat signoff/wurfold.toml; $(PYTHON) scripts/header.py --entry $(STAGE_CROSSINGS); } > $$config \
	  || { echo "stage: no scratch configuration" > $@; exit 1; }; \
	signoff validate $$config > $(CROSSING_DIR)/validate.log 2>&1 || \
	  { echo "stage: $$config not valid, see $(CROSSING_DIR)/validate.log" > $@; exit 1; }; \
	status=0; : > $@; \
	for corner in $(STAGE_CROSSINGS); do \
	  log=$(CROSSING_DIR)/stage.$$corner.log; \
	  timeout $(CROSSING_TIMEOUT) signoff sim -j 1 --out $(CROSSING_DIR)/stage.$$corner \
	    $$config stage --corner $$corner > $$log 2>&1; rc=$$?; \
	  figures=""; for name in $(STAGE_FIGURES); do \
	    value=$$(sed -n "s/^stage $$corner: .*\b$$name=\([-+0-9.eE]*\).*/\1/p" $$log); \
	    [ -n "$$value" ] && figures="$$figures $$name=$$value"; done; \
	  ripple=$$(sed -n "s/^stage $$corner ripple=0.1: .*\bsettle_error_mv=\([-+0-9.eE]*\).*/\1/p" $$log); \
	  if [ $$(echo $$figures | wc -w) -eq $(words $(STAGE_FIGURES)) ]; then \
	    printf '%-14s %-11s %-18s figures%s ripple_settle_error_mv=%s\n' \
	      $$corner stage stage "$$figures" "$${ripple:-none}" >> $@; \
	  else \
	    printf '%-14s %-11s %-18s no figure (signoff exit %s, %s)\n' $$corner stage stage $$rc $$log >> $@; \
	    status=1; \
	  fi; \
	done; exit $$status

clean:
	rm -rf build
