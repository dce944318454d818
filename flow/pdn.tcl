# Platform grid. The u_* gates are protected in the SDC, and the global connection skips
# protected instances, so they are released while their supply pins are connected.
set protected [get_cells u_*]
unset_dont_touch $protected
source $::env(PLATFORM_DIR)/pdn.tcl
set_dont_touch $protected
