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
  logic [7:0]  waiting;

  // Outputs change as half falls, so word_clock_out = half rises mid-word.
  // The first half loads on every edge, and only its load before a rising
  // half reaches the outputs. Each 16 output bits load on their own toggle,
  // which runs as ~half, because the kit's fan-out limit of 8 makes one
  // 128-load enable too slow. A toggle fed from its own output is not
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
      for (int i = 0; i < 2; i++) begin
        if (!waiting[i])
          data_out[16 * i +: 16] <= first_data[16 * i +: 16];
        if (!waiting[2 + i])
          data_out[32 + 16 * i +: 16] <= data_word[16 * i +: 16];
        if (!waiting[4 + i])
          edge_out[16 * i +: 16] <= first_edge[16 * i +: 16];
        if (!waiting[6 + i])
          edge_out[32 + 16 * i +: 16] <= edge_word[16 * i +: 16];
      end
    end
  end

endmodule
