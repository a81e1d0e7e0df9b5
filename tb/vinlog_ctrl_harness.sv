`timescale 1ns / 1ps

// outputs is {lines[23:0], RANGE[3:0], VALID, STEP, CAL_DONE}, and the reference
// schedule is kept in half ticks and sampled a quarter tick after each edge
module vinlog_ctrl_harness #(
    parameter real TICK_NS = 1.0e9 / 76800.0,
    parameter real COUNT_NS = 31.25
) (
    input  wire        CLK_SEQ,
    input  wire        RST_N,
    input  wire [2:0]  RANGE_INIT,
    input  wire [30:0] outputs,
    output wire        DONE
);

  vinlog_sensor_model model (
      .lines(outputs[30:7]),
      .DONE (DONE)
  );

  localparam int LAT_EN = 16 + 7, LAT_AZ = 15 + 7, LAT_ST = 14 + 7, LAT_SP = 13 + 7;
  localparam int LAT_SC0 = 12 + 7, LAT_SC7 = 11 + 7, LAT_SN0 = 10 + 7, LAT_SN7 = 9 + 7;
  localparam int DET_EN = 8 + 7, OTA_EN = 7 + 7, AMP_XV = 6 + 7, AMP_XO = 5 + 7;
  localparam int AMP_SP = 4 + 7, AMP_SN = 3 + 7, GBUF_EN = 17 + 7, GBUF_PRE = 18 + 7;
  localparam int VALID = 2, STEP = 1, CAL_DONE = 0;

  string names[31] = '{
      "CAL_DONE", "STEP", "VALID", "RANGE0", "RANGE1", "RANGE2", "RANGE3",
      "AMP_CF0", "AMP_CF1", "AMP_CF2", "AMP_SN", "AMP_SP", "AMP_XO", "AMP_XV", "OTA_EN",
      "DET_EN", "LAT_SN7", "LAT_SN0", "LAT_SC7", "LAT_SC0", "LAT_SP", "LAT_ST", "LAT_AZ",
      "LAT_EN", "GBUF_EN", "GBUF_PRE", "IDAC_EN0", "IDAC_EN1", "IDAC_EN2", "IDAC_EN3",
      "IDAC_EN4"};

  localparam int CAL_TICKS = 40;

  int latch_tick[5] = '{2, 2, 2, 6, 14};
  int amp_tick[5] = '{2, 2, 2, 6, 23};
  int main_tick[5] = '{5, 5, 5, 9, 24};
  real fraction[4] = '{0.211, 0.525, 0.692, 0.971};

  // decision drops: step up below, gain 1 above, gain 2 above, step down above
  function automatic real boundary(input int k);
    boundary = 27.5 * 5.0e-3 * (8.0 ** fraction[k]);
  endfunction

  function automatic real magnitude(input real x);
    magnitude = (x < 0.0) ? -x : x;
  endfunction

  int checks = 0;
  int failures = 0;
  int printed = 0;
  real margin = 0.06;
  int ambiguous = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (printed++ < 40) $display("%t FAIL %s", $realtime, what);
    end
  endtask

  // reference state
  int edges = 0;
  int sample = -1;
  int index = 4;
  int index_decided = 4;
  bit step = 0, step_before = 0;
  int direction = 0;
  int gain = 0;
  bit gain_open = 0;
  int gain_low = 0;
  int range_code = 0;
  int tick_now = -1;
  event tick_started;
  realtime release_time = 0, cal_done_time = 0;
  bit cal_seen = 0;

  // observed per sample
  int index_seen[$];
  bit step_seen[$];
  bit valid_seen[$];

  always @(posedge CLK_SEQ or negedge RST_N)
    if (!RST_N) edges <= 0;
    else edges <= edges + 1;

  always @(posedge RST_N) begin
    release_time = $realtime;
    cal_seen = 0;
  end

  always @(posedge outputs[CAL_DONE])
    if (!cal_seen) begin
      cal_seen = 1;
      cal_done_time = $realtime;
    end

  // LAT_EN must fall on the edge that starts the idle tick before a conversion and
  // rise on the edge that ends it, so the latch resets for the whole tick
  realtime edge_now = 0, edge_before = 0, lat_en_rose = 0, lat_en_fell = 0;
  real edge_delay = 5.0;

  always @(posedge CLK_SEQ) begin
    edge_before = edge_now;
    edge_now = $realtime;
  end

  always @(posedge outputs[LAT_EN]) lat_en_rose = $realtime;
  always @(negedge outputs[LAT_EN]) lat_en_fell = $realtime;

  task automatic check_idle(input string what);
    check(lat_en_fell >= edge_before && lat_en_fell <= edge_before + edge_delay
          && lat_en_rose >= edge_now && lat_en_rose <= edge_now + edge_delay,
          $sformatf("%s: LAT_EN fell %.3f ns and rose %.3f ns after the idle tick started",
                    what, lat_en_fell - edge_before, lat_en_rose - edge_before));
  endtask

  function automatic bit spans(input int h, input int low, input int high);
    spans = h >= low && h <= high;
  endfunction

  // latch lines of one calibration conversion starting at half tick 2b
  function automatic logic [23:0] conversion_lines(input int h, input int b, input bit is40);
    logic [23:0] v;
    int rel;
    v = '0;
    rel = h - 2 * b;
    v[16] = spans(rel, 0, 7);
    v[15] = spans(rel, 0, 5);
    v[14] = spans(rel, 0, 3) || spans(rel, 6, 7);
    v[12] = spans(rel, 0, 4);
    v[11] = is40 && spans(rel, 0, 4);
    v[10] = spans(rel, 6, 7);
    v[9] = is40 ? spans(rel, 6, 7) : spans(rel, 0, 7);
    v[8] = spans(rel, 6, 7);
    conversion_lines = v;
  endfunction

  function automatic logic [23:0] sample_lines(input int c, input int h, input bit stepping,
                                               input int g);
    logic [23:0] v;
    int l, a, m;
    bit excite, amplify;
    l = latch_tick[c];
    a = amp_tick[c];
    m = main_tick[c];
    v = '0;
    excite = h <= 2 * a;
    for (int k = 0; k < 5; k++) v[19+k] = excite && k <= 4 - c;
    v[17] = h < 2 * ((a + 1 > l + 2) ? a + 1 : l + 2);
    v[18] = v[17] || h >= 126;
    v[4] = excite;
    v[16] = h < 2 * l + 4;
    v[15] = h < 2 * l + 2;
    v[14] = h < 2 * l || spans(h, 2 * l + 2, 2 * l + 3);
    v[13] = h <= 2 * l;
    v[10] = spans(h, 2 * l + 2, 2 * l + 3);
    v[9] = v[10];
    v[8] = v[10];
    if (!stepping) begin
      v[7] = spans(h, 2 * (a - 1), 2 * (m + 8));
      v[5] = !spans(h, 2 * a, 2 * (m + 8) - 1);
    end else begin
      v[7] = a - 1 <= l + 2 && spans(h, 2 * (a - 1), 2 * m);
      v[5] = !(a - 1 <= l + 2 && spans(h, 2 * a, 2 * m - 1));
    end
    v[6] = !v[7];
    amplify = !stepping && spans(h, 2 * m, 2 * m + 15);
    v[3] = amplify;
    v[2] = amplify && g == 2;
    v[1] = amplify && g >= 1;
    v[0] = amplify;
    v = v | conversion_lines(h, m + 8, 0) | conversion_lines(h, m + 13, 1);
    sample_lines = v;
  endfunction

  function automatic int gain_of(input logic [2:0] cf);
    case (cf)
      3'b001:  gain_of = 0;
      3'b011:  gain_of = 1;
      3'b111:  gain_of = 2;
      default: gain_of = -1;
    endcase
  endfunction

  // decision at the first sample point of tick L+2
  task automatic decide();
    real drop;
    bit up, down, open_up, open_down;
    drop = model.drop_for(index);
    up = drop < boundary(0) && index > 0;
    down = drop > boundary(3) && index < 4;
    open_up = index > 0 && magnitude($ln(drop / boundary(0))) < margin;
    open_down = index < 4 && magnitude($ln(drop / boundary(3))) < margin;
    if (open_up || open_down) begin
      ambiguous++;
      if (open_up) up = outputs[STEP];
      if (open_down) down = outputs[STEP];
    end
    step = up || down;
    direction = up ? -1 : down ? 1 : 0;
    gain = drop < boundary(1) ? 0 : drop < boundary(2) ? 1 : 2;
    gain_open = 0;
    for (int k = 1; k <= 2; k++)
      if (magnitude($ln(drop / boundary(k))) < margin) begin
        gain_open = 1;
        gain_low = k - 1;
      end
  endtask

  logic [30:0] expected, expected_before;
  logic [30:0] mismatch;
  int rises_seen[31];
  int rises_expected[31];

  for (genvar b = 0; b < 31; b++) begin : g_rises
    always @(posedge outputs[b]) rises_seen[b]++;
  end

  task automatic close_period(input string what);
    for (int b = 0; b < 31; b++)
      check(!mismatch[b], $sformatf("%s: %s differs from the schedule", what, names[b]));
    mismatch = '0;
  endtask

  task automatic sample_point(input int half);
    int n, t, h, c;
    logic [23:0] lines;
    logic [6:0] status;
    n = edges - 3;
    lines = '0;
    status = '0;
    lines[6] = 1;
    lines[5] = 1;
    if (!RST_N || n < 0) begin
      sample = -1;
      step = 0;
      step_before = 0;
      range_code = 0;
    end else if (n < CAL_TICKS) begin
      for (int k = 0; k < 8; k++) lines |= conversion_lines(2 * n + half, 5 * k, k % 2);
      lines[18] = n == CAL_TICKS - 1;
      if (half == 0 && n % 5 == 0 && n > 0) check_idle($sformatf("start-up conversion %0d", n / 5));
    end else begin
      t = (n - CAL_TICKS) % 64;
      h = 2 * t + half;
      if (h == 0) begin
        sample = (n - CAL_TICKS) / 64;
        index = (sample == 0) ? ((RANGE_INIT > 4) ? 4 : RANGE_INIT) : index_decided;
        step_before = (sample == 0) ? 0 : step;
      end
      c = index;
      if (h == 0 && sample == 0) check_idle("first sample");
      if (h == 2 * (main_tick[c] + 13)) check_idle($sformatf("sample %0d 40 mV conversion", sample));
      if (h == 2 * (latch_tick[c] + 2)) decide();
      if (h == 2 * main_tick[c] && gain_open && !step) begin
        if (gain_of(outputs[9:7]) == gain_low || gain_of(outputs[9:7]) == gain_low + 1)
          gain = gain_of(outputs[9:7]);
        gain_open = 0;
      end
      lines = sample_lines(c, h, step && h >= 2 * (latch_tick[c] + 2), gain);
      status[CAL_DONE] = 1;
      status[STEP] = (h >= 2 * (latch_tick[c] + 2)) ? step : step_before;
      status[VALID] = lines[3] && h >= 2 * main_tick[c] + 8;
      if (status[VALID]) range_code = 3 * c + gain;
      status[6:3] = 4'(range_code);
      if (h == 2 * (latch_tick[c] + 2)) begin
        index_decided = c + direction;
        index_seen.push_back(c);
        step_seen.push_back(step);
        valid_seen.push_back(!step);
      end
    end
    tick_now = (n >= CAL_TICKS) ? (n - CAL_TICKS) % 64 : -1;
    expected = {lines, status};
    mismatch |= expected ^ outputs;
    for (int b = 0; b < 31; b++) begin
      if (expected[b] && !expected_before[b]) rises_expected[b]++;
      if (rises_seen[b] != rises_expected[b]) begin
        mismatch[b] = 1;
        rises_expected[b] = rises_seen[b];
      end
    end
    if (mismatch != '0 && printed < 40)
      $display("%t tick %0d half %0d c %0d: outputs %b expected %b", $realtime, n, half,
               index, outputs, expected);
    expected_before = expected;
    if (n == CAL_TICKS - 1 && half == 1) close_period("calibration");
    else if (n >= CAL_TICKS && h == 127) close_period($sformatf("sample %0d c=%0d", sample, c));
    if (half == 0) ->tick_started;
  endtask

  initial begin
    mismatch = '0;
    expected_before = '0;
    for (int b = 0; b < 31; b++) begin
      rises_seen[b] = 0;
      rises_expected[b] = 0;
    end
  end

  always @(posedge CLK_SEQ) begin
    #(TICK_NS / 4.0);
    sample_point(0);
  end

  always @(negedge CLK_SEQ) begin
    #(TICK_NS / 4.0);
    sample_point(1);
  end

  // transfer on the second gated edge, after LAT_AZ has fallen
  realtime window_open = 0;
  always @(posedge outputs[DET_EN]) window_open = $realtime;
  always @(posedge outputs[LAT_SN0]) begin
    check(outputs[DET_EN] && $realtime - window_open > COUNT_NS - 3.0
          && $realtime - window_open <= 2.0 * COUNT_NS + 3.0 && !outputs[LAT_AZ],
          $sformatf("transfer %.2f ns after the window opened", $realtime - window_open));
  end

  task automatic flush();
    if (mismatch != '0) close_period("last period");
    failures += model.errors;
    checks += model.conversions;
  endtask

  function automatic real cal_periods();
    cal_periods = (cal_done_time - release_time) / (64.0 * TICK_NS);
  endfunction

  // wait for the first sample point of tick t in the next sample
  task automatic wait_tick(input int t);
    int target;
    target = sample + 1;
    do @(tick_started); while (!(sample >= target && tick_now == t));
  endtask

  // tick 42 follows the period's last conversion (40 mV at c = 4, ticks 37 to 40),
  // so a restart or a new sensor never lands inside one
  task automatic run_samples(input int count);
    repeat (count) wait_tick(42);
  endtask

endmodule
