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
  output logic       holding,
  output logic [6:0] held
);

  logic       holding_next;
  logic       following;
  logic       ready;
  logic [6:0] goal;
  logic [6:0] aim;
  logic [6:0] ahead;
  logic       near;

  // pi_e0 clocks the divider, so a code jump shortens one divider period.
  // The held code starts at c and moves at most a first search step every
  // second edge, the short way round the 128 codes, on to the override and
  // back after it, and hands over once it equals c. The goal (the override
  // code, or c an edge late) is registered, and each move is measured on
  // the edge before it, so the subtractor and the compare get a cycle each.
  // following is ~holding in a flop of its own for the held code's select,
  // because holding also drives the output select
  assign near         = ahead <= 7'(SEARCH_FIRST) || ahead >= 7'(128 - SEARCH_FIRST);
  assign holding_next = override | (holding & (held != c));

  always_ff @(posedge clock) begin
    if (reset) begin
      holding   <= 1'b0;
      following <= 1'b1;
      ready     <= 1'b0;
      held    <= '0;
      goal    <= '0;
      aim     <= '0;
      ahead   <= '0;
    end else begin
      holding   <= holding_next;
      following <= ~holding_next;
      goal      <= override ? override_code : c;
      aim       <= goal;
      ahead     <= goal - held;
      ready     <= holding & ~ready;
      if (following)
        held <= c;
      else if (ready)
        held <= near ? aim : ahead[6] ? held - 7'(SEARCH_FIRST) : held + 7'(SEARCH_FIRST);
    end
  end

endmodule
