# knit-slice build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := knit_ef knit_buf
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all views check test signoff clean

# every view from source
all: $(GDS) $(LEF)

build/gds/%.gds: layout/%.rb layout/knit_frame.rb
	@mkdir -p build/gds
	$(KLAYOUT) -zz -rd out=$@ -r $<

build/lef/%.lef: build/gds/%.gds layout/write_lef.py cells/%.v
	@mkdir -p build/lef
	$(PYTHON) layout/write_lef.py $< $* $@ --verilog cells/$*.v

# refresh the committed views from the rebuilt ones
views: all
	cp $(LEF) lef/

# the project's tests, then the sign-off
check: all test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/knit.toml

clean:
	rm -rf build
