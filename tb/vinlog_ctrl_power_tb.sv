`timescale 1ns / 1ps

// VCD over whole sample periods after calibration; 10 kOhm from index 0 unless
// +sensor_ohm and +range_init say otherwise
module vinlog_ctrl_power_tb;

  `include "vinlog_ctrl_clocks.svh"
  `include "vinlog_ctrl_dut.svh"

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
    real sensor_ohm;
    int range_init;
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "vinlog_ctrl_power.vcd";
    if (!$value$plusargs("periods=%d", periods)) periods = 8;
    if (!$value$plusargs("sensor_ohm=%f", sensor_ohm)) sensor_ohm = 10.0e3;
    if (!$value$plusargs("range_init=%d", range_init)) range_init = 0;

    @(negedge CLK_SEQ);
    #(TICK_NS / 8.0);
    RANGE_INIT = 3'(range_init);
    harness.model.resistance = sensor_ohm;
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
      harness.check(harness.index_seen[s] == range_init && harness.valid_seen[s],
                    $sformatf("sample %0d held at index %0d and valid", s, range_init));
    harness.flush();
    $display("sensor_ohm = %0.3f", sensor_ohm);
    $display("range_init = %0d", range_init);
    $display("dumped_periods = %0d", periods);
    $display("checks = %0d", harness.checks);
    $display("failures = %0d", harness.failures);
    $finish;
  end

endmodule
