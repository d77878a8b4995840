# ORFS design config of kp_block (flow/kp_block.v) for the ihp-sg13g2 platform.
# Run in place from $FLOW_HOME; `make block` (kudu_pulse.flow) passes WORK_HOME
# (build/block/orfs), NUM_CORES (nproc), KP_CELLS_DIR (the built cell GDS) and
# KP_CELLS (kudu_pulse.cells.laid_out()); the same run from the shell:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/block/orfs
KP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KP_REPO := $(abspath $(KP_FLOW)/..)
KP_CELLS_DIR ?= $(KP_REPO)/build/cells
ifeq ($(origin KP_CELLS),undefined)
KP_CELLS := $(shell cd $(KP_REPO) && python3 -c 'from kudu_pulse.cells import laid_out; print(" ".join(e.name for e in laid_out()))')
endif

export DESIGN_NAME = kp_block
export DESIGN_NICKNAME = kp_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KP_FLOW)/kp_block.v
export SDC_FILE = $(KP_FLOW)/kp_block.sdc

# our cells: LEF (committed), GDS (built by `make cells`), Liberty (characterized)
export ADDITIONAL_LEFS = $(foreach c,$(KP_CELLS),$(KP_REPO)/kudu_pulse/cells/lef/$(c).lef)
export ADDITIONAL_GDS = $(foreach c,$(KP_CELLS),$(KP_CELLS_DIR)/$(c).gds)
export ADDITIONAL_TYP_LIBS = $(KP_REPO)/kudu_pulse/cells/liberty/kudu_pulse_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(KP_REPO)/kudu_pulse/cells/liberty/kudu_pulse_slow_1p08V_125C.lib
# two timing corners (targets.toml [block.corners]): ORFS's read_liberty.tcl does
# define_corners and reads <CORNER>_LIB_FILES (kit + ours) for each; every step
# then sources the platform's setRC.tcl unscaled, for all corners alike
export CORNERS = typ slow
# never inferred or used by repair: only kp_block.v's own instances, kept by keep.tcl
export DONT_USE_CELLS += kp_*
export PRE_FLOORPLAN_TCL = $(KP_FLOW)/keep.tcl
export PRE_CTS_TCL = $(KP_FLOW)/cts.tcl

# a small block: its own die, a power grid without the kit's core ring
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.04 5.04 54.96 54.96
export PDN_TCL = $(KP_FLOW)/pdn.tcl
export PLACE_DENSITY = 0.45
# fill cells only (the kit's decap cells have been seen to break M1.b in its DRC)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
ifeq ($(origin NUM_CORES),undefined)
export NUM_CORES := $(shell nproc)
endif
