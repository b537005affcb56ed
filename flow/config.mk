# ludra_judge on sky130hd with the stock flow (flow/flow_bench.py runs it)
LUDRA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ludra_judge
export DESIGN_NICKNAME = ludra_judge
export PLATFORM = sky130hd

export VERILOG_FILES = $(LUDRA_ROOT)/rtl/ludra_judge.sv
export SDC_FILE = $(LUDRA_ROOT)/flow/constraint.sdc

# slow and fast Liberty bound the filter's 1.62 to 1.98 V and -40 to 125 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SYNTH_ARGS = -noabc
export NUM_CORES ?= $(shell nproc)

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export HOLD_SLACK_MARGIN = 0.1
