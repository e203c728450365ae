// ============================================================================
// reset_synchroniser.sv : asynchronous assert, synchronous release
// ============================================================================
module reset_synchroniser (
  input  logic clock,
  input  logic reset,
  output logic word_reset
);

  logic [1:0] released;

  // The only asynchronous flops of the logic: reset reaches them without a
  // clock, and every other flop takes word_reset synchronously.
  always_ff @(posedge clock or posedge reset) begin
    if (reset)
      released <= 2'b00;
    else
      released <= {released[0], 1'b1};
  end

  assign word_reset = ~released[1];

endmodule
