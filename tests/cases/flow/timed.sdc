###############################################################################
# Created by write_sdc
###############################################################################
current_design fanburst_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clock -period 3.2000 [get_ports {clock}]
set_propagated_clock [get_clocks {clock}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
