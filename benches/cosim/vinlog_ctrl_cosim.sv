`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit first
module vinlog_ctrl_cosim (
    input  wire [6:0]  din,
    output wire [31:0] dout
);

  wire [4:0] idac_en;
  wire [2:0] amp_cf;
  wire [3:0] range_code;
  wire gbuf_pre, gbuf_en, lat_en, lat_az, lat_st, lat_sp, lat_sc0, lat_sc7, lat_sn0, lat_sn7;
  wire det_en, ota_en, amp_xv, amp_xo, amp_sp, amp_sn, valid, step, cal_done, cnt_gate;

  vinlog_ctrl_core u_core (
      .CLK_SEQ   (din[6]),
      .GCLK      (din[5]),
      .RST_N     (din[4]),
      .RANGE_INIT(din[3:1]),
      .DONE      (din[0]),
      .IDAC_EN   (idac_en),
      .GBUF_PRE  (gbuf_pre),
      .GBUF_EN   (gbuf_en),
      .LAT_EN    (lat_en),
      .LAT_AZ    (lat_az),
      .LAT_ST    (lat_st),
      .LAT_SP    (lat_sp),
      .LAT_SC0   (lat_sc0),
      .LAT_SC7   (lat_sc7),
      .LAT_SN0   (lat_sn0),
      .LAT_SN7   (lat_sn7),
      .DET_EN    (det_en),
      .OTA_EN    (ota_en),
      .AMP_XV    (amp_xv),
      .AMP_XO    (amp_xo),
      .AMP_SP    (amp_sp),
      .AMP_SN    (amp_sn),
      .AMP_CF    (amp_cf),
      .RANGE     (range_code),
      .VALID     (valid),
      .STEP      (step),
      .CAL_DONE  (cal_done),
      .CNT_GATE  (cnt_gate)
  );

  assign dout = {idac_en, gbuf_pre, gbuf_en, lat_en, lat_az, lat_st, lat_sp, lat_sc0, lat_sc7, lat_sn0,
                 lat_sn7, det_en, ota_en, amp_xv, amp_xo, amp_sp, amp_sn, amp_cf, range_code,
                 valid, step, cal_done, cnt_gate};

  // one line a conversion for the benches, printed as the window closes: kind 1 is a
  // sample, 2 a 5 mV and 3 a 40 mV calibration; count 511 is a count that never stopped
  always @(posedge din[6])
    if (u_core.rst_n && u_core.window_end && u_core.kind != 2'd0)
      $display("vinlog_conversion kind=%0d count=%0d time_ns=%0d", u_core.kind,
               u_core.count_read, $time);

endmodule
