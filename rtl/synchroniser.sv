// ============================================================================
// synchroniser.sv : flop chain into the word-clock domain
// ============================================================================
module synchroniser #(
  parameter int STAGES = 2
) (
  input  logic clock,
  input  logic reset,
  input  logic in,
  output logic out
);

  // stages[0] may go metastable, so nothing but stages[1] reads it
  logic [STAGES-1:0] stages;

  always_ff @(posedge clock) begin
    if (reset)
      stages <= '0;
    else
      stages <= {stages[STAGES-2:0], in};
  end

  assign out = stages[STAGES-1];

endmodule
