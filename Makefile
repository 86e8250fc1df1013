# knit-slice build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := knit_ef knit_buf
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

# Set TIMES to a file to log each step's wall, user and system seconds.
TIMES ?=
timed = $(if $(TIMES),/usr/bin/time -f "$(1) %e %U %S" -a -o $(TIMES))

.PHONY: all views check test signoff packages clean

# every view from source
all: $(GDS) $(LEF)

build/gds/%.gds: layout/%.rb layout/knit_frame.rb layout/frame.json
	@mkdir -p build/gds
	$(call timed,layout-$*) $(KLAYOUT) -zz -rd out=$@ -r $<

build/lef/%.lef: build/gds/%.gds layout/write_lef.py cells/%.v | packages
	@mkdir -p build/lef
	$(call timed,lef-$*) $(PYTHON) layout/write_lef.py $< $* $@ --verilog cells/$*.v

# refresh the committed views and tables from the rebuilt ones
views: all
	cp $(LEF) lef/
	$(PYTHON) doc/spec_rows.py

# the project's tests, then the whole sign-off
check: all
	$(MAKE) test
	$(MAKE) signoff

test: packages
	$(call timed,tests) $(PYTHON) -m pytest -q tests

# the Python packages that the project imports, from PyPI where missing
packages:
	@$(PYTHON) -c "import klayout.db, pytest" 2>/dev/null || $(PYTHON) -m pip install -q klayout pytest

signoff:
	$(call timed,signoff) $(SIGNOFF) run signoff/knit.toml

clean:
	rm -rf build
