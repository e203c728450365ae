// ============================================================================
// word_pair.sv : final 1:2 stage to 64-bit words
// ============================================================================
module word_pair (
  input  logic        clock,
  input  logic        reset,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  output logic        half,
  output logic [63:0] data_out,
  output logic [63:0] edge_out
);

  logic [31:0] first_data;
  logic [31:0] first_edge;

  // Outputs change as half falls, so word_clock_out = half rises mid-word.
  // The first half loads on every edge to keep half's fan-out down, and
  // only its load before a rising half reaches the outputs.
  always_ff @(posedge clock) begin
    if (reset) begin
      half       <= 1'b0;
      first_data <= '0;
      first_edge <= '0;
      data_out   <= '0;
      edge_out   <= '0;
    end else begin
      half       <= ~half;
      first_data <= data_word;
      first_edge <= edge_word;
      if (half) begin
        data_out <= {data_word, first_data};
        edge_out <= {edge_word, first_edge};
      end
    end
  end

endmodule
