// ============================================================================
// vote_counter.sv : Alexander votes and transition counts
// ============================================================================
module vote_counter (
  input  logic        clock,
  input  logic        reset,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  output logic [5:0]  early_count,
  output logic [5:0]  late_count,
  output logic [5:0]  data_count,
  output logic [5:0]  edge_count
);

  logic        last_data;
  logic        last_edge;
  logic [31:0] early;
  logic [31:0] late;
  logic [31:0] data_flip;
  logic [31:0] edge_flip;
  logic [4:0]  partial [8];

  // Boundary k lies between data bits k - 1 and k, with edge sample k - 1.
  // Boundary 0 takes bit 31 and edge 31 of the word before.
  logic [31:0] leading;
  logic [31:0] edge_sample;
  assign leading     = {data_word[30:0], last_data};
  assign edge_sample = {edge_word[30:0], last_edge};

  function automatic logic [4:0] count16(input logic [15:0] bits);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < 16; i++)
      total = total + 5'(bits[i]);
    return total;
  endfunction

  // Vote bits
  always_ff @(posedge clock) begin
    if (reset) begin
      last_data <= 1'b0;
      last_edge <= 1'b0;
      early     <= '0;
      late      <= '0;
      data_flip <= '0;
      edge_flip <= '0;
    end else begin
      last_data <= data_word[31];
      last_edge <= edge_word[31];
      data_flip <= leading ^ data_word;
      early     <= (leading ^ data_word) & ~(edge_sample ^ leading);
      late      <= (leading ^ data_word) & ~(edge_sample ^ data_word);
      edge_flip <= edge_sample ^ edge_word;
    end
  end

  // Two-cycle count, halves first
  always_ff @(posedge clock) begin
    if (reset) begin
      for (int i = 0; i < 8; i++)
        partial[i] <= '0;
      early_count <= '0;
      late_count  <= '0;
      data_count  <= '0;
      edge_count  <= '0;
    end else begin
      partial[0]  <= count16(early[15:0]);
      partial[1]  <= count16(early[31:16]);
      partial[2]  <= count16(late[15:0]);
      partial[3]  <= count16(late[31:16]);
      partial[4]  <= count16(data_flip[15:0]);
      partial[5]  <= count16(data_flip[31:16]);
      partial[6]  <= count16(edge_flip[15:0]);
      partial[7]  <= count16(edge_flip[31:16]);
      early_count <= 6'(partial[0]) + 6'(partial[1]);
      late_count  <= 6'(partial[2]) + 6'(partial[3]);
      data_count  <= 6'(partial[4]) + 6'(partial[5]);
      edge_count  <= 6'(partial[6]) + 6'(partial[7]);
    end
  end

endmodule
