`timescale 1ns / 1ps
`default_nettype none

module vinlog_ctrl (
    input  wire       CLK_SEQ,
    input  wire       CLK_CNT,
    input  wire       RST_N,
    input  wire [2:0] RANGE_INIT,
    input  wire       DONE,
    output wire [4:0] IDAC_EN,
    output wire       GBUF_PRE,
    output wire       GBUF_EN,
    output wire       LAT_EN,
    output wire       LAT_AZ,
    output wire       LAT_ST,
    output wire       LAT_SP,
    output wire       LAT_SC0,
    output wire       LAT_SC7,
    output wire       LAT_SN0,
    output wire       LAT_SN7,
    output wire       DET_EN,
    output wire       OTA_EN,
    output wire       AMP_XV,
    output wire       AMP_XO,
    output wire       AMP_SP,
    output wire       AMP_SN,
    output wire [2:0] AMP_CF,
    output wire [3:0] RANGE,
    output wire       VALID,
    output wire       STEP,
    output wire       CAL_DONE
);

  wire gated_clk;
  wire count_gate;

  // the only cell on the free-running CLK_CNT
  sky130_fd_sc_hd__dlclkp_1 u_gate (
      .GCLK(gated_clk),
      .GATE(count_gate),
      .CLK (CLK_CNT)
  );

  vinlog_ctrl_core u_core (
      .CLK_SEQ   (CLK_SEQ),
      .GCLK      (gated_clk),
      .RST_N     (RST_N),
      .RANGE_INIT(RANGE_INIT),
      .DONE      (DONE),
      .IDAC_EN   (IDAC_EN),
      .GBUF_PRE  (GBUF_PRE),
      .GBUF_EN   (GBUF_EN),
      .LAT_EN    (LAT_EN),
      .LAT_AZ    (LAT_AZ),
      .LAT_ST    (LAT_ST),
      .LAT_SP    (LAT_SP),
      .LAT_SC0   (LAT_SC0),
      .LAT_SC7   (LAT_SC7),
      .LAT_SN0   (LAT_SN0),
      .LAT_SN7   (LAT_SN7),
      .DET_EN    (DET_EN),
      .OTA_EN    (OTA_EN),
      .AMP_XV    (AMP_XV),
      .AMP_XO    (AMP_XO),
      .AMP_SP    (AMP_SP),
      .AMP_SN    (AMP_SN),
      .AMP_CF    (AMP_CF),
      .RANGE     (RANGE),
      .VALID     (VALID),
      .STEP      (STEP),
      .CAL_DONE  (CAL_DONE),
      .CNT_GATE  (count_gate)
  );

endmodule

module vinlog_ctrl_core (
    input  wire       CLK_SEQ,
    input  wire       GCLK,
    input  wire       RST_N,
    input  wire [2:0] RANGE_INIT,
    input  wire       DONE,
    output wire [4:0] IDAC_EN,
    output wire       GBUF_PRE,
    output wire       GBUF_EN,
    output wire       LAT_EN,
    output wire       LAT_AZ,
    output wire       LAT_ST,
    output wire       LAT_SP,
    output wire       LAT_SC0,
    output wire       LAT_SC7,
    output wire       LAT_SN0,
    output wire       LAT_SN7,
    output wire       DET_EN,
    output wire       OTA_EN,
    output wire       AMP_XV,
    output wire       AMP_XO,
    output wire       AMP_SP,
    output wire       AMP_SN,
    output wire [2:0] AMP_CF,
    output wire [3:0] RANGE,
    output wire       VALID,
    output wire       STEP,
    output wire       CAL_DONE,
    output wire       CNT_GATE
);

  localparam logic [1:0] KIND_NONE = 2'd0;
  localparam logic [1:0] KIND_SAMPLE = 2'd1;
  localparam logic [1:0] KIND_CAL5 = 2'd2;
  localparam logic [1:0] KIND_CAL40 = 2'd3;

  localparam logic [1:0] PHASE_TRACK = 2'd0;
  localparam logic [1:0] PHASE_HOLD = 2'd1;
  localparam logic [1:0] PHASE_WINDOW = 2'd2;

  // fractions of (c5 - c40) in units of 1/1024; a fraction f stands for a residue
  // of 5 mV * 8^f, a drop 27.5 times that. The current steps up below 0.213 V
  // (f = 0.211, 7.75 mV) in the 0.2 to 0.225 V band where either index serves,
  // above the band's geometric middle because the count noise is largest at its
  // low edge, and down above 1.035 V (f = 0.971, 37.6 mV), the middle of the 0.975
  // to 1.1 V band
  localparam logic [9:0] FRAC_STEP_UP = 10'd216;
  localparam logic [9:0] FRAC_GAIN1 = 10'd538;
  localparam logic [9:0] FRAC_GAIN2 = 10'd709;
  localparam logic [9:0] FRAC_STEP_DOWN = 10'd994;

  localparam logic [8:0] COUNT_FULL = 9'd511;

  // last start-up tick
  localparam logic [5:0] CAL_LAST = 6'd39;

  // excitation table; L = A below c = 4 keeps the OTA turn-on (A - 1) and the
  // buffer release clear of the latch's sampling edge and regeneration tick, and
  // L >= 2 gives every conversion three ticks of auto-zero
  function automatic logic [6:0] latch_tick(input logic [2:0] c);
    case (c)
      3'd3: latch_tick = 7'd6;
      3'd4: latch_tick = 7'd14;
      default: latch_tick = 7'd2;
    endcase
  endfunction

  function automatic logic [6:0] amp_tick(input logic [2:0] c);
    case (c)
      3'd3: amp_tick = 7'd6;
      3'd4: amp_tick = 7'd23;
      default: amp_tick = 7'd2;
    endcase
  endfunction

  function automatic logic [6:0] main_tick(input logic [2:0] c);
    case (c)
      3'd3: main_tick = 7'd9;
      3'd4: main_tick = 7'd24;
      default: main_tick = 7'd5;
    endcase
  endfunction

  // IDAC groups 0 to 4 - c
  function automatic logic [4:0] group_mask(input logic [2:0] c);
    case (c)
      3'd0: group_mask = 5'b11111;
      3'd1: group_mask = 5'b01111;
      3'd2: group_mask = 5'b00111;
      3'd3: group_mask = 5'b00011;
      default: group_mask = 5'b00001;
    endcase
  endfunction

  // a calibration conversion tracks for two ticks, as a sample with L = 2 does,
  // because one tick of auto-zero left a resolved latch with a memory of about
  // four counts
  function automatic logic [1:0] cal_phase(input logic [6:0] t);
    case (t)
      7'd0, 7'd1: cal_phase = PHASE_TRACK;
      7'd2: cal_phase = PHASE_HOLD;
      default: cal_phase = PHASE_WINDOW;
    endcase
  endfunction

  // which conversion a tick belongs to, as {kind, phase}. Start-up conversion k
  // takes ticks 5k to 5k + 3, and an idle tick with LAT_EN low separates every two
  // conversions, because a latch that has just resolved carries a memory of its
  // decision into a conversion that follows back to back.
  function automatic logic [3:0] conversion(input logic run, input logic [5:0] tick,
                                            input logic [2:0] c);
    logic [6:0] t, l, m;
    t = {1'b0, tick};
    l = latch_tick(c);
    m = main_tick(c);
    conversion = {KIND_NONE, PHASE_TRACK};
    if (!run) begin
      if (t <= {1'b0, CAL_LAST} && t % 7'd5 != 7'd4)
        conversion = {((t / 7'd5) % 7'd2 == 7'd1) ? KIND_CAL40 : KIND_CAL5, cal_phase(t % 7'd5)};
    end else if (t < l) conversion = {KIND_SAMPLE, PHASE_TRACK};
    else if (t == l) conversion = {KIND_SAMPLE, PHASE_HOLD};
    else if (t == l + 7'd1) conversion = {KIND_SAMPLE, PHASE_WINDOW};
    else if (t >= m + 7'd8 && t < m + 7'd12) conversion = {KIND_CAL5, cal_phase(t - m - 7'd8)};
    else if (t >= m + 7'd13 && t < m + 7'd17) conversion = {KIND_CAL40, cal_phase(t - m - 7'd13)};
  endfunction

  function automatic logic [10:0] threshold(input logic [10:0] c5, input logic [10:0] c40,
                                            input logic [9:0] frac);
    logic [10:0] span;
    logic [20:0] product;
    span = (c5 > c40) ? c5 - c40 : 11'd0;
    product = span * frac + 21'd512;
    threshold = c5 - product[20:10];
  endfunction

  // reset release synchroniser
  logic [1:0] reset_sync;
  always_ff @(posedge CLK_SEQ or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  wire rst_n = reset_sync[1];

  wire [2:0] init_index = (RANGE_INIT > 3'd4) ? 3'd4 : RANGE_INIT;

  // sequencer state
  logic       run;
  logic [5:0] tick;
  logic [2:0] index;
  logic [2:0] index_decided;  // set by each sample's decision, taken at the period's end
  logic       step;
  logic [1:0] gain;
  logic [3:0] range_code;
  logic [10:0] acc_5mv, acc_40mv;

  // gated-domain results
  wire        xfer;
  wire        stopped;
  wire [8:0]  count;

  // the values for the next tick (suffix _next; _n and _N mean active-low)
  logic       run_next;
  logic [5:0] tick_next;
  logic [2:0] index_next;
  always_comb begin
    run_next   = run;
    tick_next  = tick + 6'd1;
    index_next = index;
    if (!run) begin
      index_next = init_index;
      if (tick == CAL_LAST) begin
        run_next  = 1'b1;
        tick_next = 6'd0;
      end
    end else if (tick == 6'd63) index_next = index_decided;
  end

  // lines that change on the rising edge, for the tick that starts
  wire [3:0] conv_next = conversion(run_next, tick_next, index_next);
  wire [1:0] kind_next = conv_next[3:2];
  wire [1:0] phase_next = conv_next[1:0];
  wire [6:0] t_next = {1'b0, tick_next};
  wire [6:0] l_next = latch_tick(index_next);
  wire [6:0] a_next = amp_tick(index_next);
  wire [6:0] m_next = main_tick(index_next);

  wire lat_en_d = kind_next != KIND_NONE;
  wire lat_az_d = lat_en_d && phase_next != PHASE_WINDOW;
  wire st_rise_d = lat_en_d && phase_next == PHASE_TRACK;
  wire det_en_d = lat_en_d && phase_next == PHASE_WINDOW;
  wire sp_rise_d = run_next && t_next == 7'd0;
  wire sc0_rise_d = (kind_next == KIND_CAL5 || kind_next == KIND_CAL40)
                    && phase_next == PHASE_TRACK;
  wire sc7_rise_d = kind_next == KIND_CAL40 && phase_next == PHASE_TRACK;
  wire sn7_d = kind_next == KIND_CAL5;
  wire [4:0] idac_rise_d = sp_rise_d ? group_mask(index_next) : 5'd0;
  wire pre_rise_d = run_next ? (tick_next == 6'd63 || tick_next == 6'd0) : tick_next == CAL_LAST;

  // the buffer keeps the gate line after the IDAC turns off, so the units' turn-off
  // charge never reaches the reference and the copies fed from it, and lets it go
  // only after the latch has regenerated
  wire [6:0] gbuf_end_next = (a_next + 7'd1 > l_next + 7'd2) ? a_next + 7'd1 : l_next + 7'd2;
  wire gbuf_tail_d = run_next && t_next >= a_next && t_next < gbuf_end_next;

  // a stepping sample keeps the amplifier off once the decision is known; while
  // the OTA is off, X and OUT rest on VCM through AMP_XV and AMP_XO
  wire amp_sn_d = run_next && t_next >= m_next && t_next < m_next + 7'd8 && !step;
  wire ota_d = run_next && ((t_next + 7'd1 >= a_next && t_next < m_next
                             && !(t_next >= l_next + 7'd3 && step))
                            || amp_sn_d);
  wire amp_xo_d = !(ota_d && t_next >= a_next);
  wire valid_d = amp_sn_d && t_next >= m_next + 7'd4;
  wire [2:0] cf_d = !amp_sn_d ? 3'b000 : gain == 2'd0 ? 3'b001 : gain == 2'd1 ? 3'b011 : 3'b111;

  // conversion that ends at this edge
  wire [3:0] conv = conversion(run, tick, index);
  wire [1:0] kind = conv[3:2];
  wire [1:0] phase = conv[1:0];
  wire [8:0] count_read = stopped ? count : COUNT_FULL;
  wire [10:0] count_q = {count_read, 2'b00};

  wire [10:0] th_up = threshold(acc_5mv, acc_40mv, FRAC_STEP_UP);
  wire [10:0] th_gain1 = threshold(acc_5mv, acc_40mv, FRAC_GAIN1);
  wire [10:0] th_gain2 = threshold(acc_5mv, acc_40mv, FRAC_GAIN2);
  wire [10:0] th_down = threshold(acc_5mv, acc_40mv, FRAC_STEP_DOWN);

  wire above_up = count_q > th_up;
  wire above_gain1 = count_q > th_gain1;
  wire above_gain2 = count_q > th_gain2;
  wire below_down = count_q < th_down;
  wire step_up = above_up && index != 3'd0;
  wire step_down = below_down && index < 3'd4;

  // start-up sums four counts, later periods keep a rounded running mean
  wire [11:0] acc_5mv_d = {1'b0, acc_5mv} + count_read - (run ? (acc_5mv + 11'd2) >> 2 : 11'd0);
  wire [11:0] acc_40mv_d = {1'b0, acc_40mv} + count_read - (run ? (acc_40mv + 11'd2) >> 2 : 11'd0);

  wire window_end = phase == PHASE_WINDOW;

  // rising-edge registers
  logic lat_en_q, lat_az_q, st_rise_q, det_en_q, sp_rise_q, sc0_rise_q, sc7_rise_q, sn7_q, pre_rise_q;
  logic gbuf_tail_q;
  logic ota_q, amp_xo_q, amp_sn_q, valid_q;
  logic [4:0] idac_rise_q;
  logic [2:0] cf_q;
  always_ff @(posedge CLK_SEQ or negedge rst_n)
    if (!rst_n) begin
      run <= 1'b0;
      tick <= 6'd63;
      index <= 3'd4;
      index_decided <= 3'd4;
      step <= 1'b0;
      gain <= 2'd0;
      range_code <= 4'd0;
      acc_5mv <= 11'd0;
      acc_40mv <= 11'd0;
      lat_en_q <= 1'b0;
      lat_az_q <= 1'b0;
      st_rise_q <= 1'b0;
      det_en_q <= 1'b0;
      sp_rise_q <= 1'b0;
      sc0_rise_q <= 1'b0;
      sc7_rise_q <= 1'b0;
      sn7_q <= 1'b0;
      pre_rise_q <= 1'b0;
      gbuf_tail_q <= 1'b0;
      idac_rise_q <= 5'd0;
      ota_q <= 1'b0;
      amp_xo_q <= 1'b1;
      amp_sn_q <= 1'b0;
      cf_q <= 3'd0;
      valid_q <= 1'b0;
    end else begin
      run <= run_next;
      tick <= tick_next;
      index <= index_next;

      if (window_end && kind == KIND_SAMPLE) begin
        step <= step_up || step_down;
        gain <= above_gain1 ? 2'd0 : above_gain2 ? 2'd1 : 2'd2;
        index_decided <= index - {2'b00, step_up} + {2'b00, step_down};
      end
      if (window_end && kind == KIND_CAL5) acc_5mv <= acc_5mv_d[10:0];
      if (window_end && kind == KIND_CAL40) acc_40mv <= acc_40mv_d[10:0];
      if (valid_d && !valid_q) range_code <= 4'(3 * index_next + gain);

      lat_en_q <= lat_en_d;
      lat_az_q <= lat_az_d;
      st_rise_q <= st_rise_d;
      det_en_q <= det_en_d;
      sp_rise_q <= sp_rise_d;
      sc0_rise_q <= sc0_rise_d;
      sc7_rise_q <= sc7_rise_d;
      sn7_q <= sn7_d;
      pre_rise_q <= pre_rise_d;
      gbuf_tail_q <= gbuf_tail_d;
      idac_rise_q <= idac_rise_d;
      ota_q <= ota_d;
      amp_xo_q <= amp_xo_d;
      amp_sn_q <= amp_sn_d;
      cf_q <= cf_d;
      valid_q <= valid_d;
    end

  // falling-edge registers: each line that falls on f is the OR of a rising-edge
  // register high for its first tick and a falling-edge register that takes over
  // half a tick later, so no two inputs of the OR ever switch together
  wire [4:0] idac_fall_d = (run && {1'b0, tick} < amp_tick(index)) ? group_mask(index) : 5'd0;
  wire sp_fall_d = kind == KIND_SAMPLE && phase == PHASE_TRACK;
  wire sc0_fall_d = (kind == KIND_CAL5 || kind == KIND_CAL40) && phase == PHASE_TRACK;
  wire sc7_fall_d = kind == KIND_CAL40 && phase == PHASE_TRACK;
  wire clear_n_d = kind != KIND_NONE && phase != PHASE_TRACK;

  logic [4:0] idac_fall_q;
  logic sp_fall_q, sc0_fall_q, sc7_fall_q, clear_n_q, ota_fall_q;
  always_ff @(negedge CLK_SEQ or negedge rst_n)
    if (!rst_n) begin
      idac_fall_q <= 5'd0;
      sp_fall_q <= 1'b0;
      sc0_fall_q <= 1'b0;
      sc7_fall_q <= 1'b0;
      clear_n_q <= 1'b0;
      ota_fall_q <= 1'b0;
    end else begin
      idac_fall_q <= idac_fall_d;
      sp_fall_q <= sp_fall_d;
      sc0_fall_q <= sc0_fall_d;
      sc7_fall_q <= sc7_fall_d;
      clear_n_q <= clear_n_d;
      ota_fall_q <= ota_q;
    end

  // gated count, out of clear from half a tick before the window to half a tick after
  vinlog_ctrl_count u_count (
      .GCLK   (GCLK),
      .CLEAR_N(clear_n_q),
      .DONE   (DONE),
      .XFER   (xfer),
      .STOPPED(stopped),
      .COUNT  (count)
  );

  assign CNT_GATE = det_en_q && !stopped;

  // outputs
  wire transfer = xfer && det_en_q;
  assign IDAC_EN = idac_rise_q | idac_fall_q;
  assign GBUF_PRE = pre_rise_q || idac_fall_q[0] || gbuf_tail_q;
  assign GBUF_EN = IDAC_EN[0] || gbuf_tail_q;
  assign AMP_SP = IDAC_EN[0];
  assign LAT_EN = lat_en_q;
  assign LAT_AZ = lat_az_q;
  assign LAT_ST = st_rise_q || transfer;
  assign LAT_SP = sp_rise_q || sp_fall_q;
  assign LAT_SC0 = sc0_rise_q || sc0_fall_q;
  assign LAT_SC7 = sc7_rise_q || sc7_fall_q;
  assign LAT_SN0 = transfer;
  // both terms fall on the edge after a 5 mV window, and neither rises there
  assign LAT_SN7 = sn7_q || transfer;
  assign DET_EN = det_en_q;
  // the OTA holds X on VCM through AMP_XO for half a tick before AMP_XV takes over
  assign OTA_EN = ota_q || ota_fall_q;
  assign AMP_XV = !(ota_q || ota_fall_q);
  assign AMP_XO = amp_xo_q;
  assign AMP_SN = amp_sn_q;
  assign AMP_CF = cf_q;
  assign RANGE = range_code;
  assign VALID = valid_q;
  assign STEP = step;
  assign CAL_DONE = run;

endmodule

module vinlog_ctrl_count (
    input  wire       GCLK,
    input  wire       CLEAR_N,
    input  wire       DONE,
    output logic      XFER,
    output logic      STOPPED,
    output logic [8:0] COUNT
);

  // the first gated edge can be a runt, so the transfer waits for the second
  logic armed, seen;
  always_ff @(posedge GCLK or negedge CLEAR_N)
    if (!CLEAR_N) begin
      armed <= 1'b0;
      XFER <= 1'b0;
      seen <= 1'b0;
      STOPPED <= 1'b0;
      COUNT <= 9'd0;
    end else begin
      armed <= 1'b1;
      XFER <= armed;
      // DONE counts only after the transfer, through two stages as it is asynchronous
      seen <= XFER && DONE;
      STOPPED <= seen;
      if (XFER && !STOPPED && COUNT != 9'd511) COUNT <= COUNT + 9'd1;
    end

endmodule

`default_nettype wire
