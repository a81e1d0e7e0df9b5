`timescale 1ns / 1ps

// every output must be known 20 ns after RST_N falls, and stay known
module vinlog_ctrl_reset_tb;

  localparam real TICK_NS = 1.0e9 / 76800.0;
  localparam real COUNT_NS = 31.25;

  logic       CLK_SEQ = 1'b0;
  logic       CLK_CNT = 1'b0;
  logic       RST_N = 1'b1;
  logic [2:0] RANGE_INIT = 3'd2;
  logic       clocks_on = 1'b0;
  logic       watching = 1'b0;
  wire        DONE;
  wire [30:0] outputs;

  always begin
    #(TICK_NS / 2.0);
    if (clocks_on) CLK_SEQ = ~CLK_SEQ;
  end

  initial begin
    #7.3;
    forever begin
      #(COUNT_NS / 2.0);
      if (clocks_on) CLK_CNT = ~CLK_CNT;
    end
  end

  `include "vinlog_ctrl_dut.svh"

  vinlog_sensor_model model (
      .lines(outputs[30:7]),
      .DONE (DONE)
  );

  logic [30:0] unknown = '0;
  int looks = 0;

  task automatic look();
    looks++;
    for (int b = 0; b < 31; b++)
      if ($isunknown(outputs[b]) && !unknown[b]) begin
        unknown[b] = 1'b1;
        $display("%t output bit %0d unknown", $realtime, b);
      end
  endtask

  always @(outputs) if (watching) look();

  initial begin
    forever begin
      #(TICK_NS / 4.0);
      if (watching) look();
    end
  end

  task automatic reset_pulse(input real hold_ns);
    RST_N = 1'b0;
    #20;
    watching = 1'b1;
    look();
    #(hold_ns);
    RST_N = 1'b1;
  endtask

  initial begin
    model.resistance = 1.0e5;

    // flops power up unknown, no clocks yet
    #100;
    reset_pulse(3.0 * TICK_NS);

    // clocks running through reset, then calibration and two samples
    clocks_on = 1'b1;
    RST_N = 1'b0;
    #(3.0 * TICK_NS);
    RST_N = 1'b1;
    wait (outputs[0]);
    #(2.0 * 64.0 * TICK_NS);

    // again while the counter runs
    wait (outputs[15]);
    #(1.5 * COUNT_NS * 4.0);
    reset_pulse(2.3 * TICK_NS);
    wait (outputs[0]);
    #(64.0 * TICK_NS);

    $display("looks = %0d", looks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
