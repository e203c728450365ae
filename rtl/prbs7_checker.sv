// ============================================================================
// prbs7_checker.sv : self-synchronising PRBS7 checker on 64-bit words
// ============================================================================
module prbs7_checker
  import fanburst_pkg::*;
(
  input  logic        clock,
  input  logic        reset,
  input  logic        half,
  input  logic [63:0] data_out,
  input  logic        clear,
  output logic [6:0]  word_errors,
  output logic        checked,
  output logic [15:0] error_count
);

  // history[0] is the latest bit received. predicting is ~sync, held in a
  // flop of its own that only the mismatch select reads, because sync's
  // 64-load select through fan-out 8 buffers cost the mismatch its margin.
  // For the same reason history_n, an inverted copy of history, feeds the
  // upper half of the predicted run.
  logic [6:0]  history;
  logic [6:0]  history_n;
  logic [6:0]  history_next;
  logic        sync;
  logic        predicting;
  logic        sync_next;

  // The run that history predicts, registered on the edge between words
  logic [63:0] expected;

  // A word every second cycle, counted over the next six edges: mismatch,
  // eight partial counts, two half counts, the word's count, then the low
  // and high parts of the running count. expected, mismatch, partial,
  // halves and the count's parts load on every edge to keep half's fan-out
  // down, and their loads between words are never read.
  logic [63:0] mismatch;
  logic        mismatch_in_sync;
  logic [3:0]  partial [8];
  logic        partial_in_sync;
  logic [5:0]  halves [2];
  logic        halves_in_sync;
  logic        word_in_sync;
  logic        too_many;
  logic        pending;
  logic [7:0]  count_low;
  logic [8:0]  count_high;
  logic        count_ones;

  logic [6:0]  run_masks [71];
  logic [63:0] history_run;
  logic [63:0] predicted;
  logic [6:0]  expected_last;
  logic [6:0]  received_last;
  logic [70:0] received_run;
  logic [6:0]  word_total;
  logic        lose;

  // Balanced, so that synthesis does not chain the eight bits
  function automatic logic [3:0] count8(input logic [7:0] bits);
    logic [2:0] low;
    logic [2:0] high;
    low  = (3'(bits[0]) + 3'(bits[1])) + (3'(bits[2]) + 3'(bits[3]));
    high = (3'(bits[4]) + 3'(bits[5])) + (3'(bits[6]) + 3'(bits[7]));
    return 4'(low) + 4'(high);
  endfunction

  // Expected and self-predicted bits
  always_comb begin
    // Each bit of the run is a fixed parity of the seven history bits, so
    // the masks are constants and no bit waits on the bit before it.
    for (int i = 0; i < 7; i++)
      run_masks[i] = 7'(1) << (6 - i);
    for (int n = 7; n < 71; n++)
      run_masks[n] = run_masks[n - 6] ^ run_masks[n - 7];

    for (int i = 0; i < 7; i++)
      received_run[6 - i] = history[i];
    received_run[70:7] = data_out;
    for (int n = 0; n < 64; n++) begin
      history_run[n] = (n < 32) ? ^(history & run_masks[n + 7]) : ^(~history_n & run_masks[n + 7]);
      predicted[n]   = received_run[n + 1] ^ received_run[n];
    end
    for (int i = 0; i < 7; i++) begin
      expected_last[i] = expected[63 - i];
      received_last[i] = data_out[63 - i];
    end
  end

  // Word count and sync: a word checked in sync with too many errors drops
  // it two words late, and a clean word gives it
  assign word_total = 7'(halves[0]) + 7'(halves[1]);
  assign lose       = sync & word_in_sync & too_many;
  assign sync_next  = half ? sync | (mismatch == '0 && history != '0) : sync & ~lose;

  // Word in; after a sync loss self-prediction restarts from it
  assign history_next = (sync && !lose) ? expected_last : received_last;

  always_ff @(posedge clock) begin
    if (reset) begin
      history          <= '0;
      history_n        <= '1;
      sync             <= 1'b0;
      predicting       <= 1'b1;
      expected         <= '0;
      mismatch         <= '0;
      mismatch_in_sync <= 1'b0;
      for (int i = 0; i < 8; i++)
        partial[i] <= '0;
      partial_in_sync  <= 1'b0;
      halves[0]        <= '0;
      halves[1]        <= '0;
      halves_in_sync   <= 1'b0;
      word_errors      <= '0;
      word_in_sync     <= 1'b0;
      too_many         <= 1'b0;
      pending          <= 1'b0;
      count_low        <= '0;
      count_high       <= '0;
      count_ones       <= 1'b0;
      checked          <= 1'b0;
      error_count      <= '0;
    end else begin
      // history changes only as a word comes in, so the run registered on
      // the edge after that is the one the next word is checked against
      expected   <= history_run;
      checked    <= ~half;
      sync       <= sync_next;
      predicting <= ~sync_next;
      mismatch   <= (predicting ? predicted : expected) ^ data_out;
      for (int i = 0; i < 8; i++)
        partial[i] <= count8(mismatch[8 * i +: 8]);
      halves[0] <= (6'(partial[0]) + 6'(partial[1])) + (6'(partial[2]) + 6'(partial[3]));
      halves[1] <= (6'(partial[4]) + 6'(partial[5])) + (6'(partial[6]) + 6'(partial[7]));
      count_low  <= 8'(error_count[6:0]) + 8'(word_errors);
      count_high <= error_count[15:7] + 9'd1;
      count_ones <= error_count[15:7] == 9'h1FF;

      if (!half) begin
        mismatch_in_sync <= sync;
        history          <= history_next;
        history_n        <= ~history_next;
        halves_in_sync   <= partial_in_sync;
        pending          <= word_in_sync & ~clear;
      end else begin
        partial_in_sync <= mismatch_in_sync;
        pending         <= 1'b0;
        word_errors     <= word_total;
        too_many        <= word_total > 7'(SYNC_LOSS);
        word_in_sync    <= halves_in_sync;
      end

      // Only words checked in sync count, so a preamble adds nothing
      if (clear)
        error_count <= '0;
      else if (pending)
        error_count <= (count_low[7] && count_ones) ? 16'hFFFF
                     : {count_low[7] ? count_high : error_count[15:7], count_low[6:0]};
    end
  end

endmodule
