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
