`timescale 1ns / 1ps

// lines: IDAC_EN[4:0] GBUF_PRE GBUF_EN LAT_EN LAT_AZ LAT_ST LAT_SP LAT_SC0
//        LAT_SC7 LAT_SN0 LAT_SN7 DET_EN OTA_EN AMP_XV AMP_XO AMP_SP AMP_SN AMP_CF[2:0]
module vinlog_sensor_model (
    input  wire [23:0] lines,
    output logic       DONE
);

  localparam int KIND_SAMPLE = 0;
  localparam int KIND_CAL5 = 1;
  localparam int KIND_CAL40 = 2;
  localparam int KIND_BAD = 3;

  // sensor and latch, changed by the testbench
  real resistance = 20.0e3;
  real tau = 1.0e-6;
  real vth = 0.5;
  real ratio = 4.0;
  real compliance = 1.3;
  real detector_delay = 50.0e-9;
  real vcal = 1.1;
  real attenuation = 27.5;

  int errors = 0;
  int conversions = 0;
  int kind = KIND_BAD;
  real residue = 0.0;
  real drop_sampled = 0.0;
  realtime transfer_time = 0;
  realtime done_time = 0;
  int token = 0;

  wire [4:0] idac = lines[23:19];
  wire lat_az = lines[15];
  wire lat_st = lines[14];
  wire lat_sp = lines[13];
  wire lat_sc0 = lines[12];
  wire lat_sc7 = lines[11];
  wire lat_sn0 = lines[10];
  wire lat_sn7 = lines[9];
  wire det_en = lines[8];

  initial DONE = 1'b0;

  function automatic int index_of(input logic [4:0] groups);
    case (groups)
      5'b11111: index_of = 0;
      5'b01111: index_of = 1;
      5'b00111: index_of = 2;
      5'b00011: index_of = 3;
      5'b00001: index_of = 4;
      5'b00000: index_of = -1;
      default:  index_of = -2;
    endcase
  endfunction

  function automatic real current(input int c);
    current = 25.6e-6 / (ratio ** c);
  endfunction

  function automatic real drop_for(input int c);
    real v;
    v = current(c) * resistance;
    drop_for = (v > compliance) ? compliance : v;
  endfunction

  function automatic real sense_p();
    int c;
    c = index_of(idac);
    sense_p = (c >= 0) ? drop_for(c) : 0.0;
  endfunction

  // bottom plates: unit 0, units 1 to 7
  real plate0, plate7;
  logic sampled_sp, sampled_sc0, sampled_sc7, sampled_sn7;

  always @(negedge lat_st)
    if (lat_az) begin
      if (index_of(idac) == -2) begin
        errors++;
        $display("%t model: IDAC groups %b are not cumulative", $realtime, idac);
      end
      if (lat_sp + lat_sc0 + lat_sn0 != 1 || lat_sp + lat_sc7 + lat_sn7 != 1) begin
        errors++;
        $display("%t model: C_S plates not on exactly one source at sampling", $realtime);
      end
      plate0 = lat_sp ? sense_p() : lat_sc0 ? vcal : 0.0;
      plate7 = lat_sp ? sense_p() : lat_sc7 ? vcal : 0.0;
      drop_sampled = lat_sp ? sense_p() : 0.0;
      {sampled_sp, sampled_sc0, sampled_sc7, sampled_sn7} = {lat_sp, lat_sc0, lat_sc7, lat_sn7};
    end

  always @(posedge lat_st)
    if (!lat_az && det_en) begin
      if (!(lat_sn0 && lat_sn7) || lat_sp || lat_sc0 || lat_sc7) begin
        errors++;
        $display("%t model: transfer without every plate on SENSE_N", $realtime);
      end
      if (sampled_sp) kind = KIND_SAMPLE;
      else if (sampled_sc0 && sampled_sc7) kind = KIND_CAL40;
      else if (sampled_sc0 && sampled_sn7) kind = KIND_CAL5;
      else kind = KIND_BAD;
      residue = (plate0 + 7.0 * plate7) / 8.0 / attenuation;
      transfer_time = $realtime;
      conversions++;
      token++;
      if (residue > 0.0) resolve(token, resolve_delay(residue));
    end

  function automatic real resolve_delay(input real r);
    real t;
    t = (r >= vth) ? 0.0 : tau * $ln(vth / r);
    resolve_delay = (t + detector_delay) * 1.0e9;
  endfunction

  task automatic resolve(input int id, input real delay_ns);
    fork
      begin
        #(delay_ns);
        if (id == token && det_en) begin
          DONE = 1'b1;
          done_time = $realtime;
        end
      end
    join_none
  endtask

  always @(negedge det_en) begin
    DONE = 1'b0;
    token++;
  end

endmodule
