PDK_ROOT ?= /opt/pdk
CELLS := bias ring_vco quad_div clk_buf fb_div pfd charge_pump loop_filter quad_monitor vc_window
PYTHON ?= python3
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

NETLISTS := $(CELLS:%=build/cells/%.spice) build/indaq_pll.spice

.PHONY: all netlists check test unit-tests signoff clean ring-drift plot-ring-drift band-cover plots loop-full plot-loop-full model-params loop-polarity loop loop-full-agreement results-table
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
	$(PYTHON) -m pytest -q tests --ignore=tests/long

# signoff gives each fault's reruns -j over the number of faults: at 8 the pump fault's six model bench runs
# went two at a time in three rounds, at 9 they go three at a time in two (doc/ci.rst)
SIGNOFF_JOBS ?= 9
signoff: netlists
	signoff run signoff/indaq.toml -j $(SIGNOFF_JOBS)

# the unit tests run beside the sign-off run and print when they end, so the verdict stays its last line
check: netlists rtl
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	$(MAKE) --no-print-directory -j2 unit-tests signoff

unit-tests:
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests --ignore=tests/long > build/unit-tests.log 2>&1; status=$$?; cat build/unit-tests.log; exit $$status

# longer sweeps, recorded in doc/
ring-drift: build/cells/ring_vco.spice build/cells/quad_div.spice
	@mkdir -p build/drift
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > build/drift/.spiceinit
	$(PYTHON) scripts/ring_drift.py --wire 1 --work build/drift > build/drift/drift_w1.txt
	$(PYTHON) scripts/ring_drift.py --wire 2 --work build/drift > build/drift/drift_w2.txt

# the drift plot of doc/ring_drift.rst, from the last make ring-drift
plot-ring-drift:
	$(PYTHON) scripts/plot_ring_drift.py build/drift/drift_w1.txt doc/ring_drift.png --process ss \
	  --title "ring drift at ss, wire = 1, schematic (make ring-drift): kept band's lock vctrl"

# doc plots from the last whole signoff run
RUNS := build/signoff/indaq/spec
plots:
	$(PYTHON) scripts/plot_ring.py doc/ring_bands.png tt=$(RUNS)/ring/tt_wire_1/run.log ss=$(RUNS)/ring/ss_wire_1/run.log ff=$(RUNS)/ring/ff_wire_1/run.log --title "ring_vco bands, schematic, wire = 1 (signoff run, ring bench)"
	$(PYTHON) scripts/plot_lock.py $(RUNS)/loop/tt_wire_1/loop_lock.npz doc/lock_tt.png --run "loop bench settling run, tt, wire = 1, schematic"

# band search (the RTL in Icarus) and band tracking across the seam, from the last whole signoff run's
# model bench tables, with the ring bench's log of each point where it is there
band-cover:
	$(PYTHON) scripts/band_cover.py $(sort $(wildcard $(RUNS)/model/*_wire_*/indaq_params.txt))

# the whole transistor loop's lock plot, after make loop-full at tt
plot-loop-full:
	$(PYTHON) scripts/plot_lock.py build/loop-full/tt_w1/loop_lock.npz doc/lock_full_tt.png --run "make loop-full, whole transistor loop, tt, wire = 1, schematic"

# whole transistor loop at one corner, outside CI, about two CPU hours
CORNER ?= tt
WIRE ?= 1
loop-full: netlists
	@mkdir -p build/loop-full
	cat $(CELLS:%=build/cells/%.spice) > build/loop-full/cells.spice
	$(PYTHON) bench/loop.py --mode full --corner $(CORNER) --wire $(WIRE) --cells build/loop-full/cells.spice \
	  --dir build/loop-full/$(CORNER)_w$(WIRE) --settle 112 --tmax 2.5e-12 > build/loop-full/$(CORNER)_w$(WIRE).txt \
	  2> build/loop-full/$(CORNER)_w$(WIRE).log; \
	  status=$$?; cat build/loop-full/$(CORNER)_w$(WIRE).txt; exit $$status

# logic: lint, synthesis against the kit's RVT typical Liberty, ideal-clock bench and reset test, without the flow
RTL_SRC := $(wildcard rtl/*.sv)
.PHONY: rtl flow
rtl:
	verilator --lint-only -Wall --top-module indaq_ctrl $(RTL_SRC)
	$(PYTHON) scripts/rtl_synth.py --waivers scripts/rtl_waivers.txt --work build/rtl/synth $(RTL_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/ctrl_tb.vvp -s ctrl_tb $(RTL_SRC) tb/ctrl_tb.sv
	vvp -n build/rtl/ctrl_tb.vvp > build/rtl/ctrl_tb.log; status=$$?; grep -v '^ok' build/rtl/ctrl_tb.log; \
	  test $$status -eq 0 && grep -qx 'failures = 0' build/rtl/ctrl_tb.log
	$(PYTHON) tb/reset.py --work build/rtl/reset

# the logic through the kit's OpenROAD flow to the final report at its slow and fast Liberty, the script that
# the flow bench runs in CI (three cores, 19 to 22 CPU minutes)
flow:
	$(PYTHON) flow/run.py build/flow

# real-number model: builds in Icarus, lints in Verilator; the logic bench closes it around the logic
MODEL_SRC := model/indaq_model.sv $(wildcard model/*_rnm.sv) $(RTL_SRC)
.PHONY: model logic
model:
	@mkdir -p build/model
	iverilog -g2012 -Imodel -o build/model/indaq_model.vvp -s indaq_model $(MODEL_SRC)
	verilator --lint-only --timing -Wno-fatal -Wno-lint -Wno-style -Imodel --top-module indaq_model $(MODEL_SRC)
logic:
	bash tb/logic.sh

# typical model parameter file for the logic bench and SoC testbenches (model bench at tt, wire 1, about 2 CPU minutes)
model-params: netlists
	@mkdir -p build/model-params
	cat $(CELLS:%=build/cells/%.spice) > build/model-params/cells.spice
	$(PYTHON) bench/loop.py --mode model --corner tt --wire 1 --cells build/model-params/cells.spice --dir build/model-params/tt_w1
	cp build/model-params/tt_w1/indaq_params.txt model/indaq_params_tt.txt

# up and dn swapped in a copy: the split bench must read unlocked; about 20 CPU minutes, outside CI
loop-polarity: netlists
	$(PYTHON) -m pytest -q tests/long/test_loop_polarity.py

# the split loop bench at one corner outside sign-off, with its steps on the terminal
loop: netlists
	@mkdir -p build/loop
	cat $(CELLS:%=build/cells/%.spice) > build/loop/cells.spice
	$(PYTHON) bench/loop.py --mode loop --corner $(CORNER) --wire $(WIRE) --cells build/loop/cells.spice \
	  --dir build/loop/$(CORNER)_w$(WIRE)

# model_error_pct against a make loop-full run, with the model bench's parameter file of that corner
loop-full-agreement:
	@test -n "$(PARAMS)" || { echo "PARAMS: the model bench's parameter file of $(CORNER), wire $(WIRE)"; exit 1; }
	$(PYTHON) scripts/loop_full_agreement.py build/loop-full/$(CORNER)_w$(WIRE) build/loop-full/$(CORNER)_w$(WIRE).log \
	  $(PARAMS) --corner $(CORNER) --wire $(WIRE)

# the datasheet's results table from a whole signoff run's folder
REPORT ?= build/signoff/indaq
results-table:
	@test -n "$(RUN)" || { echo "RUN: the run, as the datasheet names it"; exit 1; }
	$(PYTHON) scripts/results_table.py $(REPORT) --run "$(RUN)"

# the quad bench at one corner outside sign-off, about 4 CPU minutes
.PHONY: quad
quad: netlists
	@mkdir -p build/quad
	cat $(CELLS:%=build/cells/%.spice) > build/quad/cells.spice
	$(PYTHON) bench/quad.py --corner $(CORNER) --wire $(WIRE) --cells build/quad/cells.spice \
	  --dir build/quad/$(CORNER)_w$(WIRE)

# the window bench at one corner outside sign-off, about 2 CPU minutes
.PHONY: window
window: netlists
	@mkdir -p build/window
	cat $(CELLS:%=build/cells/%.spice) > build/window/cells.spice
	$(PYTHON) bench/window.py --corner $(CORNER) --wire $(WIRE) --cells build/window/cells.spice \
	  --dir build/window/$(CORNER)_w$(WIRE)

# phase noise by source at the worst lock point of one model bench run, from its table (by default tt, wire 2
# of the last whole signoff run, the worst run at commit 5a24396)
NOISE_RUN ?= $(RUNS)/model/tt_wire_2
NOISE_LABEL ?= signoff run, model bench, tt, wire = 2
.PHONY: plot-phase-noise
plot-phase-noise:
	$(PYTHON) scripts/plot_phase_noise.py $(NOISE_RUN)/phase_noise.txt doc/phase_noise.png --run "$(NOISE_LABEL)"

# each block's shortest bench at the crossings of the specification's ranges, wire = 1, one bench at a time,
# outside CI; runs and verdicts in build/crossings/, the table for doc/crossings.rst in build/crossings/table.rst
.PHONY: crossings
crossings: netlists
	$(PYTHON) scripts/crossings.py --out build/crossings

# the monitor bench at one corner, outside sign-off: the split bench that sign-off runs, about 4 CPU minutes;
# monitor-full runs each case's whole transistor deck, 75 CPU minutes at tt, wire 1 and the 2 ps step
.PHONY: monitor monitor-full
monitor monitor-full: RUN = $(if $(filter monitor-full,$@),full_)$(CORNER)_w$(WIRE)
monitor monitor-full: netlists
	@mkdir -p build/monitor
	cat $(CELLS:%=build/cells/%.spice) > build/monitor/cells.spice
	$(PYTHON) bench/monitor.py --mode $(if $(filter monitor-full,$@),full,split) --corner $(CORNER) --wire $(WIRE) \
	  --cells build/monitor/cells.spice --dir build/monitor/$(RUN) > build/monitor/$(RUN).txt 2> build/monitor/$(RUN).log; \
	  status=$$?; cat build/monitor/$(RUN).txt; exit $$status

# quad_monitor's filter: time to a quarter LSB after a step of its input through the gate's buffer, at tt, ss
# and ff and both wire loads, against mon_seq's settle; two ngspice runs at once
.PHONY: monitor-settle monitor-agreement
monitor-settle: netlists
	$(PYTHON) bench/monitor_settle.py --cells build/cells/quad_monitor.spice --dir build/monitor_settle

# doc/monitor_agreement.rst from the last make monitor-full and make monitor at one corner; RUN_NOTE names the runs
monitor-agreement:
	$(PYTHON) scripts/monitor_agreement.py --full build/monitor/full_$(CORNER)_w$(WIRE) \
	  --split build/monitor/$(CORNER)_w$(WIRE) --run "$(RUN_NOTE)" --out doc/monitor_agreement.rst
