// ============================================================================
// register_block.sv : loop settings, CTLE table and status
// ============================================================================
module register_block
  import fanburst_pkg::*;
(
  input  logic        clock,
  input  logic        reset,
  input  logic        access,

  // Register port
  input  logic [5:0]  reg_address,
  input  logic        reg_write,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,

  // Settings
  output logic [3:0]  channel,
  output logic        calibrate,
  output logic        override,
  output logic [2:0]  decimation,
  output logic [9:0]  timeout,
  output logic [9:0]  timeout_next,
  output logic [6:0]  detect_min,
  output logic [6:0]  detect_min_next,
  output logic [3:0]  settle,
  output logic [3:0]  integral_gain,
  output logic [6:0]  override_code,
  output logic [6:0]  f,
  output logic [5:0]  cal_width,
  output logic [3:0]  cal_words,
  output logic [2:0]  channel_ctle,
  output logic        clear_errors,

  // Status and results
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        timed_out,
  input  logic        cal_failed,
  input  logic [15:0] error_count,
  input  logic [6:0]  c,
  input  logic [11:0] freq,
  input  logic [47:0] cal_result,
  input  logic        table_write,
  input  logic [2:0]  table_code
);

  logic [2:0]  ctle_table [16];
  logic [15:0] read_value;
  logic [15:0] field_strobe;
  logic [15:0] table_strobe;
  logic        reading;

  assign clear_errors    = field_strobe[13];
  assign timeout_next    = field_strobe[3] ? reg_write_data[9:0] : timeout;
  assign detect_min_next = field_strobe[4] ? reg_write_data[6:0] : detect_min;
  assign channel_ctle    = ctle_table[channel];

  // An access is decoded into strobes on its edge and acts on the next, so
  // the access pulse loads 33 flops instead of enabling every field. The
  // system side still holds address and data there, because
  // reg_acknowledge rises only on that second edge.
  always_ff @(posedge clock) begin
    if (reset) begin
      field_strobe <= '0;
      table_strobe <= '0;
      reading      <= 1'b0;
    end else begin
      reading <= access;
      for (int n = 0; n < 16; n++) begin
        field_strobe[n] <= access & reg_write & (reg_address == 6'(n));
        table_strobe[n] <= access & reg_write & (reg_address == 6'(32 + n));
      end
    end
  end

  // Writes
  always_ff @(posedge clock) begin
    if (reset) begin
      channel       <= 4'd0;
      calibrate     <= 1'b0;
      override      <= 1'b0;
      decimation    <= 3'd2;
      timeout       <= 10'd24;
      detect_min    <= 7'(DETECT_RESET);
      settle        <= 4'd7;
      integral_gain <= 4'd12;
      override_code <= 7'd0;
      f             <= 7'd0;
      cal_width     <= 6'd8;
      cal_words     <= 4'd2;
      for (int n = 0; n < 16; n++)
        ctle_table[n] <= 3'd0;
    end else begin
      if (field_strobe[0])  channel       <= reg_write_data[3:0];
      if (field_strobe[1])  {override, calibrate} <= reg_write_data[1:0];
      if (field_strobe[2])  decimation    <= (reg_write_data[2:0] < 3'(DECIMATION_MIN)) ? 3'(DECIMATION_MIN) :
                                             (reg_write_data[2:0] > 3'(DECIMATION_MAX)) ? 3'(DECIMATION_MAX)
                                                                                        : reg_write_data[2:0];
      timeout    <= timeout_next;
      detect_min <= detect_min_next;
      if (field_strobe[5])  settle        <= (5'(reg_write_data[3:0]) < 5'(SETTLE_MIN)) ? 4'(SETTLE_MIN) :
                                             (5'(reg_write_data[3:0]) > 5'(SETTLE_MAX)) ? 4'(SETTLE_MAX)
                                                                                        : reg_write_data[3:0];
      if (field_strobe[7])  integral_gain <= reg_write_data[3:0];
      if (field_strobe[8])  override_code <= reg_write_data[6:0];
      if (field_strobe[9])  f             <= reg_write_data[6:0];
      if (field_strobe[10]) cal_width     <= reg_write_data[5:0];
      if (field_strobe[11]) cal_words     <= (reg_write_data[3:0] == 4'd0) ? 4'd1 : reg_write_data[3:0];
      for (int n = 0; n < 16; n++)
        if (table_strobe[n])
          ctle_table[n] <= reg_write_data[2:0];

      // Calibration result wins over a port write in the same cycle
      if (table_write)
        ctle_table[channel] <= table_code;
    end
  end

  // Reads
  always_comb begin
    read_value = '0;
    case (reg_address)
      6'h00: read_value[3:0]  = channel;
      6'h01: read_value[1:0]  = {override, calibrate};
      6'h02: read_value[2:0]  = decimation;
      6'h03: read_value[9:0]  = timeout;
      6'h04: read_value[6:0]  = detect_min;
      6'h05: read_value[3:0]  = settle;
      6'h07: read_value[3:0]  = integral_gain;
      6'h08: read_value[6:0]  = override_code;
      6'h09: read_value[6:0]  = f;
      6'h0A: read_value[5:0]  = cal_width;
      6'h0B: read_value[3:0]  = cal_words;
      6'h0C: read_value[6:0]  = {state, 1'b0, cal_failed, timed_out, locked};
      6'h0D: read_value       = error_count;
      6'h0E: read_value[3:0]  = 4'(LATENCY_WORDS);
      6'h0F: read_value[6:0]  = c;
      6'h10: read_value[11:0] = freq;
      default: begin
        if (reg_address[5:4] == 2'b10)
          read_value[2:0] = ctle_table[reg_address[3:0]];
        else if (reg_address[5:3] == 3'b110)
          read_value[5:0] = cal_result[6 * reg_address[2:0] +: 6];
      end
    endcase
  end

  always_ff @(posedge clock) begin
    if (reset)
      reg_read_data <= '0;
    else if (reading)
      reg_read_data <= read_value;
  end

endmodule
