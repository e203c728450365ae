// ============================================================================
// reset_tb.sv : unknown outputs of the logic after reset
// ============================================================================
`timescale 1ns / 1ps
module reset_tb;

  localparam int WINDOW    = 64;
  localparam int HANDSHAKE = 8;

  logic        clock = 1'b0;
  logic        reset;
  logic [31:0] deser_data;
  logic [31:0] deser_edge;
  logic        burst_start;
  logic        reg_request;
  logic [5:0]  reg_address;
  logic        reg_write;
  logic [15:0] reg_write_data;

  logic [15:0] reg_read_data;
  logic        reg_acknowledge;
  logic        word_clock_out;
  logic [63:0] data_out;
  logic [63:0] edge_out;
  logic [1:0]  pi_d0_s, pi_e0_s, pi_d1_s, pi_e1_s;
  logic [4:0]  pi_d0_w, pi_e0_w, pi_d1_w, pi_e1_w;
  logic [2:0]  ctle_code;
  logic        locked, timed_out, cal_failed;
  logic [3:0]  loop_latency;

  int          total    = 0;
  int          edges    = 0;
  int          failures = 0;
  logic        counting = 1'b0;
  logic        walking  = 1'b0;

  fanburst_logic dut (.*);

  always #1.6 clock = ~clock;

  function automatic int unknowns(input logic [63:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]))
        count++;
    return count;
  endfunction

  function automatic int output_unknowns();
    return unknowns(reg_read_data, 16) + unknowns(reg_acknowledge, 1) + unknowns(word_clock_out, 1)
         + unknowns(data_out, 64) + unknowns(edge_out, 64)
         + unknowns(pi_d0_s, 2) + unknowns(pi_e0_s, 2) + unknowns(pi_d1_s, 2) + unknowns(pi_e1_s, 2)
         + unknowns(pi_d0_w, 5) + unknowns(pi_e0_w, 5) + unknowns(pi_d1_w, 5) + unknowns(pi_e1_w, 5)
         + unknowns(ctle_code, 3) + unknowns(locked, 1) + unknowns(timed_out, 1)
         + unknowns(cal_failed, 1) + unknowns(loop_latency, 4);
  endfunction

  // ------------------------------------------------------------------------
  // Register port, four-phase handshake on the falling edge
  // ------------------------------------------------------------------------
  task automatic access(input logic [5:0] address, input logic write, input logic [15:0] value,
                        output logic [15:0] read);
    int waited;
    @(negedge clock);
    reg_address    = address;
    reg_write      = write;
    reg_write_data = value;
    reg_request    = 1'b1;
    waited = 0;
    do begin
      @(negedge clock);
      waited++;
    end while (reg_acknowledge !== 1'b1 && waited < HANDSHAKE);
    if (reg_acknowledge !== 1'b1)
      failures++;
    read = reg_read_data;
    reg_request = 1'b0;
    waited = 0;
    do begin
      @(negedge clock);
      waited++;
    end while (reg_acknowledge !== 1'b0 && waited < HANDSHAKE);
    if (reg_acknowledge !== 1'b0)
      failures++;
  endtask

  // ------------------------------------------------------------------------
  // Unknown outputs on every edge after reset, over the window and the walk
  // ------------------------------------------------------------------------
  always @(clock) begin
    if (counting) begin
      #0.1;
      total += output_unknowns();
      edges++;
    end
  end

  initial begin
    logic [15:0] read;
    reset          = 1'b1;
    burst_start    = 1'b0;
    reg_request    = 1'b0;
    reg_address    = '0;
    reg_write      = 1'b0;
    reg_write_data = '0;
    deser_data     = '0;
    deser_edge     = '0;
    repeat (3) @(posedge clock);
    #0.5 reset = 1'b0;
    counting = 1'b1;
    walking  = 1'b1;

    // burst start, held two word clocks
    repeat (4) @(negedge clock);
    burst_start = 1'b1;
    repeat (2) @(negedge clock);
    burst_start = 1'b0;

    // every address read, then every field written and read back
    for (int address = 0; address < 64; address++)
      access(6'(address), 1'b0, '0, read);
    for (int address = 0; address < 64; address++) begin
      access(6'(address), 1'b1, 16'(address * 7 + 1), read);
      access(6'(address), 1'b0, '0, read);
    end
    walking = 1'b0;
  end

  initial begin
    wait (counting);
    wait (!walking);
    while (edges < 2 * WINDOW)
      @(clock);
    #0.2;
    counting = 1'b0;
    $display("reset_outputs = %0d", 16 + 1 + 1 + 128 + 8 + 20 + 3 + 3 + 4);
    $display("reset_edges = %0d", edges);
    $display("reset_port_failures = %0d", failures);
    $display("reset_unknowns = %0d", total);
    $display("latency_words = %0d", loop_latency);
    $finish;
  end

endmodule
