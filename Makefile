# knit-slice build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Python packages in a virtual environment of the build, made from PYTHON
VENV := build/venv
PY := $(VENV)/bin/python

# the signoff configurations: the slices, and the frame test arrays
CONFIGURATIONS := knit frame

# the built slices, as signoff/knit.toml lists them
CELLS := $(shell $(PYTHON) -c 'import tomllib; print(*tomllib.load(open("signoff/knit.toml", "rb"))["library"]["cells"])')
ifeq ($(CELLS),)
$(error cannot read the cells of signoff/knit.toml with $(PYTHON))
endif
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

# Set TIMES to a file to log each step's wall, user and system seconds.
TIMES ?=
timed = $(if $(TIMES),/usr/bin/time -f "$(1) %e %U %S" -a -o $(TIMES))

.PHONY: all views check test signoff configurations review clean

# every view from source
all: $(GDS) $(LEF)

build/gds/%.gds: layout/%.rb layout/knit_frame.rb layout/frame.json layout/ports.json
	@mkdir -p build/gds
	$(call timed,layout-$*) $(KLAYOUT) -zz -rd out=$@ -r $<

build/lef/%.lef: build/gds/%.gds layout/write_lef.py cells/%.v $(VENV)/ready
	@mkdir -p build/lef
	$(call timed,lef-$*) $(PY) layout/write_lef.py $< $* $@ --verilog cells/$*.v

# refresh the committed views and tables from the rebuilt ones
views: all
	cp $(LEF) lef/
	$(PY) doc/spec_rows.py
	$(PY) doc/spec_frame.py
	$(PY) doc/spec_density.py

# the project's tests, then the whole sign-off
check: all
	$(MAKE) test
	$(MAKE) signoff

test: $(VENV)/ready
	$(call timed,tests) $(PY) -m pytest -v tests

# the Python packages that the project imports, from PyPI
$(VENV)/ready: requirements.txt
	@echo "make: virtual environment in $(VENV) from $(PYTHON)"
	$(PYTHON) -m venv --clear $(VENV)
	$(call timed,venv) $(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# every signoff configuration, each run whole; a failed one does not stop the next
signoff:
	@status=0; for name in $(CONFIGURATIONS); do \
	  echo "$(SIGNOFF) run signoff/$$name.toml"; \
	  $(call timed,signoff-$$name) $(SIGNOFF) run signoff/$$name.toml || status=1; \
	done; exit $$status

configurations:
	@echo $(CONFIGURATIONS)

# every study behind the review table, about 40 CPU minutes; not part of check
review: $(VENV)/ready
	PYTHON=$(PY) doc/review/run_all.sh

clean:
	rm -rf build

# Frame test arrays of signoff/frame.toml, tiled from their descriptions

FRAME_CASES := $(wildcard tests/cases/frame/*.json)
ARRAYS := $(FRAME_CASES:tests/cases/frame/%.json=build/arrays/%.gds)

# the frame-only slices that the descriptions name
BLANKS := $(sort $(shell grep -ohE 'knit_blank[0-9]+' $(FRAME_CASES)))
BLANK_GDS := $(BLANKS:%=build/gds/%.gds)

.PHONY: arrays
all: $(ARRAYS)
arrays: $(ARRAYS)

build/gds/knit_blank%.gds: layout/knit_blank.rb layout/knit_frame.rb layout/frame.json
	@mkdir -p build/gds
	$(call timed,layout-knit_blank$*) $(KLAYOUT) -zz -rd columns=$* -rd out=$@ -r $<

build/arrays/%.gds: tests/cases/frame/%.json layout/knit_tile.rb layout/knit_frame.rb $(GDS) $(BLANK_GDS)
	@mkdir -p build/arrays
	$(call timed,tile-$*) $(KLAYOUT) -zz -rd description=$< -rd out=$@ -r layout/knit_tile.rb
