// ============================================================================
// word_input.sv : deser capture and stream map reversal
// ============================================================================
module word_input (
  input  logic        clock,
  input  logic        reset,
  input  logic [31:0] deser_data,
  input  logic [31:0] deser_edge,
  output logic [31:0] data_word,
  output logic [31:0] edge_word
);

  // Deser cell n = 4p + s carries demux output p of sampler s, and its
  // q_j sits on bus bit 4n + j. That bit is word bit 8j + 4p + s = 8j + n.
  function automatic logic [31:0] unmap(input logic [31:0] bus);
    logic [31:0] word;
    for (int n = 0; n < 8; n++)
      for (int j = 0; j < 4; j++)
        word[8 * j + n] = bus[4 * n + j];
    return word;
  endfunction

  always_ff @(posedge clock) begin
    if (reset) begin
      data_word <= '0;
      edge_word <= '0;
    end else begin
      data_word <= unmap(deser_data);
      edge_word <= unmap(deser_edge);
    end
  end

endmodule
