PDK_ROOT ?= /opt/pdk
CELLS := bias ring_vco quad_div clk_buf fb_div pfd charge_pump loop_filter quad_monitor
PYTHON ?= python3
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

NETLISTS := $(CELLS:%=build/cells/%.spice) build/indaq_pll.spice

.PHONY: all netlists check test signoff clean ring-drift
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@test -s $@

build/cells/%.spice: build/xschem/%.spice scripts/wire_caps.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/wire_caps.py $< > $@

build/indaq_pll.spice: spice/indaq_pll.spice scripts/wire_caps.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/wire_caps.py $< > $@

clean:
	rm -rf build

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/indaq.toml

check: netlists
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/indaq.toml

# longer sweeps, recorded in doc/
ring-drift: build/cells/ring_vco.spice build/cells/quad_div.spice
	@mkdir -p build/drift
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > build/drift/.spiceinit
	$(PYTHON) scripts/ring_drift.py --wire 1 --work build/drift > build/drift/drift_w1.txt
	$(PYTHON) scripts/ring_drift.py --wire 2 --work build/drift > build/drift/drift_w2.txt
