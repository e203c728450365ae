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
  logic [3:0]  waiting;

  // Outputs change as half falls, so word_clock_out = half rises mid-word.
  // The first half loads on every edge, and only its load before a rising
  // half reaches the outputs. Each quarter of the outputs loads on its own
  // toggle, which runs as ~half, because the kit's fan-out limit of 8 makes
  // one 128-load enable too slow. A toggle fed from its own output is not
  // merged with half by synthesis.
  always_ff @(posedge clock) begin
    if (reset) begin
      half       <= 1'b0;
      waiting    <= '1;
      first_data <= '0;
      first_edge <= '0;
      data_out   <= '0;
      edge_out   <= '0;
    end else begin
      half       <= ~half;
      waiting    <= ~waiting;
      first_data <= data_word;
      first_edge <= edge_word;
      if (!waiting[0])
        data_out[31:0]  <= first_data;
      if (!waiting[1])
        data_out[63:32] <= data_word;
      if (!waiting[2])
        edge_out[31:0]  <= first_edge;
      if (!waiting[3])
        edge_out[63:32] <= edge_word;
    end
  end

endmodule
