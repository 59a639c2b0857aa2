SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_FLOW)/../../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# Yosys's own reader keeps the signed ports, and its netlist writer then prints 'input signed',
# which OpenROAD's Verilog reader rejects (STA-0171). The slang reader leaves the ports unsigned.
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
