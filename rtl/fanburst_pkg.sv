// ============================================================================
// fanburst_pkg.sv : shared constants of the burst logic
// ============================================================================
package fanburst_pkg;

  // Word clock cycles from a word at the deser pins to the codes it moves
  localparam int LATENCY_WORDS = 5;

  // A code load is voted on only from the first word sampled wholly on it:
  // the latency, the deser path and the word in which the bank's output
  // lands, less the word that a load saves by reaching the code registers
  // at its own edge
  localparam int SETTLE_MIN = LATENCY_WORDS + 2;

  // Words after the last fast word whose votes are sampled before its code
  localparam int LOCK_WAIT = LATENCY_WORDS + 2;

  // Lock after two counted decisions at the set decimation
  localparam int LOCK_DECISIONS = 2;

  // Words from the detection budget to the acquisition time-out
  localparam int ACQUIRE_WORDS = 64;

  localparam int FRACTION     = 10;
  localparam int PHASE_BITS   = 17;
  localparam int FREQ_LIMIT   = 2047;
  localparam int SEARCH_FIRST = 8;
  localparam int SEARCH_VOTES = 2;
  localparam int FAST_WORDS   = 10;
  localparam int SHIFT_CODES  = 16;
  localparam int SYNC_LOSS    = 16;

  // --------------------------------------------------------------------------
  // Short adders
  // --------------------------------------------------------------------------

  // Twelve-bit sum with a parallel-prefix carry. The loop's sums that decide
  // within the word-clock cycle use it, because synthesis maps a plain add
  // to a ripple carry that misses the cycle at the slow corner.
  function automatic logic [11:0] prefix_sum(input logic [11:0] a, input logic [11:0] b);
    logic [11:0] generate_carry;
    logic [11:0] propagate;
    generate_carry = a & b;
    propagate      = a ^ b;
    for (int span = 1; span < 12; span = span * 2)
      for (int i = 11; i >= span; i--) begin
        generate_carry[i] = generate_carry[i] | (propagate[i] & generate_carry[i - span]);
        propagate[i]      = propagate[i] & propagate[i - span];
      end
    return (a ^ b) ^ {generate_carry[10:0], 1'b0};
  endfunction

  // Bits of a + b that fit a zero sum, found without the carries. A zero
  // sum has a carry into every bit above a set operand bit, so bit i fits
  // when a[i] ^ b[i] equals a[i - 1] | b[i - 1]. The low n bits of the sum
  // are zero exactly when the low n bits of the result are all set.
  function automatic logic [11:0] zero_sum(input logic [11:0] a, input logic [11:0] b);
    return ~((a ^ b) ^ {a[10:0] | b[10:0], 1'b0});
  endfunction

  // first + second - limit, with the limit taken in carry-save
  function automatic logic [11:0] less_limit(input logic [5:0] first, input logic [5:0] second,
                                             input logic [6:0] limit);
    logic [11:0] a;
    logic [11:0] b;
    logic [11:0] c;
    a = 12'(first);
    b = 12'(second);
    c = ~12'(limit);
    return prefix_sum(a ^ b ^ c, (((a & b) | (a & c) | (b & c)) << 1) | 12'd1);
  endfunction

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    DETECT  = 3'd1,
    SEARCH  = 3'd2,
    TRACK   = 3'd3,
    SWEEP   = 3'd4,
    TIMEOUT = 3'd5,
    FAILED  = 3'd6
  } state_t;

  // Register limits. The model's lock rows hold at decimation 2 and the
  // smallest settle only, so writes of other values are clamped to them.
  localparam int DECIMATION_MIN = 2;
  localparam int DECIMATION_MAX = 2;
  localparam int SETTLE_MAX     = SETTLE_MIN;
  localparam int DETECT_RESET   = 52;

endpackage
