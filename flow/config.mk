# Sequencer on sky130hd, from the RTL to a detailed route (flow/run.sh)
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tcam_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT)/rtl/tcam_seq.sv
export SDC_FILE = $(PROJECT)/flow/tcam_seq.sdc
# the latches with a reset map as in the project's own synthesis
export LATCH_MAP_FILE = $(PROJECT)/rtl/latch_map.v

# The flow repairs at both corners. At 1.60 V the cold Liberty is the slower one, and the
# hot one the faster, so both lie beyond the specification's slow and fast corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Every whole-macro bench simulates the routed sequencer at each corner of the
# specification. The kit's pfet_01v8_hvt at L = 0.5, in the delay gates and the long
# clock buffers and inverters, falls in a model bin whose parameters fail ngspice's check
# at the slow corner (negative Dsub and Pclm), so the flow may not use those cells; hold
# repair takes buffers instead.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
    sky130_fd_sc_hd__clkinvlp_2 sky130_fd_sc_hd__clkinvlp_4

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Two threads. On a machine shared with simulations, more threads only spin.
export NUM_CORES = 2

# The replies and the clock reach the u_* gates straight from their pins.
export DONT_BUFFER_PORTS = 1

export PDN_TCL = $(PROJECT)/flow/pdn.tcl
export PRE_DETAIL_PLACE_TCL = $(PROJECT)/flow/place.tcl
export PRE_CTS_TCL = $(PROJECT)/flow/place.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT)/flow/place.tcl
