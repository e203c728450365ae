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
  input  logic              rescale,
  input  logic              restart,
  input  logic signed [6:0] net_votes,
  input  logic [2:0]        decimation,
  input  logic [3:0]        integral_gain,
  input  logic              load,
  input  logic              step,
  input  logic              search_negative,
  input  logic              search_level,
  input  logic              shift,
  input  logic [6:0]        c_up,
  input  logic [6:0]        c_down,
  input  logic [6:0]        c_shift,
  input  logic              clear,
  output logic [6:0]        c,
  output logic signed [11:0] freq,
  output logic              decision
);

  logic [PHASE_BITS-1:0] phase;
  logic signed [8:0]     vote_sum;
  logic [1:0]            decimated;

  logic signed [8:0]     total;
  logic [11:0]           total_zero;
  logic                  negative;
  logic                  level;
  logic [6:0]            code_up;
  logic [6:0]            code_down;
  logic [PHASE_BITS-1:0] phase_up;
  logic [PHASE_BITS-1:0] phase_down;
  logic [PHASE_BITS-1:0] phase_level;
  logic signed [11:0]    freq_rise;
  logic signed [11:0]    freq_fall;
  logic signed [13:0]    scaled;
  logic [10:0]           low;
  logic [6:0]            top [4];
  logic [1:0]            carry;
  logic [11:0]           rise;
  logic [11:0]           fall;
  logic                  decide;
  logic                  take_votes;
  logic                  keep_votes;
  logic [6:0]            load_code;
  logic signed [11:0]    freq_level;
  logic signed [11:0]    freq_next;
  logic [PHASE_BITS-1:0] phase_next;

  // Kept apart, so that synthesis does not fold them into one adder
  // behind the vote sign
  (* keep *) logic [PHASE_BITS-1:0] ahead;
  (* keep *) logic [PHASE_BITS-1:0] ahead_up;
  (* keep *) logic [PHASE_BITS-1:0] ahead_down;
  (* keep *) logic signed [11:0]    freq_up;
  (* keep *) logic signed [11:0]    freq_down;

  assign c        = phase[PHASE_BITS-1:FRACTION];
  assign decision = track && (fast || 3'(decimated) + 3'd1 == decimation);

  function automatic logic signed [11:0] limited(input logic signed [13:0] value);
    if (value > 14'(FREQ_LIMIT))
      return 12'(FREQ_LIMIT);
    else if (value < -14'(FREQ_LIMIT))
      return -12'(FREQ_LIMIT);
    return value[11:0];
  endfunction

  // Candidates for each direction
  // phase + freq +- half a code, carry-selected: the fraction's sum gives a
  // carry of -1 to 2 into c, and c's four sums are formed beside it.
  always_comb begin
    total      = 9'(prefix_sum(12'(vote_sum), 12'(net_votes)));
    total_zero = zero_sum(12'(vote_sum), 12'(net_votes));
    negative   = total[8];
    level      = &total_zero[8:0];
    low        = 11'(prefix_sum(12'(phase[FRACTION-1:0]), 12'(freq[FRACTION-1:0])));
    for (int j = 0; j < 4; j++)
      top[j] = 7'(prefix_sum(12'(phase[PHASE_BITS-1:FRACTION]),
                             12'($signed(freq[11:FRACTION])) + 12'(j - 1)));
    carry      = 2'(low[10]) + 2'(low[9]);
    ahead      = {top[1 + low[10]], low[9:0]};
    ahead_up   = {top[1 + carry], ~low[9], low[8:0]};
    ahead_down = {top[carry], ~low[9], low[8:0]};
    // freq stays within the limit, so a sign flip is the only overflow
    rise       = prefix_sum(12'(freq), 12'(integral_gain));
    fall       = prefix_sum(12'(freq), -12'(integral_gain));
    freq_up    = (!freq[11] && rise[11]) ? 12'(FREQ_LIMIT) : rise;
    freq_down  = (freq[11] && (!fall[11] || fall == 12'h800)) ? -12'(FREQ_LIMIT) : fall;
    case (decimation)
      3'd2:    scaled = 14'(freq) <<< 1;
      3'd3:    scaled = 14'(freq) + (14'(freq) <<< 1);
      3'd4:    scaled = 14'(freq) <<< 2;
      default: scaled = 14'(freq);
    endcase
  end

  // Next values
  // The vote sign comes last, so every other select is applied to each of
  // its candidates and the sign drives the final multiplexers.
  always_comb begin
    decide     = track && decision;
    take_votes = track && !decision && !restart && !clear;
    keep_votes = !track && !clear;

    // The fast words apply freq every word, the decimated loop once a
    // decision, so freq is scaled up by the decimation when they end.
    if (clear)
      freq_level = '0;
    else if (rescale && !decision)
      freq_level = limited(scaled);
    else
      freq_level = freq;

    // The level flag needs no carry, so it is resolved ahead of the sign
    freq_rise  = (decide && !clear) ? freq_up : freq_level;
    freq_fall  = (decide && !clear) ? freq_down : freq_level;
    freq_next  = negative ? freq_fall : level ? freq_level : freq_rise;

    // A search step moves on the search votes' sign in the same way
    code_up    = shift ? c_shift : (step && !search_level) ? c_up : c;
    code_down  = shift ? c_shift : step ? c_down : c;
    load_code  = search_negative ? code_down : code_up;

    phase_up    = decide ? ahead_up : phase;
    phase_down  = decide ? ahead_down : phase;
    phase_level = decide ? ahead : phase;
    if (load)
      phase_next = {load_code, {FRACTION{1'b0}}};
    else
      phase_next = negative ? phase_down : level ? phase_level : phase_up;
  end

  always_ff @(posedge clock) begin
    if (reset) begin
      phase     <= '0;
      freq      <= '0;
      vote_sum  <= '0;
      decimated <= '0;
    end else begin
      phase <= phase_next;
      freq  <= freq_next;

      if (take_votes)
        vote_sum <= total;
      else if (!keep_votes)
        vote_sum <= '0;

      if (clear || (track && (decision || restart)))
        decimated <= '0;
      else if (track)
        decimated <= decimated + 2'd1;
    end
  end

endmodule
