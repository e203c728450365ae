create_clock -name clock -period 3.2000 [get_ports {clock}]
set_timing_derate -late 1.0500
