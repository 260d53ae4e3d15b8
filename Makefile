# ============================================================================
# Makefile  --  Nukar simulation and sign-off targets
# ============================================================================
SIGNOFF ?= signoff
MAGIC   ?= magic
PYTHON  ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
RUNS    := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: sim test bar-tests measure-tests model-tests layout layout-png signoff corners switch-share crossings datasheet doc-tables headroom-devices power-split clean

# the channel at the typical corner
sim:
	$(SIGNOFF) sim signoff/nukar.toml channel --corner tt

# what CI runs
test: bar-tests measure-tests model-tests signoff

# poly resistor bars in the cells, each at least 0.5 um
bar-tests:
	sh tests/run_bar_tests.sh

# known-answer tests of the benches' figure code
measure-tests:
	python3 tools/headroom_devices.py --check
	sh tests/run_measure_tests.sh
	python3 tests/run_noise_shares_tests.py
	python3 tests/run_power_split_tests.py
	python3 tests/run_trim_search_tests.py

# known-answer tests of the Python model in model/
model-tests:
	python3 tests/run_model_tests.py

# device lists of the dc bench's headroom groups, typed out from cells/
headroom-devices:
	python3 tools/headroom_devices.py

# nukar_front drawn by the kit's generators, GDS in build/gds
layout:
	@rm -rf build/mag build/gds/nukar_front.gds
	@mkdir -p build/mag build/gds
	cd build/mag && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../tools/layout/nukar_front.tcl > ../layout.log 2>&1 \
	  || { tail -n 20 ../layout.log; exit 1; }
	@test -s build/gds/nukar_front.gds

# picture of the drawn core for the documents
layout-png: layout
	$(PYTHON) tools/layout/render_png.py build/gds/nukar_front.gds doc/nukar_front_layout.png

signoff: layout
	@mkdir -p build
	@set -e; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	done

# peaking-time split at the extreme corners, recorded in doc/corners.md
corners: layout
	python3 tools/corners.py

# trim switches' share of the code-8 peaking time, recorded in doc/switch_share.md
switch-share: layout
	python3 tools/switch_share.py

# every bench at the corner crossings, recorded in doc/crossings.md
crossings: layout
	python3 tools/crossings.py

# idle supply current per branch at tt, in build/datasheet/power_split.md
power-split: layout
	python3 tools/power_split.py

# the datasheet's plots and tables, after make signoff
datasheet: layout power-split
	python3 tools/datasheet.py
	python3 tools/doc_tables.py

# the results tables of the README and the datasheet, after make signoff
doc-tables:
	python3 tools/doc_tables.py

clean:
	rm -rf build
