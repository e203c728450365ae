// ============================================================================
// vote_counter.sv : Alexander votes and transition counts
// ============================================================================
module vote_counter (
  input  logic        clock,
  input  logic        reset,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  output logic signed [6:0] net_votes,
  output logic signed [6:0] edge_excess,
  output logic [5:0]  data_count,
  output logic [5:0]  edge_count,
  output logic [5:0]  data_count_next,
  output logic [5:0]  edge_count_next,
  output logic signed [6:0] edge_excess_next
);

  logic        last_data;
  logic        last_edge;
  logic [2:0]  early_quad [8];
  logic [2:0]  late_quad  [8];
  logic [2:0]  data_quad  [8];
  logic [2:0]  edge_quad  [8];
  logic [4:0]  partial [8];

  // Boundary k lies between data bits k - 1 and k, with edge sample k - 1.
  // Boundary 0 takes bit 31 and edge 31 of the word before.
  logic [31:0] leading;
  logic [31:0] edge_sample;
  logic [31:0] early;
  logic [31:0] late;
  logic [31:0] data_flip;
  logic [31:0] edge_flip;
  assign leading     = {data_word[30:0], last_data};
  assign edge_sample = {edge_word[30:0], last_edge};
  assign data_flip   = leading ^ data_word;
  assign early       = data_flip & ~(edge_sample ^ leading);
  assign late        = data_flip & ~(edge_sample ^ data_word);
  assign edge_flip   = edge_sample ^ edge_word;

  function automatic logic [2:0] count4(input logic [3:0] bits);
    return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
  endfunction

  function automatic logic [4:0] sum4(input logic [2:0] a, input logic [2:0] b,
                                      input logic [2:0] c, input logic [2:0] d);
    return (5'(a) + 5'(b)) + (5'(c) + 5'(d));
  endfunction

  // Vote bits counted in fours
  always_ff @(posedge clock) begin
    if (reset) begin
      last_data <= 1'b0;
      last_edge <= 1'b0;
      for (int i = 0; i < 8; i++) begin
        early_quad[i] <= '0;
        late_quad[i]  <= '0;
        data_quad[i]  <= '0;
        edge_quad[i]  <= '0;
      end
    end else begin
      last_data <= data_word[31];
      last_edge <= edge_word[31];
      for (int i = 0; i < 8; i++) begin
        early_quad[i] <= count4(early[4 * i +: 4]);
        late_quad[i]  <= count4(late[4 * i +: 4]);
        data_quad[i]  <= count4(data_flip[4 * i +: 4]);
        edge_quad[i]  <= count4(edge_flip[4 * i +: 4]);
      end
    end
  end

  assign data_count_next  = 6'(partial[4]) + 6'(partial[5]);
  assign edge_count_next  = 6'(partial[6]) + 6'(partial[7]);
  assign edge_excess_next = (7'(partial[6]) + 7'(partial[7])) - (7'(partial[4]) + 7'(partial[5]));

  // Halves, then the word. The loop takes only early less late, and the
  // half-UI test compares edge and data flips, so both differences are
  // registered and the sums behind them carry one operand less.
  always_ff @(posedge clock) begin
    if (reset) begin
      for (int i = 0; i < 8; i++)
        partial[i] <= '0;
      net_votes   <= '0;
      edge_excess <= '0;
      data_count  <= '0;
      edge_count  <= '0;
    end else begin
      partial[0]  <= sum4(early_quad[0], early_quad[1], early_quad[2], early_quad[3]);
      partial[1]  <= sum4(early_quad[4], early_quad[5], early_quad[6], early_quad[7]);
      partial[2]  <= sum4(late_quad[0], late_quad[1], late_quad[2], late_quad[3]);
      partial[3]  <= sum4(late_quad[4], late_quad[5], late_quad[6], late_quad[7]);
      partial[4]  <= sum4(data_quad[0], data_quad[1], data_quad[2], data_quad[3]);
      partial[5]  <= sum4(data_quad[4], data_quad[5], data_quad[6], data_quad[7]);
      partial[6]  <= sum4(edge_quad[0], edge_quad[1], edge_quad[2], edge_quad[3]);
      partial[7]  <= sum4(edge_quad[4], edge_quad[5], edge_quad[6], edge_quad[7]);
      net_votes   <= (7'(partial[0]) + 7'(partial[1])) - (7'(partial[2]) + 7'(partial[3]));
      edge_excess <= edge_excess_next;
      data_count  <= data_count_next;
      edge_count  <= edge_count_next;
    end
  end

endmodule
