`timescale 1ns / 1ps

// lines of one sample period after two settled periods, as "time_ns outputs" rows for
// the power bench; 10 kOhm from index 0 unless +sensor_ohm and +range_init say otherwise
module vinlog_ctrl_lines_tb;

  `include "vinlog_ctrl_clocks.svh"
  `include "vinlog_ctrl_dut.svh"

  vinlog_sensor_model model (
      .lines(outputs[30:7]),
      .DONE (DONE)
  );

  realtime start, stop;
  bit recording = 0;

  always @(outputs)
    if (recording) $display("lines %0.3f %b", $realtime - start, outputs);

  initial begin
    real sensor_ohm;
    int range_init;
    if (!$value$plusargs("sensor_ohm=%f", sensor_ohm)) sensor_ohm = 10.0e3;
    if (!$value$plusargs("range_init=%d", range_init)) range_init = 0;

    model.resistance = sensor_ohm;
    RANGE_INIT = 3'(range_init);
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
    $display("sensor_ohm = %0.3f", model.resistance);
    $display("range_init = %0d", RANGE_INIT);
    $display("model_errors = %0d", model.errors);
    $finish;
  end

endmodule
