# ==============================================================================
# Makefile  Ledra build rules
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
YOSYS    ?= yosys

HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

CTRL_JSON  := build/ctrl/ledra_ctrl.json
CTRL_SPICE := build/spice/ledra_ctrl.spice

.PHONY: all ctrl clean-ctrl

all: ctrl

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

ctrl: $(CTRL_SPICE)

# The power-isolation and probe cells carry extra supply pins that the
# subcircuit has no port for, so abc must not pick them.
$(CTRL_JSON): rtl/ledra_ctrl.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l build/ctrl/yosys.log -p " \
	    read_liberty -lib $(HD_LIB); \
	    read_slang $<; \
	    synth -top ledra_ctrl -flatten; \
	    abc -liberty $(HD_LIB) -dont_use *lpflow* -dont_use *probe*; \
	    opt_clean -purge; \
	    tee -o build/ctrl/stat.txt stat -liberty $(HD_LIB); \
	    write_json $@"

$(CTRL_SPICE): $(CTRL_JSON) scripts/ctrl_spice.py spice/ledra.spice
	$(PYTHON) scripts/ctrl_spice.py $< $@ --kit $(HD_SPICE) --check spice/ledra.spice

clean-ctrl:
	rm -rf build/ctrl $(CTRL_SPICE)
