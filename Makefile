# ==============================================================================
# Makefile  Ledra build rules
# ==============================================================================

PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
STA      ?= sta
JOBS     ?= 2

# Every Python target runs in a virtual environment built from
# requirements.txt by the python3 on PATH. signoff starts the command and post
# benches with the caller's PATH, so the environment's bin comes first on it.
VENV     := .venv
PYTHON   := $(CURDIR)/$(VENV)/bin/python
VENV_OK  := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_SLOW  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib

CTRL_JSON  := build/ctrl/ledra_ctrl.json
CTRL_SPICE := build/spice/ledra_ctrl.spice

DIGITAL_RTL   := rtl/ledra_ctrl.sv rtl/ledra_counter.sv rtl/ledra_digital.sv
DIGITAL_MAPPED := build/digital/ledra_digital.mapped.json
DIGITAL_JSON  := build/digital/ledra_digital.json
DIGITAL_V     := build/digital/ledra_digital.v
DIGITAL_DRIVE := build/digital/drive_limits.log
DIGITAL_SPICE := build/spice/ledra_digital.spice

venv: $(VENV_OK)

.PHONY: venv all ctrl digital dac tables layout layout-png test transfer crossings mode-changes match-long trim-settle step-table model-report datasheet-plots system-corners counter-gates logic jitter flow clean clean-ctrl

all: ctrl digital dac tables layout

$(VENV_OK): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

ctrl: $(CTRL_SPICE)

# Map for area onto drive-1 cells, since every transistor slows the channel
# transient. The power-isolation and probe cells carry extra supply pins that
# the subcircuit has no port for, so abc must not pick them. Arguments: RTL
# files, top module.
define synthesise
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l $(@D)/yosys.log -p " \
	    read_liberty -lib $(HD_LIB); \
	    read_slang $(1); \
	    synth -top $(2) -flatten; \
	    dfflibmap -liberty $(HD_LIB) -dont_use *lpflow*; \
	    abc -liberty $(HD_LIB) -script +strash;dch,-f;map,-a \
	        -dont_use *lpflow* -dont_use *probe* -dont_use *clkinv* \
	        -dont_use *_0 -dont_use *_2 -dont_use *_4 -dont_use *_8; \
	    opt_clean -purge; \
	    tee -o $(@D)/stat.txt stat -liberty $(HD_LIB); \
	    write_json $@"
endef

$(CTRL_JSON): rtl/ledra_ctrl.sv Makefile
	$(call synthesise,$<,ledra_ctrl)

$(CTRL_SPICE): $(CTRL_JSON) scripts/ctrl_spice.py spice/ledra.spice $(VENV_OK)
	$(PYTHON) scripts/ctrl_spice.py $< $@ --kit $(HD_SPICE) --check spice/ledra.spice

clean-ctrl:
	rm -rf build/ctrl $(CTRL_SPICE)

# ------------------------------------------------------------------------------
# Control logic and period counter
# ------------------------------------------------------------------------------

digital: $(DIGITAL_SPICE)

# The counter's clock gate is a kit cell instantiated in the RTL, so it
# passes through synthesis as a black box.
$(DIGITAL_MAPPED): $(DIGITAL_RTL) Makefile
	$(call synthesise,$(DIGITAL_RTL),ledra_digital)

# abc maps for area with no regard to fanout: rst_n alone reaches 58 pins. Each
# net of more than 16 data pins is split behind buf_2 cells, and OpenSTA must
# then find every Liberty slew and capacitance limit met at ss_n40C_1v60, the
# slowest corner, under the flow's constraints. sta exits 0 after a Tcl error,
# so the check reads the script's last line.
$(DIGITAL_JSON): $(DIGITAL_MAPPED) scripts/fanout_buffers.py $(VENV_OK)
	$(PYTHON) scripts/fanout_buffers.py $< $@ --top ledra_digital

$(DIGITAL_V): $(DIGITAL_JSON)
	$(YOSYS) -q -p "read_json $<; write_verilog -noattr $@"

$(DIGITAL_DRIVE): $(DIGITAL_V) scripts/drive_limits.tcl flow/constraint.sdc
	LIMITS_LIB=$(HD_SLOW) LIMITS_NETLIST=$< LIMITS_TOP=ledra_digital \
	    LIMITS_SDC=flow/constraint.sdc $(STA) -no_init -no_splash -exit scripts/drive_limits.tcl > $@.new 2>&1
	@tail -n 1 $@.new | grep -qx "drive limits met" || { cat $@.new; echo "drive limits not met at ss_n40C_1v60" >&2; exit 1; }
	mv $@.new $@

$(DIGITAL_SPICE): $(DIGITAL_JSON) $(DIGITAL_DRIVE) scripts/ctrl_spice.py spice/ledra.spice $(VENV_OK)
	$(PYTHON) scripts/ctrl_spice.py $< $@ --top ledra_digital --kit $(HD_SPICE) --check spice/ledra.spice

# ------------------------------------------------------------------------------
# Trim DAC netlist
# ------------------------------------------------------------------------------

# The committed netlist must be what its script writes.
dac: spice/ledra_dac.spice $(VENV_OK)
	$(PYTHON) scripts/dac_netlist.py --check

# ------------------------------------------------------------------------------
# Oscillator core layout
# ------------------------------------------------------------------------------

# Always rewritten, since a planted layout fault patches only the script.
layout: $(VENV_OK)
	$(PYTHON) layout/ledra_osc.py --out build/gds/ledra_osc.gds

layout-png: layout
	$(PYTHON) scripts/layout_plot.py build/gds/ledra_osc.gds doc/ledra_osc_layout.png

# ------------------------------------------------------------------------------
# Sizing tables (gm/ID and delay, tt)
# ------------------------------------------------------------------------------

tables: $(VENV_OK)
	$(PYTHON) scripts/gmid.py
	$(PYTHON) scripts/delay_table.py

# ------------------------------------------------------------------------------
# Tests and the main job
# ------------------------------------------------------------------------------

test: $(VENV_OK)
	$(PYTHON) -m pytest -q tests

# Transfer of all four channels at tt, from the inl testbench's staircase
transfer: ctrl layout $(VENV_OK)
	signoff sim signoff/ledra.toml inl --corner tt
	PYTHONPATH=. $(PYTHON) scripts/transfer_plot.py build/signoff/ledra.sim.inl/spec/inl/tt doc/transfer_tt.png

# Block testbenches at the crossings and mode changes of the whole channel,
# outside CI. JOBS runs at a time, each into its own folder. A run that fails
# leaves no figure, which fails the table script.
crossings: ctrl layout $(VENV_OK)
	@mkdir -p build/crossings/logs
	$(PYTHON) scripts/crossings_table.py --list | xargs -P $(JOBS) -L 1 sh -c \
	    'signoff sim bench/crossings.toml $$0 --corner $$1 --out build/crossings/$$0/$$1 \
	    > build/crossings/logs/$$0.$$1.log 2>&1; head -n 1 build/crossings/logs/$$0.$$1.log' || true
	$(PYTHON) scripts/crossings_table.py build/crossings doc/crossings.rst

# Mode changes of the whole channel at the four corners, outside CI, JOBS runs
# at a time, each into its own folder. A run that fails leaves no figure,
# which the table lists as a miss and fails on.
MODE_BUILD ?= build/mode-changes

mode-changes: ctrl layout $(VENV_OK)
	@mkdir -p $(MODE_BUILD)/logs
	$(PYTHON) scripts/mode_table.py --list | xargs -P $(JOBS) -L 1 sh -c \
	    'signoff sim bench/modes.toml $$0 --corner $$1 --out $(MODE_BUILD)/$$0/$$1 \
	    > $(MODE_BUILD)/logs/$$0.$$1.log 2>&1; head -n 1 $(MODE_BUILD)/logs/$$0.$$1.log' || true
	$(PYTHON) scripts/mode_table.py $(MODE_BUILD) doc/mode_changes.rst

clean: clean-ctrl
	rm -rf build

# ------------------------------------------------------------------------------
# Long runs outside CI
# ------------------------------------------------------------------------------

# Trimmed and untrimmed spread over 32 fixed seeds at tt, in a folder of its own
match-long: ctrl layout $(VENV_OK)
	signoff sim signoff/ledra.toml match --corner tt --samples 32 -j 4 --out build/match-long || true
	$(PYTHON) scripts/match_long_report.py build/match-long/spec/values.csv doc/match_long.png

# transfer, supply, inl and match at tt, at the committed step and half of it
step-table: ctrl layout $(VENV_OK)
	$(PYTHON) scripts/step_table.py --out build/step -j $(JOBS)

# Periods after each trim code and input change, channel A at tt
trim-settle: ctrl layout $(VENV_OK)
	signoff sim bench/trim_settle.toml trim_settle --corner tt --out build/trim-settle

# Model bench at the four corners, then the model's records over them: full
# linearity, all 64 codes and the four channels (doc/model.rst)
MODEL_CORNERS := tt ss_cold ss_hot ff_hot

model-report: ctrl digital layout $(VENV_OK)
	@mkdir -p build/model
	echo $(MODEL_CORNERS) | tr ' ' '\n' | xargs -P $(JOBS) -I {} sh -c \
	    'signoff sim signoff/ledra.toml model --corner {} --out build/model/{} > build/model/{}.log 2>&1; head -n 1 build/model/{}.log'
	PYTHONPATH=. $(PYTHON) scripts/model_report.py build/model doc/model.rst doc/model_transfer.png

# Period counter testbench and reset test in Icarus
logic: $(VENV_OK)
	@mkdir -p build/logic
	SIGNOFF_DIR=$(CURDIR)/build/logic $(PYTHON) -m ledra.logic

# Jitter estimate at the four corners, each into its own folder
JITTER_CORNERS := tt ss_cold ss_hot ff_hot

jitter: ctrl digital layout $(VENV_OK)
	@mkdir -p build/jitter
	echo $(JITTER_CORNERS) | tr ' ' '\n' | xargs -P $(JOBS) -I {} sh -c \
	    'signoff sim signoff/ledra.toml jitter --corner {} --out build/jitter/{} > build/jitter/{}.log 2>&1; head -n 1 build/jitter/{}.log'

# ledra_digital from RTL to routed layout at the slow and fast corners
flow: $(VENV_OK)
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) -m ledra.flow

# Typical curves of the datasheet: INL and supply shift over the four corners,
# start-up at tt, each run in a folder of its own under build/plots
PLOT_RUNS := $(foreach c,$(MODEL_CORNERS),inl/$(c) supply/$(c)) startup/tt

datasheet-plots: ctrl digital layout $(VENV_OK)
	@mkdir -p build/plots/logs
	echo $(PLOT_RUNS) | tr ' ' '\n' | xargs -P $(JOBS) -I {} sh -c \
	    'bench=$${0%/*}; corner=$${0#*/}; signoff sim signoff/ledra.toml $$bench --corner $$corner \
	    --out build/plots/$$bench/$$corner > build/plots/logs/$$bench.$$corner.log 2>&1; \
	    head -n 1 build/plots/logs/$$bench.$$corner.log' {}
	PYTHONPATH=. $(PYTHON) scripts/datasheet_plots.py inl build/plots/inl doc/inl_corners.png
	PYTHONPATH=. $(PYTHON) scripts/datasheet_plots.py supply build/plots/supply doc/supply_shift.png
	PYTHONPATH=. $(PYTHON) scripts/datasheet_plots.py startup build/plots/startup doc/startup_tt.png

# Whole-channel deck with the kit-cell counter at the corners that CI leaves
# out for its run time, at the deck's own 0.25 ns step (Ledra integration
# step). bench/system.toml gives the runs the time they need.
SYSTEM_CORNERS := ss_cold ss_hot ff_hot

system-corners: ctrl digital layout $(VENV_OK)
	@mkdir -p build/system
	printf '%s\n' $(SYSTEM_CORNERS) | xargs -P $(JOBS) -I {} sh -c \
	    'signoff sim bench/system.toml current --corner {} --out build/system/{} > build/system/{}.log 2>&1; head -n 1 build/system/{}.log'

# Counter alone over one gate 0 at the full-scale and 0.10 V rates (1.4937
# and 0.33317 MHz, off the clock's breakpoints) at each corner, at the
# 0.25 ns step of the counter rows. 1 ns at tt and 0.5 ns at ss_hot passed
# the halving test at 6.5 MHz but gave wrong codes at 1.49 MHz (Ledra
# integration step).
COUNTER_STEP  := 0.25n
COUNTER_RATES := 1.4937e6 0.33317e6
COUNTER_RUNS  := $(foreach corner,tt ss_cold ss_hot ff_hot,$(foreach rate,$(COUNTER_RATES),$(corner):$(COUNTER_STEP):$(rate)))

counter-gates: digital $(VENV_OK)
	@mkdir -p build/counter-gates
	printf '%s\n' $(COUNTER_RUNS) | xargs -P $(JOBS) -I {} sh -c 'IFS=:; set -- $$1; \
	    signoff sim bench/system.toml counter --corner $$1 --at step=$$2 --at f_osc=$$3 \
	        --out build/counter-gates/$$1_$$3_$$2 > build/counter-gates/$$1_$$3_$$2.log 2>&1; \
	    head -n 1 build/counter-gates/$$1_$$3_$$2.log' sh {}
