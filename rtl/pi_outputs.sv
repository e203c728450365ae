// ============================================================================
// pi_outputs.sv : interpolator codes as quadrant and reflected weights
// ============================================================================
module pi_outputs (
  input  logic       clock,
  input  logic       reset,
  input  logic [6:0] c,
  input  logic [6:0] d,
  input  logic [6:0] f,
  input  logic [6:0] c_up,
  input  logic [6:0] c_down,
  input  logic [6:0] c_shift,
  input  logic [6:0] d_up,
  input  logic [6:0] d_down,
  input  logic [6:0] d_shift,
  input  logic       step,
  input  logic       negative,
  input  logic       level,
  input  logic       shift,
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

  // Candidates level, up, down and shift
  // The switches are formed on each candidate and kept apart, so that
  // synthesis does not fold them behind the selects, which come late.
  (* keep *) logic [3:0][6:0] d0_words;
  (* keep *) logic [3:0][6:0] e0_words;
  (* keep *) logic [3:0][6:0] d1_words;
  (* keep *) logic [3:0][6:0] e1_words;

  assign d0_words = {switches(d_shift), switches(d_down), switches(d_up), switches(d)};
  assign e0_words = {switches(c_shift), switches(c_down), switches(c_up), switches(c)};
  assign d1_words = {switches(d_shift + 7'd32), switches(d_down + 7'd32),
                     switches(d_up + 7'd32), switches(d + 7'd32)};
  assign e1_words = {switches(c_shift + 7'd32), switches(c_down + 7'd32),
                     switches(c_up + 7'd32), switches(c + 7'd32)};

  // A search step goes up on positive votes and down on negative ones. The
  // level flag needs no carry, so the sign of the votes drives the last
  // multiplexer. step and shift are never set together.
  function automatic logic [6:0] pick(input logic [3:0][6:0] words);
    logic [6:0] rising;
    logic [6:0] falling;
    rising  = shift ? words[3] : (step && !level) ? words[1] : words[0];
    falling = shift ? words[3] : step ? words[2] : words[0];
    return negative ? falling : rising;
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
      out_c              <= pick({c_shift, c_down, c_up, c});
      out_f              <= f;
      {pi_d0_s, pi_d0_w} <= pick(d0_words);
      {pi_e0_s, pi_e0_w} <= pick(e0_words);
      {pi_d1_s, pi_d1_w} <= pick(d1_words);
      {pi_e1_s, pi_e1_w} <= pick(e1_words);
    end
  end

endmodule
