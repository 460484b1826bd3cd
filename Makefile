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

all: netlist rtl layout

# leaf schematics to subcircuits
netlist: $(NETLISTS)

build/sch/%.spice: xschem/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/sch $< >build/sch/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; cat build/sch/$*.log; exit 1; }

# calibration logic for d_cosim
rtl: build/rtl/cal_fsm.vvp

build/rtl/cal_fsm.vvp: rtl/cal_fsm.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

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

pytest:
	$(PYTHON) -m pytest -q tests

# everything from source, the tests, then the sign-off of each configuration
test: all pytest
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
