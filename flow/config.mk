# codebias_drive on sky130hd

CODEBIAS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = codebias_drive
export PLATFORM = sky130hd

export VERILOG_FILES = $(CODEBIAS_ROOT)/rtl/codebias_drive.sv
export SDC_FILE = $(CODEBIAS_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time at 1.60 V and 1.95 V, the characterised supplies nearest the part's 1.62 and 1.98 V. At
# 1.60 V the cells are slower at -40 C than at 100 C, and their max_capacitance limits are lower,
# so ss_n40C_1v60 bounds both the setup paths and every driver's rated load. At 1.95 V the
# short paths are shortest at -40 C, so ff_n40C_1v95 is the hold corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The fast library sits 30 mV under the top supply, so hold is repaired with some margin.
export HOLD_SLACK_MARGIN = 0.1

# Buffer the ports with plain buffers, which the resizer then sizes to each load. Left to
# itself, buffer_ports picks a clock delay cell (clkdlybuf4s15_1) for every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# four decimals in 6_finish.rpt, which tools/flow_report.py reads
export PRE_FINAL_REPORT_TCL = $(CODEBIAS_ROOT)/flow/report_digits.tcl

# A small die: the whole run takes about a minute on two cores.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
