// ============================================================================
// reset_tb.sv : unknown outputs of the logic after reset
// ============================================================================
`timescale 1ns / 1ps
module reset_tb;

  logic        clock = 1'b0;
  logic        reset;
  logic [31:0] deser_data;
  logic [31:0] deser_edge;
  logic        burst_start;
  logic [5:0]  reg_address;
  logic        reg_write;
  logic [15:0] reg_write_data;

  logic [15:0] reg_read_data;
  logic        word_clock_out;
  logic [63:0] data_out;
  logic [63:0] edge_out;
  logic [1:0]  pi_d0_s, pi_e0_s, pi_d1_s, pi_e1_s;
  logic [4:0]  pi_d0_w, pi_e0_w, pi_d1_w, pi_e1_w;
  logic [2:0]  ctle_code;
  logic        locked, timed_out, cal_failed;
  logic [3:0]  loop_latency;

  fanburst_logic dut (.*);

  always #1.6 clock = ~clock;

  function automatic int unknowns(input logic [63:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]))
        count++;
    return count;
  endfunction

  // Every input is driven from time zero except the deser words, which
  // stay unknown through reset as they would before the lane settles.
  initial begin
    int total;
    reset          = 1'b1;
    burst_start    = 1'b0;
    reg_address    = '0;
    reg_write      = 1'b0;
    reg_write_data = '0;
    deser_data     = 'x;
    deser_edge     = 'x;
    repeat (3) @(posedge clock);
    #0.5 reset = 1'b0;
    @(negedge clock);

    total = unknowns(reg_read_data, 16) + unknowns(word_clock_out, 1)
          + unknowns(data_out, 64) + unknowns(edge_out, 64)
          + unknowns(pi_d0_s, 2) + unknowns(pi_e0_s, 2) + unknowns(pi_d1_s, 2) + unknowns(pi_e1_s, 2)
          + unknowns(pi_d0_w, 5) + unknowns(pi_e0_w, 5) + unknowns(pi_d1_w, 5) + unknowns(pi_e1_w, 5)
          + unknowns(ctle_code, 3) + unknowns(locked, 1) + unknowns(timed_out, 1)
          + unknowns(cal_failed, 1) + unknowns(loop_latency, 4);
    $display("reset_outputs = %0d", 16 + 1 + 128 + 8 + 20 + 3 + 3 + 4);
    $display("reset_unknowns = %0d", total);
    $display("latency_words = %0d", loop_latency);
    $finish;
  end

endmodule
