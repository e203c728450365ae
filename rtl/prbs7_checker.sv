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

  // history[0] is the latest bit received
  logic [6:0]  history;
  logic        sync;

  logic [70:0] expected_run;
  logic [70:0] received_run;
  logic [63:0] predicted;
  logic [63:0] mismatch;
  logic [6:0]  errors;
  logic [6:0]  expected_last;
  logic [6:0]  received_last;

  // Expected and self-predicted bits
  always_comb begin
    for (int i = 0; i < 7; i++) begin
      expected_run[6 - i] = history[i];
      received_run[6 - i] = history[i];
    end
    received_run[70:7] = data_out;
    for (int n = 0; n < 64; n++) begin
      expected_run[n + 7] = expected_run[n + 1] ^ expected_run[n];
      predicted[n]        = received_run[n + 1] ^ received_run[n];
    end
    for (int i = 0; i < 7; i++) begin
      expected_last[i] = expected_run[70 - i];
      received_last[i] = data_out[63 - i];
    end
    mismatch = sync ? (expected_run[70:7] ^ data_out) : (predicted ^ data_out);
    errors = '0;
    for (int n = 0; n < 64; n++)
      errors = errors + 7'(mismatch[n]);
  end

  // Free-running reference once a clean word has been seen
  always_ff @(posedge clock) begin
    if (reset) begin
      history     <= '0;
      sync        <= 1'b0;
      word_errors <= '0;
      checked     <= 1'b0;
      error_count <= '0;
    end else begin
      checked <= ~half;
      if (!half) begin
        word_errors <= errors;
        if (sync) begin
          if (errors > 7'(SYNC_LOSS)) begin
            sync    <= 1'b0;
            history <= received_last;
          end else begin
            history <= expected_last;
          end
        end else begin
          history <= received_last;
          if (errors == '0 && received_last != '0)
            sync <= 1'b1;
        end
      end

      if (clear)
        error_count <= '0;
      else if (!half)
        error_count <= (17'(error_count) + 17'(errors) > 17'hFFFF) ? 16'hFFFF : error_count + 16'(errors);
    end
  end

endmodule
