# Judcel on the sky130hd technology of OpenROAD-flow-scripts

JUDCEL_PLATFORM := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PROCESS = 130

# Views from a run of make in the library's root
export JUDCEL_HOME ?= $(abspath $(JUDCEL_PLATFORM)/../..)
export JUDCEL_LEF_DIR ?= $(JUDCEL_HOME)/build/lef
export JUDCEL_LIB_DIR ?= $(JUDCEL_HOME)/build/lib
export JUDCEL_GDS_DIR ?= $(JUDCEL_HOME)/build/gds
export JUDCEL_CELLS = judcel_tap_1 judcel_fill_1 judcel_conb_1 judcel_inv_1 judcel_buf_4 judcel_dcvsl_and4_1 judcel_edcvsl2_and4_1 judcel_th22_1

# The technology files are sky130hd's, read where they lie
export SKY130HD_DIR ?= $(FLOW_HOME)/platforms/sky130hd

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
# ORFS reads SC_LEF as one file, so it holds the site and the cells follow in ADDITIONAL_LEFS
export TECH_LEF = $(SKY130HD_DIR)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(JUDCEL_LEF_DIR)/judcel_12t.lef
export ADDITIONAL_LEFS += $(foreach cell,$(JUDCEL_CELLS),$(JUDCEL_LEF_DIR)/$(cell).lef)
export GDS_FILES = $(foreach cell,$(JUDCEL_CELLS),$(JUDCEL_GDS_DIR)/$(cell).gds) $(ADDITIONAL_GDS)

# Synthesis maps on the Liberty of CORNER, and OpenROAD times every corner in CORNERS
export TT_LIB_FILES = $(JUDCEL_LIB_DIR)/judcel__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export SS_LIB_FILES = $(JUDCEL_LIB_DIR)/judcel__ss_100C_1v60.lib $(ADDITIONAL_LIBS)
export CORNER ?= TT
export CORNERS ?= tt ss
export LIB_FILES = $($(CORNER)_LIB_FILES)

# The clocked gates are instantiated by hand and never mapped or sized. Their Liberty function
# describes one evaluation, and synthesis would read it as a plain AND with CLK as an input.
export DONT_USE_CELLS += judcel_dcvsl_and4_1 judcel_edcvsl2_and4_1 judcel_tap_1 judcel_fill_1

export FILL_CELLS ?= judcel_fill_1

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = judcel_conb_1 HI
export TIELO_CELL_AND_PORT = judcel_conb_1 LO
export MIN_BUF_CELL_AND_PORTS = judcel_buf_4 A X
export ABC_DRIVER_CELL = judcel_inv_1
export ABC_LOAD_IN_FF = 5

# The library has no adder, latch, clock gate or flip-flop to map to
export ADDER_MAP_FILE ?=

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = judcel_12t
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS ?= $(SKY130HD_DIR)/make_tracks.tcl
export PDN_TCL ?= $(JUDCEL_PLATFORM)/pdn.tcl
export TAP_CELL_NAME = judcel_tap_1
export TAPCELL_TCL ?= $(JUDCEL_PLATFORM)/tapcell.tcl

#-----------------------------------------------------
# Place
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60

#-----------------------------------------------------
# CTS
#-----------------------------------------------------
export CTS_BUF_LIST ?= judcel_buf_4

#-----------------------------------------------------
# Route
#-----------------------------------------------------
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(SKY130HD_DIR)/fastroute.tcl

#-----------------------------------------------------
# Parasitics, layout and IR drop
#-----------------------------------------------------
export LAYER_PARASITICS_FILE ?= $(SKY130HD_DIR)/setRC.tcl
export SET_RC_TCL ?= $(SKY130HD_DIR)/setRC.tcl
export RCX_RULES ?= $(SKY130HD_DIR)/rcx_patterns.rules
export KLAYOUT_TECH_FILE ?= $(SKY130HD_DIR)/sky130hd.lyt
export FILL_CONFIG ?= $(SKY130HD_DIR)/fill.json

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
