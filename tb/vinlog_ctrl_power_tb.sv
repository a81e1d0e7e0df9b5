`timescale 1ns / 1ps

// 10 kOhm from index 0, with the VCD over whole sample periods after calibration
module vinlog_ctrl_power_tb;

  localparam real TICK_NS = 1.0e9 / 76800.0;
  localparam real COUNT_NS = 31.25;

  logic       CLK_SEQ = 1'b0;
  logic       CLK_CNT = 1'b0;
  logic       RST_N = 1'b0;
  logic [2:0] RANGE_INIT = 3'd0;
  wire        DONE;
  wire [30:0] outputs;

  always #(TICK_NS / 2.0) CLK_SEQ = ~CLK_SEQ;

  // counting clock starts at an odd phase and slips against CLK_SEQ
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

  vinlog_ctrl_harness #(
      .TICK_NS (TICK_NS),
      .COUNT_NS(COUNT_NS)
  ) harness (
      .CLK_SEQ   (CLK_SEQ),
      .RST_N     (RST_N),
      .RANGE_INIT(RANGE_INIT),
      .outputs   (outputs),
      .DONE      (DONE)
  );

  initial begin
    string vcd;
    int periods;
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "vinlog_ctrl_power.vcd";
    if (!$value$plusargs("periods=%d", periods)) periods = 8;

    @(negedge CLK_SEQ);
    #(TICK_NS / 8.0);
    RANGE_INIT = 3'd0;
    harness.model.resistance = 10.0e3;
    #(2.0 * TICK_NS);
    RST_N = 1'b1;
    @(posedge outputs[0]);
    #1;
    $display("cal_periods = %.3f", harness.cal_periods());
    harness.run_samples(2);

    $dumpfile(vcd);
    $dumpvars(0, dut);
    harness.run_samples(periods);
    $dumpflush;

    for (int s = 2; s < 2 + periods; s++)
      harness.check(harness.index_seen[s] == 0 && harness.valid_seen[s],
                    $sformatf("sample %0d held at index 0 and valid", s));
    harness.flush();
    $display("dumped_periods = %0d", periods);
    $display("checks = %0d", harness.checks);
    $display("failures = %0d", harness.failures);
    $finish;
  end

endmodule
