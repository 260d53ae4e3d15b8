# ============================================================================
# Makefile  --  Nukar simulation and sign-off targets
# ============================================================================
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
RUNS    := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: sim test bar-tests measure-tests signoff sweep-m1 clean

# the channel at the typical corner
sim:
	$(SIGNOFF) sim signoff/nukar.toml channel --corner tt

# what CI runs
test: bar-tests measure-tests signoff

# poly resistor bars in the cells, each at least 0.5 um
bar-tests:
	sh tests/run_bar_tests.sh

# known-answer tests of the benches' figure code
measure-tests:
	sh tests/run_measure_tests.sh

signoff:
	@mkdir -p build
	@set -e; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	done

# M1 width against ENC at tt, recorded in doc/m1_sweep.md
sweep-m1:
	sh tools/sweep_m1.sh > doc/m1_sweep.md

clean:
	rm -rf build
