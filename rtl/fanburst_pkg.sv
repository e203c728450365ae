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

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    DETECT  = 3'd1,
    SEARCH  = 3'd2,
    TRACK   = 3'd3,
    SWEEP   = 3'd4,
    TIMEOUT = 3'd5,
    FAILED  = 3'd6
  } state_t;

endpackage
