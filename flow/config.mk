# Alcyra modulator in the kit's OpenROAD flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = alcyra_modulator
export DESIGN_NICKNAME = alcyra_modulator
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/alcyra_ntf_pkg.sv $(ROOT_DIR)/rtl/alcyra_modulator.sv
export SDC_FILE = $(FLOW_DIR)/modulator.sdc

# Give ABC the period in ps, because the flow reads only a literal period from the SDC
export ABC_CLOCK_PERIOD_IN_PS = 195312

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Repair at both Liberty extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold 0.1 ns past zero, because the flow times both corners in one session
# and the bench times each corner alone on the extracted design
export HOLD_SLACK_MARGIN = 0.1
