# acasampleclock: one Makefile. `make test` is what CI runs before `signoff run`.
PYTHON ?= python3
BUILD  := build

.PHONY: all test unit cosim loop-whole model logic-bench reset-test clean crossings start

all: cosim

test: cosim unit

unit:
	$(PYTHON) -m pytest -q tests

# The loop's logic as a Verilator library for ngspice's d_cosim (rule written with rtl/).
# `ngspice vlnggen` (ngspice's own script) runs Verilator and links the d_cosim shim. It names the
# library after the first argument ending in .v, so the wrapper goes in through a link of that name
# (Verilator reads every file as SystemVerilog). --x-initial-edge: rstb held low from time 0 resets
# the registers of the two-state model.
COSIM_DIR := $(BUILD)/cosim
COSIM_SO  := $(COSIM_DIR)/pll_ctrl_cosim.so
COSIM_SRC := rtl/pll_ctrl_cosim.sv $(filter-out rtl/pll_ctrl_cosim.sv,$(wildcard rtl/*.sv))

cosim: $(COSIM_SO)

$(COSIM_SO): $(COSIM_SRC) Makefile
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	ln -s $(CURDIR)/rtl/pll_ctrl_cosim.sv $(COSIM_DIR)/pll_ctrl_cosim.v
	cd $(COSIM_DIR) && HOME=$${HOME:-/tmp} ngspice vlnggen -- --top-module pll_ctrl_cosim \
	  --x-initial-edge --build-jobs 2 pll_ctrl_cosim.v $(addprefix $(CURDIR)/,$(filter-out rtl/pll_ctrl_cosim.sv,$(COSIM_SRC))) \
	  </dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: vlnggen made no $@"; exit 1; }

# The loop's whole transistor run (design review R10): over 30 minutes a corner, so CI runs the
# split (benches/loop.py without --whole) and this run is recorded by hand in docs/runs/loop-whole.md.
# Run folder build/runs/loop-whole/CORNER; CORNER is tt, ss or ff.
CORNER ?= tt
loop-whole: cosim
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --whole

# The real-number model (model/*.sv around the logic in rtl/*.sv), Icarus; top pll_rnm (plusargs in
# model/pll_rnm.sv); model/rnm.py drives it.
MODEL_VVP := $(BUILD)/model/pll_rnm.vvp
MODEL_SRC := $(wildcard model/*.sv) $(wildcard rtl/*.sv)

model: $(MODEL_VVP)

$(MODEL_VVP): $(MODEL_SRC) Makefile
	mkdir -p $(dir $@)
	iverilog -g2012 -s pll_rnm -o $@ $(MODEL_SRC)

# The logic's self-checking bench around the model, and the reset test (benches/logic.py; run
# folder build/runs/logic_bench).
logic-bench:
	$(PYTHON) benches/logic.py

# The logic's reset test (tb/pll_ctrl_reset_tb.sv), Icarus four-state: prints `reset_x = N`, the
# unknown output bits after reset (0 to pass); benches/logic.py reads it.
RESET_VVP := $(BUILD)/reset/pll_ctrl_reset_tb.vvp
RTL_SRC   := $(filter-out rtl/pll_ctrl_cosim.sv,$(wildcard rtl/*.sv))

reset-test: $(RESET_VVP)
	vvp -n $(RESET_VVP)

$(RESET_VVP): tb/pll_ctrl_reset_tb.sv $(RTL_SRC) Makefile
	mkdir -p $(dir $@)
	iverilog -g2012 -s pll_ctrl_reset_tb -o $@ tb/pll_ctrl_reset_tb.sv $(RTL_SRC)

# The logic through the kit's stock OpenROAD flow on ASAP7 (flow/run.sh, settings in flow/config.mk,
# constraints in flow/pll_ctrl.sdc): routed block, logs and reports in build/flow. benches/flow.py
# runs it and reads its reports; `$PYTHON_EXE flow/plot_layout.py` then draws docs/flow-layout.png.
.PHONY: flow
flow:
	bash flow/run.sh

clean:
	rm -rf $(BUILD)

# Start-up in minutes at one corner (CORNER, tt by default): the model bench's short transistor runs
# without its noise runs, the model fitted to them, a cold start from reset release at N = 16 and its
# plot in build/start/CORNER/ (benches/start.py).
CORNER ?= tt
start: model
	$(PYTHON) benches/start.py --corner $(CORNER)

# The crossings (specification section 11), outside CI: each block's shortest bench once at each
# condition that the three corners don't name; the ss corner itself is slow and cold. Results in
# build/crossings/NAME (signoff's table.md and values.csv), recorded by hand in docs/runs/crossings.md,
# misses too. Blocks: refrx (refrx), bbpd and retime (bbpd), div2, divn and retime (divider), obuf
# (obuf), sfreg (sfreg), dco (duty and range: the range rows are the ones a crossing moves most).
# Each condition runs even when the one before it failed (`-`): the misses are results to record.
# A run's time-outs are wall-clock: run it on a machine that is otherwise idle, not niced beside CI.
CROSS_BENCHES := refrx bbpd divider obuf sfreg duty range
CROSS_JOBS    ?= 4
crossings:
	-signoff sim signoff/pll.toml $(CROSS_BENCHES) --corner ss --at temp=125 -j $(CROSS_JOBS) --out $(BUILD)/crossings/ss_0v665_125c
	-signoff sim signoff/pll.toml $(CROSS_BENCHES) --corner ff --at vdd=0.665 -j $(CROSS_JOBS) --out $(BUILD)/crossings/ff_0v665_125c
	-signoff sim signoff/pll.toml $(CROSS_BENCHES) --corner ff --at temp=-40 -j $(CROSS_JOBS) --out $(BUILD)/crossings/ff_0v735_m40c
	-signoff sim signoff/pll.toml $(CROSS_BENCHES) --corner ss --at kr=0.8 --at kc=0.8 -j $(CROSS_JOBS) --out $(BUILD)/crossings/ss_passives_0v8
	-signoff sim signoff/pll.toml $(CROSS_BENCHES) --corner ff --at kr=1.2 --at kc=1.2 -j $(CROSS_JOBS) --out $(BUILD)/crossings/ff_passives_1v2
