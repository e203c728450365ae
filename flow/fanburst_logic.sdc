# ============================================================================
# fanburst_logic.sdc : timing constraints of the burst logic
# ============================================================================

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
# Deser outputs after the word clock rises at the logic's clock root (deser
# bench with the four retiming banks on the word clock, tt, ss and ff, both
# temperature ends)
set deser_delay_min     1.472
set deser_delay_max     1.531

# Retiming bank input flop (pi_ret), worst of ss and ff at -5 and 105 C in
# both data directions, rounded up to 5 ps (scratch bisection runs of the
# bank, 2026-12-21: setup 11.3 ps and hold 43.7 ps, both at ss)
set bank_setup          0.015
set bank_hold           0.045

# Code pin charge up to vdd in pF, worst of the same runs (bank pins at ss,
# CTLE switch gates behind their 8 kohm filters at ff, run at -5 C only)
set bank_load_s0        0.017
set bank_load_s1        0.138
set bank_load_w0        0.017
set bank_load_w1        0.032
set bank_load_w2        0.032
set bank_load_w3        0.063
set bank_load_w4        0.124
set ctle_load           0.256

# Setup and hold left to the line card's capture registers at the pins,
# against the rise of word_clock_out (a budget set here, not a measurement)
set word_setup          1.0
set word_hold           1.0
set word_load           0.010

# System-side ports, one word of skew. The register port's address and data
# are held from reg_request until reg_acknowledge, and the access that takes
# them comes at least two word clocks after reg_request rises.
set system_delay        3.2
set port_delay          6.4
set system_load         0.010

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name clock -period 3.2 [get_ports clock]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]

set_load $bank_load_s0 [get_ports {pi_d0_s[0] pi_e0_s[0] pi_d1_s[0] pi_e1_s[0]}]
set_load $bank_load_s1 [get_ports {pi_d0_s[1] pi_e0_s[1] pi_d1_s[1] pi_e1_s[1]}]
set_load $bank_load_w0 [get_ports {pi_d0_w[0] pi_e0_w[0] pi_d1_w[0] pi_e1_w[0]}]
set_load $bank_load_w1 [get_ports {pi_d0_w[1] pi_e0_w[1] pi_d1_w[1] pi_e1_w[1]}]
set_load $bank_load_w2 [get_ports {pi_d0_w[2] pi_e0_w[2] pi_d1_w[2] pi_e1_w[2]}]
set_load $bank_load_w3 [get_ports {pi_d0_w[3] pi_e0_w[3] pi_d1_w[3] pi_e1_w[3]}]
set_load $bank_load_w4 [get_ports {pi_d0_w[4] pi_e0_w[4] pi_d1_w[4] pi_e1_w[4]}]
set_load $ctle_load   [get_ports {ctle_code[*]}]
set_load $word_load   [get_ports {data_out[*] edge_out[*] word_clock_out}]
set_load $system_load [get_ports {reg_read_data[*] reg_acknowledge locked timed_out cal_failed loop_latency[*]}]

# ----------------------------------------------------------------------------
# Deser words
# ----------------------------------------------------------------------------
set_input_delay -clock clock -max $deser_delay_max [get_ports {deser_data[*] deser_edge[*]}]
set_input_delay -clock clock -min $deser_delay_min [get_ports {deser_data[*] deser_edge[*]}]

# ----------------------------------------------------------------------------
# Interpolator codes
# ----------------------------------------------------------------------------
# The retiming banks take the codes on the falling edge of the word clock
set pi_ports [get_ports {pi_*_s[*] pi_*_w[*]}]
set_output_delay -clock clock -clock_fall -max $bank_setup         $pi_ports
set_output_delay -clock clock -clock_fall -min [expr {-$bank_hold}] $pi_ports

# ctle_code drives the CTLE's filtered switch gates and no register, and it
# settles over about 4 ns, so it is bounded to one word with no hold check.
set_max_delay $system_delay -to [get_ports {ctle_code[*]}]
set_false_path -hold -to [get_ports {ctle_code[*]}]

# ----------------------------------------------------------------------------
# Output words
# ----------------------------------------------------------------------------
# The line card captures on the rise of word_clock_out, half a word after
# the words change. The flow's resizer crashes on a generated clock whose
# source path is data to it, so the flow times the words against the word
# clock with the same budgets. The final timing sets
# FANBURST_FORWARDED_CLOCK and times them against word_clock_out itself.
set word_ports [get_ports {data_out[*] edge_out[*]}]
if {[info exists ::env(FANBURST_FORWARDED_CLOCK)] && $::env(FANBURST_FORWARDED_CLOCK)} {
  create_generated_clock -name word_clock_out -source [get_ports clock] -divide_by 2 \
    [get_ports word_clock_out]
  set word_reference word_clock_out
} else {
  set word_reference clock

  # The forwarded clock is data to the resizer here, and a bound as long as
  # the words' keeps its buffer chain from drifting a word away from them
  set_output_delay -clock clock -max $word_setup [get_ports word_clock_out]
}
set_output_delay -clock $word_reference -max $word_setup          $word_ports
set_output_delay -clock $word_reference -min [expr {-$word_hold}] $word_ports

# The words change only as word_clock_out falls, never on its rise, so the
# hold check takes the launch one word clock later.
set_multicycle_path -hold -start 1 -to $word_ports

# ----------------------------------------------------------------------------
# System clock crossings
# ----------------------------------------------------------------------------
# burst_start, reset and the register port cross through synchronisers into
# the word clock, so they keep a bound of one word and no hold check.
set system_inputs [get_ports {burst_start reset reg_request}]
set_max_delay $system_delay -ignore_clock_latency -from $system_inputs
set_false_path -hold -from $system_inputs

# The port's address and data are held stable around the access
set port_inputs [get_ports {reg_address[*] reg_write reg_write_data[*]}]
set_max_delay $port_delay -ignore_clock_latency -from $port_inputs
set_false_path -hold -from $port_inputs

# The register read data and status bits are read through the system side's
# own synchronisers.
set system_outputs [get_ports {reg_read_data[*] reg_acknowledge locked timed_out cal_failed loop_latency[*]}]
set_max_delay $system_delay -to $system_outputs
set_false_path -hold -to $system_outputs
