// ============================================================================
// system_inputs.sv : crossings from the line card's system clock
// ============================================================================
module system_inputs (
  input  logic clock,
  input  logic reset,
  input  logic burst_start,
  input  logic reg_request,
  output logic word_reset,
  output logic start,
  output logic access,
  output logic reg_acknowledge
);

  logic start_level;
  logic start_last;
  logic request_level;
  logic request_last;
  logic request_taken;

  // Reset
  reset_synchroniser u_reset_synchroniser (.clock, .reset, .word_reset);

  // Burst start, taken on its rising edge. The system side holds it high
  // and then low for at least two word clocks (6.4 ns) each.
  synchroniser u_start_synchroniser (
    .clock, .reset(word_reset), .in(burst_start), .out(start_level)
  );

  // Register request, four-phase handshake. The system side holds
  // reg_address, reg_write and reg_write_data from raising reg_request
  // until it sees reg_acknowledge high, and reads reg_read_data then; it
  // raises reg_request again only after reg_acknowledge has fallen.
  synchroniser u_request_synchroniser (
    .clock, .reset(word_reset), .in(reg_request), .out(request_level)
  );

  always_ff @(posedge clock) begin
    if (word_reset) begin
      start_last    <= 1'b0;
      request_last  <= 1'b0;
      request_taken <= 1'b0;
    end else begin
      start_last    <= start_level;
      request_last  <= request_level;
      request_taken <= request_last;
    end
  end

  assign start           = start_level & ~start_last;
  assign access          = request_level & ~request_last;
  assign reg_acknowledge = request_taken;

endmodule
