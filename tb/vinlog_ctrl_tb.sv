`timescale 1ns / 1ps

module vinlog_ctrl_tb;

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

  real fraction[4] = '{0.211, 0.525, 0.692, 0.971};

  task automatic check(input bit ok, input string what);
    harness.check(ok, what);
  endtask

  // count and gate, from inside the core
  realtime window_open = 0, transfer_edge = 0;
  int gated_edges = 0, edges_at_transfer = 0;
  real mean_5mv = 0.0, mean_40mv = 0.0;
  int cal_counts = 0;
  bit startup = 1;

  always @(posedge dut.gated_clk) begin
    if (!dut.DET_EN) check(0, "gated clock edge outside the window");
    gated_edges++;
  end

  always @(posedge dut.DET_EN) begin
    window_open = $realtime;
    gated_edges = 0;
  end

  always @(posedge dut.u_core.u_count.XFER) begin
    transfer_edge = $realtime;
    edges_at_transfer = gated_edges;
  end

  function automatic real dut_threshold(input int k);
    case (k)
      0: dut_threshold = dut.u_core.th_up / 4.0;
      1: dut_threshold = dut.u_core.th_gain1 / 4.0;
      2: dut_threshold = dut.u_core.th_gain2 / 4.0;
      default: dut_threshold = dut.u_core.th_down / 4.0;
    endcase
  endfunction

  task automatic compare_thresholds(input real tolerance, input string when);
    real expected;
    for (int k = 0; k < 4; k++) begin
      expected = mean_5mv - fraction[k] * (mean_5mv - mean_40mv);
      check(magnitude(dut_threshold(k) - expected) <= tolerance,
            $sformatf("%s: threshold %0d is %.2f counts, expected %.2f", when, k,
                      dut_threshold(k), expected));
    end
  endtask

  function automatic real magnitude(input real x);
    magnitude = (x < 0.0) ? -x : x;
  endfunction

  // the decision and the running means read the count at this edge
  always @(negedge dut.DET_EN) begin
    int count, expected;
    bit stopped, resolved;
    #0;
    count = dut.u_core.count_read;
    stopped = dut.u_core.stopped;
    resolved = harness.model.done_time > transfer_edge && transfer_edge > window_open;
    check(edges_at_transfer == 2, $sformatf("transfer on gated edge %0d", edges_at_transfer));
    if (resolved) begin
      expected = $floor((harness.model.done_time - transfer_edge) / COUNT_NS) + 2;
      check(stopped && count == expected,
            $sformatf("count %0d for DONE %.1f ns after the transfer, expected %0d", count,
                      harness.model.done_time - transfer_edge, expected));
      check(gated_edges == count + 2,
            $sformatf("%0d gated edges for a count of %0d", gated_edges, count));
    end else check(!stopped && count == 511, "count that never stopped reads as full");

    if (harness.model.kind == 1) begin
      mean_5mv = startup ? mean_5mv + count / 4.0 : mean_5mv + (count - mean_5mv) / 4.0;
      cal_counts++;
    end
    if (harness.model.kind == 2) begin
      mean_40mv = startup ? mean_40mv + count / 4.0 : mean_40mv + (count - mean_40mv) / 4.0;
      cal_counts++;
    end
    if (cal_counts == 8 && startup) begin
      #1;
      startup = 0;
      compare_thresholds(0.3, "start-up");
    end else if (!startup && harness.model.kind == 0) compare_thresholds(0.75, "running");
  end

  task automatic restart(input int init, input real resistance);
    @(negedge CLK_SEQ);
    #(TICK_NS / 8.0);
    RST_N = 1'b0;
    RANGE_INIT = 3'(init);
    harness.model.resistance = resistance;
    startup = 1;
    cal_counts = 0;
    mean_5mv = 0.0;
    mean_40mv = 0.0;
    #(2.0 * TICK_NS);
    RST_N = 1'b1;
    @(posedge outputs[0]);
    #1;
  endtask

  // resistance that gives this drop at index c
  function automatic real sensor_for(input real drop, input int c);
    sensor_for = drop / harness.model.current(c);
  endfunction

  task automatic hold(input real resistance, input int samples);
    harness.model.resistance = resistance;
    harness.run_samples(samples);
  endtask

  int first;
  real drops[$];
  // drops at index c across the band between stepping up from c + 1 (0.213 V times
  // the ratio, 0.835 to 0.87 V) and stepping down from c (1.035 V)
  real sweep[11] = '{0.80, 0.82, 0.84, 0.86, 0.88, 0.92, 0.98, 1.02, 1.04, 1.06, 1.10};
  real threshold_start[4];
  real expected_count;

  initial begin
    // calibration and the schedule at every index and gain
    for (int c = 0; c < 5; c++) begin
      restart(c, sensor_for(0.5, c));
      if (c == 0) $display("cal_periods = %.3f", harness.cal_periods());
      check(harness.cal_periods() <= 4.0, "calibration within four sample periods");
      hold(sensor_for(0.5, c), 2);
      hold(sensor_for(0.3, c), 2);
      hold(sensor_for(0.8, c), 2);
    end

    // each decision just inside and just outside its boundary
    for (int k = 0; k < 4; k++) begin
      for (int side = 0; side < 2; side++) begin
        restart(2, sensor_for(harness.boundary(k) * (side ? 1.08 : 0.92), 2));
        harness.run_samples(2);
      end
    end

    // RANGE_INIT above 4
    for (int init = 5; init < 8; init++) begin
      restart(init, sensor_for(0.5, 4));
      first = harness.index_seen.size();
      harness.run_samples(1);
      check(harness.index_seen[first] == 4, $sformatf("RANGE_INIT %0d starts at index 4", init));
    end

    // one step a sample down to the lowest current, then clamped
    restart(0, 10.0e6);
    first = harness.index_seen.size();
    harness.run_samples(6);
    for (int s = 0; s < 6; s++) begin
      check(harness.index_seen[first+s] == ((s < 4) ? s : 4),
            $sformatf("10 MOhm sample %0d at index %0d", s, harness.index_seen[first+s]));
      check(harness.step_seen[first+s] == (s < 4), $sformatf("10 MOhm sample %0d STEP", s));
      check(harness.valid_seen[first+s] == (s >= 4), $sformatf("10 MOhm sample %0d VALID", s));
    end
    check(outputs[6:3] == 4'd14, $sformatf("10 MOhm reads sub-range %0d", outputs[6:3]));

    // and up to the highest, then clamped
    restart(4, 10.0e3);
    first = harness.index_seen.size();
    harness.run_samples(6);
    for (int s = 0; s < 6; s++) begin
      check(harness.index_seen[first+s] == ((s < 4) ? 4 - s : 0),
            $sformatf("10 kOhm sample %0d at index %0d", s, harness.index_seen[first+s]));
      check(harness.step_seen[first+s] == (s < 4), $sformatf("10 kOhm sample %0d STEP", s));
    end
    check(outputs[6:3] == 4'd0, $sformatf("10 kOhm reads sub-range %0d", outputs[6:3]));
    hold(5.0e3, 2);
    check(harness.index_seen[$] == 0 && harness.valid_seen[$], "5 kOhm held and valid at index 0");

    // a latch that never resolves reads below the window, compliance above it
    restart(4, 100.0);
    harness.run_samples(1);
    check(harness.step_seen[$] && harness.index_decided == 3, "unresolved count steps the current up");
    restart(4, 100.0e6);
    harness.run_samples(2);
    check(harness.valid_seen[$] && outputs[6:3] == 4'd14, "out of compliance holds index 4, gain 1.0");

    // step boundaries with the current ratios 2% off each way
    for (int side = 0; side < 2; side++) begin
      harness.model.ratio = side ? 3.92 : 4.08;
      for (int c = 0; c < 4; c++) begin
        restart(c, sensor_for(sweep[0], c));
        for (int pass = 0; pass < 2; pass++)
          for (int i = 0; i < 11; i++) begin
            first = harness.index_seen.size();
            hold(sensor_for(sweep[pass ? 10 - i : i], c), 3);
            check((harness.index_seen[first+1] - harness.index_seen[first]) *
                  (harness.index_seen[first+2] - harness.index_seen[first+1]) >= 0
                  && harness.index_seen[first+2] == harness.index_seen[first+1]
                  && harness.valid_seen[first+2],
                  $sformatf("ratio %.2f, boundary %0d|%0d, %.3f V: indices %0d %0d %0d",
                            harness.model.ratio, c, c + 1, sweep[pass ? 10 - i : i],
                            harness.index_seen[first], harness.index_seen[first+1],
                            harness.index_seen[first+2]));
          end
      end
    end
    harness.model.ratio = 4.0;

    // latch time constant drifting by 20%, thresholds following
    drops = '{harness.boundary(1) * 0.92, harness.boundary(1) * 1.08, harness.boundary(2) * 0.92,
             harness.boundary(2) * 1.08, harness.boundary(0) * 1.08, harness.boundary(3) * 0.92};
    harness.margin = 0.08;
    restart(0, sensor_for(drops[0], 0));
    for (int k = 0; k < 4; k++) threshold_start[k] = dut_threshold(k);
    for (int period = 0; period < 120; period++) begin
      harness.model.tau = 1.0e-6 * (1.0 + 0.2 * period / 119.0);
      hold(sensor_for(drops[period%6], 0), 1);
    end
    for (int k = 0; k < 4; k++) begin
      expected_count = (harness.model.tau * $ln(harness.model.vth / (5.0e-3 * 8.0 ** fraction[k]))
                        + harness.model.detector_delay) / (COUNT_NS * 1.0e-9) + 1.5;
      check(magnitude(dut_threshold(k) - expected_count) <= 1.5,
            $sformatf("after drift threshold %0d is %.2f counts, the latch gives %.2f", k,
                      dut_threshold(k), expected_count));
      check(dut_threshold(k) - threshold_start[k] > 10.0,
            $sformatf("threshold %0d moved %.2f counts with the drift", k,
                      dut_threshold(k) - threshold_start[k]));
    end
    check(harness.index_seen[$] == 0, "drift run stayed at index 0");

    harness.flush();
    $display("ambiguous_decisions = %0d", harness.ambiguous);
    $display("checks = %0d", harness.checks);
    $display("failures = %0d", harness.failures);
    $finish;
  end

endmodule
