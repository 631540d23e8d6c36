# Works both as `make -C rtl` and included from the repository root.
# A TEMP given to the top make comes here through MAKEFLAGS; iverilog would take it as its temporary folder
unexport TEMP
RTL_DIR   := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
RTL_BUILD := $(RTL_DIR)/../build/rtl
IVERILOG  ?= iverilog
VVP       ?= vvp
YOSYS     ?= yosys

LIMOS_CTRL_SOURCES := $(RTL_DIR)/limos_ctrl_cosim.sv $(RTL_DIR)/limos_ctrl.sv
LIMOS_CTRL_VVP     := $(RTL_BUILD)/limos_ctrl.vvp
LIMOS_CTRL_TB_VVP  := $(RTL_BUILD)/limos_ctrl_tb.vvp
LIMOS_LOGIC_SOURCES := $(RTL_DIR)/limos_logic.sv $(RTL_DIR)/limos_ctrl.sv $(RTL_DIR)/limos_readout.sv
LIMOS_MODEL_SOURCES := $(RTL_DIR)/../model/limos_model_tb.sv $(RTL_DIR)/../model/limos_analog_model.sv $(LIMOS_LOGIC_SOURCES)
LIMOS_MODEL_VVP     := $(RTL_BUILD)/limos_model_tb.vvp

.PHONY: rtl rtl-tb rtl-synth rtl-clean

rtl: $(LIMOS_CTRL_VVP) $(LIMOS_MODEL_VVP)

$(LIMOS_CTRL_VVP): $(LIMOS_CTRL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s limos_ctrl_cosim -o $@ $^

# the real-number model with the logic; the model bench compiles its own copy in its run folder
$(LIMOS_MODEL_VVP): $(LIMOS_MODEL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s limos_model_tb -o $@ $^

$(LIMOS_CTRL_TB_VVP): $(RTL_DIR)/tb/limos_ctrl_tb.sv $(RTL_DIR)/limos_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s limos_ctrl_tb -o $@ $^

# Self-checking testbench
rtl-tb: $(LIMOS_CTRL_TB_VVP)
	$(VVP) -n $<

# Quick synthesis check, no latches allowed
rtl-synth:
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/limos_logic_synth.log \
	  -p "read_slang $(LIMOS_LOGIC_SOURCES); synth -top limos_logic; select -assert-none t:\$$_DLATCH*; stat"

rtl-clean:
	rm -f $(LIMOS_CTRL_VVP) $(LIMOS_CTRL_TB_VVP) $(LIMOS_MODEL_VVP) $(RTL_BUILD)/limos_logic_synth.log
