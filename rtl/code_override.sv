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

  // pi_e0 clocks the divider, so a code jump shortens one divider period.
  // The held code moves at most a first search step a cycle, the short way
  // round the 128 codes, on to the override and back to c after it.
  function automatic logic [6:0] toward(input logic [6:0] from, input logic [6:0] target);
    logic [6:0] ahead;
    ahead = target - from;
    if (ahead <= 7'(SEARCH_FIRST) || ahead >= 7'(128 - SEARCH_FIRST))
      return target;
    return ahead[6] ? from - 7'(SEARCH_FIRST) : from + 7'(SEARCH_FIRST);
  endfunction

  always_ff @(posedge clock) begin
    if (reset) begin
      holding <= 1'b0;
      held    <= '0;
    end else if (override) begin
      holding <= 1'b1;
      held    <= toward(holding ? held : c, override_code);
    end else if (holding) begin
      if (held == c)
        holding <= 1'b0;
      else
        held <= toward(held, c);
    end
  end

  assign active_c = holding ? held : c;

endmodule
