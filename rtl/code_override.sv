// ============================================================================
// code_override.sv : slewed interpolator code override
// ============================================================================
module code_override
  import fanburst_pkg::*;
(
  input  logic       clock,
  input  logic       reset,
  input  logic       override,
  input  logic [6:0] override_code,
  input  logic [6:0] c,
  output logic [6:0] active_c
);

  logic       holding;
  logic [6:0] held;
  logic [6:0] goal;
  logic [6:0] ahead;
  logic [6:0] stepped;

  // pi_e0 clocks the divider, so a code jump shortens one divider period.
  // The held code starts at c, moves at most a first search step an edge,
  // the short way round the 128 codes, on to the override and back after
  // it, and hands over once it equals c. Its goal is registered, so it
  // chases c an edge late and the subtractor starts at flops.
  assign ahead   = goal - held;
  assign stepped = ahead[6] ? held - 7'(SEARCH_FIRST) : held + 7'(SEARCH_FIRST);

  always_ff @(posedge clock) begin
    if (reset) begin
      holding <= 1'b0;
      held    <= '0;
      goal    <= '0;
    end else begin
      holding <= override | (holding & (held != c));
      goal    <= override ? override_code : c;
      if (!holding)
        held <= c;
      else if (ahead <= 7'(SEARCH_FIRST) || ahead >= 7'(128 - SEARCH_FIRST))
        held <= goal;
      else
        held <= stepped;
    end
  end

  assign active_c = holding ? held : c;

endmodule
