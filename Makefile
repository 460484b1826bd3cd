# vicinal-quad build, benches and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/sch/,$(addsuffix .spice,$(LEAVES)))
CORNER ?= tt

.PHONY: all netlist rtl sim test pytest logic signoff clean bench-inbuf bench-dly-tune bench-pd bench-pi

all: netlist rtl logic-spice layout

# leaf schematics to subcircuits
netlist: $(NETLISTS)

build/sch/%.spice: xschem/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/sch $< >build/sch/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; cat build/sch/$*.log; exit 1; }

# calibration logic for d_cosim
rtl: build/rtl/cal_fsm.vvp

build/rtl/cal_fsm.vvp: rtl/cal_fsm.sv rtl/cal_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY= -s cal_fsm -o $@ rtl/cal_fsm.sv rtl/cal_search.sv \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v

# calibration logic on the kit's cells, for the benches that need its current
.PHONY: logic-spice
logic-spice: build/logic/cal_fsm.spice

build/logic/cal_fsm.spice: rtl/cal_fsm.sv rtl/cal_search.sv tools/logic_spice.py
	$(PYTHON) tools/logic_spice.py --out build/logic

# drawn interpolator core: GDS from the Magic script, remade on every call
.PHONY: layout
layout:
	@mkdir -p build/layout && rm -f build/layout/pi_quad.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/pi_quad.tcl </dev/null >build/layout/pi_quad.log 2>&1 || { cat build/layout/pi_quad.log; exit 1; }
	@test -s build/layout/pi_quad.gds || { echo "magic wrote no build/layout/pi_quad.gds"; exit 1; }

# the top bench at typical and 0.8 GHz
sim: all
	signoff sim signoff/vicinal_quad.toml top --corner tt --at fclk=800e6

# each tap forced and trimmed at typical (the taps bench)
.PHONY: bench-taps
bench-taps: all
	signoff sim signoff/vicinal_quad.toml taps --corner tt

# drift after the single calibration: code found at one end of temperature (and supply at tt),
# path at the other end with the code held; CORNER=tt FCLK=800e6 by default
FCLK ?= 800e6
.PHONY: bench-drift drift-window
bench-drift: all
	signoff sim signoff/vicinal_quad.toml drift --corner $(CORNER) --at fclk=$(FCLK) -j 1 \
	  --out build/runs/drift_$(CORNER)_$(FCLK)

# recalibration window: code found at 27 C and the corner's supply, path at steps of temperature and
# supply around it; records in doc/bench_drift.md. signoff sim exits 1 here because the window
# prints none of the rows' figures, so success is the bench's own last line in its log.
DRIFT_FCLKS ?= 500e6 800e6
drift-window: all
	for fclk in $(DRIFT_FCLKS); do \
	  out=build/runs/drift_window_$(CORNER)_$$fclk; \
	  DRIFT_WINDOW=1 signoff sim signoff/vicinal_quad.toml drift --corner $(CORNER) --at fclk=$$fclk -j 1 \
	    --out $$out; \
	  grep -q '^cpu_s = ' $$out/spec/drift/*/command.log || exit 1; \
	done

# block runs, fitted model, cal_fsm against the model, and the transistor path at its code
.PHONY: bench-model
bench-model: all
	signoff sim signoff/vicinal_quad.toml model --corner $(CORNER) --at fclk=800e6

# model predictions of the drift cases: block runs at the ends that signoff has no corner for
# (two at a time, skipped where build/model_drift/ends/END/params.txt exists), then the model's
# search at one end and its figures at the other against the drift runs in build/runs/drift_*
.PHONY: model-drift
model-drift:
	$(PYTHON) tools/model_drift.py ends --jobs 2
	$(PYTHON) tools/model_drift.py predict

# top-bench variants at tt and 0.8 GHz (record in doc/): 1 input clock
# starting late, 2 rst_n released while en is low, 3 en pulsed low mid-search, 4 recalibration
# after done, 5 clock stopped after lock with en low and restarted at 0.5 GHz, 6 input duty
# 51 %, 7 clk_n 10 ps late; make -j7 variants runs them side by side
VARIANTS := 1 2 3 4 5 6 7
.PHONY: variants $(addprefix variant-,$(VARIANTS))
variants: $(addprefix variant-,$(VARIANTS))
$(addprefix variant-,$(VARIANTS)): variant-%: all
	signoff sim signoff/vicinal_quad.toml variants --corner tt --at fclk=800e6 --at variant=$* -j 1 \
	  --out build/runs/variant_$*

# CPU seconds of each bench of the last signoff run of every configuration
.PHONY: ci-times
ci-times:
	$(PYTHON) tools/ci_times.py $(wildcard build/signoff/*)

# datasheet plots from a sign-off run of vicinal_quad (RUN=build/signoff/vicinal_quad)
RUN ?= build/signoff/vicinal_quad
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) tools/plot_datasheet.py $(RUN) doc

# supply sensitivity of the replica R by element, CORNER=tt by default (record in
# doc/bench_dly_tune.md)
.PHONY: supply-breakdown
supply-breakdown: netlist
	@mkdir -p build/supply_breakdown/$(CORNER)
	set -o pipefail; $(PYTHON) tools/supply_breakdown.py --corner $(CORNER) \
	  --out build/supply_breakdown/$(CORNER) | tee build/supply_breakdown/$(CORNER)/figures.log

# block benches (records in doc/, not sign-off rows); CORNER=tt by default
bench-inbuf: netlist
	$(PYTHON) tools/run_block.py $(CORNER) benches/blocks/inbuf.sp fclk=0.8e9
	$(PYTHON) tools/run_block.py $(CORNER) benches/blocks/inbuf.sp fclk=0.5e9
	$(PYTHON) tools/run_block.py ff benches/blocks/inbuf_pwrdn.sp

bench-dly-tune: netlist
	$(PYTHON) tools/run_block.py tt benches/blocks/dly_tune_sweep.sp fclk=0.5e9 codes=1
	$(PYTHON) tools/run_block.py tt benches/blocks/dly_tune_sweep.sp fclk=0.8e9 codes=0
	for corner in tt ss ff ss_hot ff_cold ff_hot_lowv ss_rc_low ff_rc_high; do \
	  $(PYTHON) tools/run_block.py $$corner benches/blocks/dly_rules.sp fclk=0.5e9 || exit 1; \
	done
	$(PYTHON) tools/run_block.py ff benches/blocks/dly_tune_park.sp

bench-pi: netlist
	$(PYTHON) tools/run_block.py $(CORNER) benches/blocks/pi_transfer.sp fclk=0.8e9

bench-pd: netlist
	$(PYTHON) tools/run_block.py $(CORNER) benches/blocks/pd_skew.sp fclk=0.8e9

# logic bench alone
logic:
	$(PYTHON) tools/logic_bench.py

# calibration logic through the kit's stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

pytest:
	$(PYTHON) -m pytest -q tests

# everything from source, the tests, then the sign-off of each configuration
# The configurations run side by side, each with its own log, printed in turn at the end.
test: all pytest
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config >build/logs/signoff_$$name.log 2>&1; echo $$? >build/logs/signoff_$$name.rc ) & \
	  pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
