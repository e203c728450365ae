create_clock -name clock -period 3.2000 [get_ports {clock}]
set_timing_derate -cell_delay -early 0.9600
set_timing_derate -net_delay -early 0.9300
set_timing_derate -cell_delay -late 1.0800
set_timing_derate -net_delay -late 1.0500
set_timing_derate -cell_check -late 1.0100
