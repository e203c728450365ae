// ============================================================================
// loop_filter.sv : second-order phase accumulator of the tracking loop
// ============================================================================
module loop_filter
  import fanburst_pkg::*;
(
  input  logic              clock,
  input  logic              reset,
  input  logic              track,
  input  logic              fast,
  input  logic signed [6:0] votes,
  input  logic [2:0]        decimation,
  input  logic [3:0]        integral_gain,
  input  logic              load,
  input  logic [6:0]        load_c,
  input  logic              clear,
  output logic [6:0]        c,
  output logic signed [11:0] freq,
  output logic              decision
);

  logic [PHASE_BITS-1:0] phase;
  logic signed [8:0]     vote_sum;
  logic [1:0]            decimated;

  logic signed [8:0]     total;
  logic signed [1:0]     direction;
  logic signed [17:0]    proportional;
  logic signed [17:0]    integral;
  logic signed [12:0]    freq_next;

  assign c        = phase[PHASE_BITS-1:FRACTION];
  assign decision = track && (fast || 3'(decimated) + 3'd1 == decimation);

  always_comb begin
    total        = vote_sum + 9'(votes);
    direction    = (total > 0) ? 2'sd1 : (total < 0) ? -2'sd1 : 2'sd0;
    proportional = 18'(direction) * 18'sd512;
    integral     = 18'(freq);
    freq_next    = 13'(freq) + 13'(direction) * 13'($signed({1'b0, integral_gain}));
    if (freq_next > 13'(FREQ_LIMIT))
      freq_next = 13'(FREQ_LIMIT);
    else if (freq_next < -13'(FREQ_LIMIT))
      freq_next = -13'(FREQ_LIMIT);
  end

  always_ff @(posedge clock) begin
    if (reset) begin
      phase     <= '0;
      freq      <= '0;
      vote_sum  <= '0;
      decimated <= '0;
    end else begin
      if (track) begin
        if (decision) begin
          phase     <= PHASE_BITS'(18'(phase) + proportional + integral);
          freq      <= freq_next[11:0];
          vote_sum  <= '0;
          decimated <= '0;
        end else begin
          vote_sum  <= total;
          decimated <= decimated + 2'd1;
        end
      end
      if (load)
        phase <= {load_c, {FRACTION{1'b0}}};
      if (clear) begin
        freq      <= '0;
        vote_sum  <= '0;
        decimated <= '0;
      end
    end
  end

endmodule
