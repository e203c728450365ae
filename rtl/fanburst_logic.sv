// ============================================================================
// fanburst_logic.sv : burst-mode receive logic, top level
// ============================================================================
module fanburst_logic
  import fanburst_pkg::*;
(
  input  logic        clock,
  input  logic        reset,

  // Deser cells, cell n = 4p + s, q_j on bit 4n + j
  input  logic [31:0] deser_data,
  input  logic [31:0] deser_edge,
  input  logic        burst_start,

  // Register port, system clock domain
  input  logic        reg_request,
  input  logic [5:0]  reg_address,
  input  logic        reg_write,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic        reg_acknowledge,

  // 156.25 MHz words
  output logic        word_clock_out,
  output logic [63:0] data_out,
  output logic [63:0] edge_out,

  // Interpolators and CTLE
  output logic [1:0]  pi_d0_s,
  output logic [4:0]  pi_d0_w,
  output logic [1:0]  pi_e0_s,
  output logic [4:0]  pi_e0_w,
  output logic [1:0]  pi_d1_s,
  output logic [4:0]  pi_d1_w,
  output logic [1:0]  pi_e1_s,
  output logic [4:0]  pi_e1_w,
  output logic [2:0]  ctle_code,

  // Status
  output logic        locked,
  output logic        timed_out,
  output logic        cal_failed,
  output logic [3:0]  loop_latency
);

  logic               word_reset;
  logic               start;
  logic               access;

  logic [31:0]        data_word;
  logic [31:0]        edge_word;
  logic               half;
  logic signed [6:0]  net_votes;
  logic signed [6:0]  edge_excess;
  logic signed [6:0]  edge_excess_next;
  logic [5:0]         data_count_next;
  logic [5:0]         edge_count_next;
  logic [5:0]         data_count;
  logic [5:0]         edge_count;

  logic [6:0]         word_errors;
  logic               checked;
  logic [15:0]        error_count;
  logic               clear_errors;

  logic [3:0]         channel;
  logic               calibrate;
  logic               override;
  logic [2:0]         decimation;
  logic [9:0]         timeout;
  logic [9:0]         timeout_next;
  logic [6:0]         detect_min;
  logic [6:0]         detect_min_next;
  logic [3:0]         settle;
  logic [3:0]         integral_gain;
  logic [6:0]         override_code;
  logic [6:0]         f;
  logic [5:0]         cal_width;
  logic [3:0]         cal_words;
  logic [2:0]         channel_ctle;

  logic               track;
  logic               fast;
  logic               rescale;
  logic               restart;
  logic               load;
  logic               step;
  logic               search_negative;
  logic               search_level;
  logic               shift;
  logic [6:0]         c_up;
  logic [6:0]         c_down;
  logic [6:0]         c_shift;
  logic [6:0]         c_f;
  logic [6:0]         c_up_f;
  logic [6:0]         c_down_f;
  logic [6:0]         c_shift_f;
  logic               clear;
  logic [6:0]         c;
  logic signed [11:0] freq;
  logic               decision;
  state_t             state;
  logic               cal_active;
  logic [4:0]         cal_point;
  logic [47:0]        cal_result;
  logic               table_write;
  logic [2:0]         table_code;

  logic               holding;
  logic [6:0]         held;
  logic [6:0]         active_c;
  logic [6:0]         active_d;
  logic [6:0]         active_f;
  logic [6:0]         sweep_f;
  logic [6:0]         c_plus_f;
  logic [6:0]         held_plus_f;
  logic               move_step;
  logic               move_shift;
  logic [6:0]         out_c;
  logic [6:0]         out_f;

  assign word_clock_out = half;
  assign loop_latency   = 4'(LATENCY_WORDS);
  assign sweep_f        = 7'(cal_point) - 7'd16;
  assign active_f       = cal_active ? sweep_f : f;

  // Codes of the loads that hang on the counts
  // A search step's direction and the half-UI move are decided late in the
  // cycle, so active_c and active_d leave them out (a search step with
  // level votes keeps c) and the code registers pick their codes.
  assign active_c       = holding ? held : c;
  assign active_d       = holding ? held_plus_f : step ? c_f : c_plus_f;
  assign move_step      = !holding && step;
  assign move_shift     = !holding && shift;

  // Data offsets summed for both sources of f, ahead of the select
  assign c_plus_f       = cal_active ? 7'(prefix_sum(12'(c), 12'(sweep_f)))
                                     : 7'(prefix_sum(12'(c), 12'(f)));
  assign held_plus_f    = cal_active ? 7'(prefix_sum(12'(held), 12'(sweep_f)))
                                     : 7'(prefix_sum(12'(held), 12'(f)));

  // System clock crossings
  system_inputs u_system_inputs (
    .clock, .reset, .burst_start, .reg_request, .word_reset, .start, .access, .reg_acknowledge
  );

  // Word path
  word_input u_word_input (
    .clock, .reset(word_reset), .deser_data, .deser_edge, .data_word, .edge_word
  );

  word_pair u_word_pair (
    .clock, .reset(word_reset), .data_word, .edge_word, .half, .data_out, .edge_out
  );

  vote_counter u_vote_counter (
    .clock, .reset(word_reset), .data_word, .edge_word,
    .net_votes, .edge_excess, .data_count, .edge_count,
    .data_count_next, .edge_count_next, .edge_excess_next
  );

  prbs7_checker u_prbs7_checker (
    .clock, .reset(word_reset), .half, .data_out, .clear(clear_errors),
    .word_errors, .checked, .error_count
  );

  // Control
  register_block u_register_block (
    .clock, .reset(word_reset), .access,
    .reg_address, .reg_write, .reg_write_data, .reg_read_data,
    .channel, .calibrate, .override, .decimation, .timeout, .timeout_next,
    .detect_min, .detect_min_next,
    .settle, .integral_gain, .override_code, .f, .cal_width,
    .cal_words, .channel_ctle, .clear_errors,
    .state(state), .locked, .timed_out, .cal_failed, .error_count, .c(out_c),
    .freq(freq), .cal_result, .table_write, .table_code
  );

  burst_sequencer u_burst_sequencer (
    .clock, .reset(word_reset), .burst_start(start),
    .calibrate, .timeout, .timeout_next, .detect_min_next, .settle, .cal_width,
    .cal_words, .channel_ctle,
    .net_votes, .edge_excess, .data_count, .edge_count,
    .data_count_next, .edge_count_next, .edge_excess_next, .word_errors, .checked,
    .c, .f(active_f), .decision, .track, .fast, .rescale, .restart,
    .load, .step, .search_negative, .search_level, .shift,
    .c_up, .c_down, .c_shift, .c_f, .c_up_f, .c_down_f, .c_shift_f, .clear,
    .state, .locked, .timed_out, .cal_failed, .cal_active, .cal_point,
    .ctle(ctle_code), .cal_result, .table_write, .table_code
  );

  loop_filter u_loop_filter (
    .clock, .reset(word_reset), .track, .fast, .rescale, .restart, .net_votes,
    .decimation, .integral_gain,
    .load, .step, .search_negative, .search_level, .shift, .c_up, .c_down, .c_shift,
    .clear, .c, .freq, .decision
  );

  code_override u_code_override (
    .clock, .reset(word_reset), .override, .override_code, .c, .holding, .held
  );

  pi_outputs u_pi_outputs (
    .clock, .reset(word_reset), .c(active_c), .d(active_d), .f(active_f),
    .c_up, .c_down, .c_shift, .d_up(c_up_f), .d_down(c_down_f), .d_shift(c_shift_f),
    .step(move_step), .negative(search_negative), .level(search_level), .shift(move_shift),
    .out_c, .out_f,
    .pi_d0_s, .pi_d0_w, .pi_e0_s, .pi_e0_w,
    .pi_d1_s, .pi_d1_w, .pi_e1_s, .pi_e1_w
  );

endmodule
