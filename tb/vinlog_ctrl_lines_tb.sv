`timescale 1ns / 1ps

// lines of one sample period at 10 kOhm from index 0, after two settled periods, as
// "time_ns outputs" rows for the power bench
module vinlog_ctrl_lines_tb;

  localparam real TICK_NS = 1.0e9 / 76800.0;
  localparam real COUNT_NS = 31.25;

  logic       CLK_SEQ = 1'b0;
  logic       CLK_CNT = 1'b0;
  logic       RST_N = 1'b0;
  logic [2:0] RANGE_INIT = 3'd0;
  wire        DONE;
  wire [30:0] outputs;

  always #(TICK_NS / 2.0) CLK_SEQ = ~CLK_SEQ;

  initial begin
    #7.3;
    forever #(COUNT_NS / 2.0) CLK_CNT = ~CLK_CNT;
  end

  vinlog_ctrl dut (
      .CLK_SEQ   (CLK_SEQ),
      .CLK_CNT   (CLK_CNT),
      .RST_N     (RST_N),
      .RANGE_INIT(RANGE_INIT),
      .DONE      (DONE),
      .IDAC_EN   (outputs[30:26]),
      .GBUF_PRE  (outputs[25]),
      .GBUF_EN   (outputs[24]),
      .LAT_EN    (outputs[23]),
      .LAT_AZ    (outputs[22]),
      .LAT_ST    (outputs[21]),
      .LAT_SP    (outputs[20]),
      .LAT_SC0   (outputs[19]),
      .LAT_SC7   (outputs[18]),
      .LAT_SN0   (outputs[17]),
      .LAT_SN7   (outputs[16]),
      .DET_EN    (outputs[15]),
      .OTA_EN    (outputs[14]),
      .AMP_XV    (outputs[13]),
      .AMP_XO    (outputs[12]),
      .AMP_SP    (outputs[11]),
      .AMP_SN    (outputs[10]),
      .AMP_CF    (outputs[9:7]),
      .RANGE     (outputs[6:3]),
      .VALID     (outputs[2]),
      .STEP      (outputs[1]),
      .CAL_DONE  (outputs[0])
  );

  vinlog_sensor_model model (
      .lines(outputs[30:7]),
      .DONE (DONE)
  );

  realtime start, stop;
  bit recording = 0;

  always @(outputs)
    if (recording) $display("lines %0.3f %b", $realtime - start, outputs);

  initial begin
    model.resistance = 10.0e3;
    #(2.3 * TICK_NS);
    RST_N = 1'b1;
    @(posedge outputs[0]);
    start = $realtime + 2.0 * 64.0 * TICK_NS - 2.0 * TICK_NS;
    stop = start + 64.0 * TICK_NS;
    #(start - $realtime);
    recording = 1;
    $display("lines %0.3f %b", 0.0, outputs);
    #(stop - $realtime);
    recording = 0;
    $display("tick_ns = %0.4f", TICK_NS);
    $display("period_ns = %0.3f", stop - start);
    $display("model_errors = %0d", model.errors);
    $finish;
  end

endmodule
