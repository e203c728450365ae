// ============================================================================
// fanburst_pkg.sv : shared constants of the burst logic
// ============================================================================
package fanburst_pkg;

  // Word clock cycles from a word at the deser pins to the codes it moves
  localparam int LATENCY_WORDS = 5;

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

  // Register limits
  localparam int DECIMATION_MAX = 4;
  localparam int SETTLE_MIN     = 0;
  localparam int SETTLE_MAX     = 15;
  localparam int DETECT_RESET   = 52;

endpackage
