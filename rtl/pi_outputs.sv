// ============================================================================
// pi_outputs.sv : interpolator codes as quadrant and reflected weights
// ============================================================================
module pi_outputs (
  input  logic       clock,
  input  logic       reset,
  input  logic [6:0] c,
  input  logic [6:0] d,
  input  logic [6:0] f,
  output logic [6:0] out_c,
  output logic [6:0] out_f,
  output logic [1:0] pi_d0_s,
  output logic [4:0] pi_d0_w,
  output logic [1:0] pi_e0_s,
  output logic [4:0] pi_e0_w,
  output logic [1:0] pi_d1_s,
  output logic [4:0] pi_d1_w,
  output logic [1:0] pi_e1_s,
  output logic [4:0] pi_e1_w
);

  // Code 32q + k drives quadrant q and weight k, or 31 - k in odd
  // quadrants, so a quadrant boundary moves only the fixed unit and a sign.
  function automatic logic [6:0] switches(input logic [6:0] code);
    return {code[6:5], code[5] ? ~code[4:0] : code[4:0]};
  endfunction

  // All code bits leave flops here, so the interpolators see no decode skew
  always_ff @(posedge clock) begin
    if (reset) begin
      out_c              <= '0;
      out_f              <= '0;
      {pi_d0_s, pi_d0_w} <= switches(7'd0);
      {pi_e0_s, pi_e0_w} <= switches(7'd0);
      {pi_d1_s, pi_d1_w} <= switches(7'd32);
      {pi_e1_s, pi_e1_w} <= switches(7'd32);
    end else begin
      out_c              <= c;
      out_f              <= f;
      {pi_d0_s, pi_d0_w} <= switches(d);
      {pi_e0_s, pi_e0_w} <= switches(c);
      {pi_d1_s, pi_d1_w} <= switches(d + 7'd32);
      {pi_e1_s, pi_e1_w} <= switches(c + 7'd32);
    end
  end

endmodule
