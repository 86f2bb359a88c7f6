# ORFS configuration of the kit's 16-bit adder
#
# FLOW_VARIANT chooses the synthesis: "default" keeps the platform's, "noabc" gives yosys -noabc.

export DESIGN_NAME = adder16
export DESIGN_NICKNAME = kit_adder16
export PLATFORM = sky130hd

KIT_ADDER_HOME := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(KIT_ADDER_HOME)/adder16.v
export SDC_FILE = $(KIT_ADDER_HOME)/constraint.sdc

# buffer the ports with buf_2, as the library's wrapper buffers its inputs; left to itself, buffer_ports put the
# delay buffer clkdlybuf4s50_1 on every port of this design
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# the library's block is placed at 40% with a target density of 0.5
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50

ifeq ($(FLOW_VARIANT),noabc)
export SYNTH_ARGS = -noabc
else ifneq ($(FLOW_VARIANT),default)
$(error FLOW_VARIANT must be default or noabc, not "$(FLOW_VARIANT)")
endif
