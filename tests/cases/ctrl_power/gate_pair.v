module gate_pair (CLK, EN, D, Q);
  input CLK;
  input EN;
  input D;
  output Q;
  wire GCLK;
  sky130_fd_sc_hd__dlclkp_1 u_gate (.GCLK(GCLK), .GATE(EN), .CLK(CLK));
  sky130_fd_sc_hd__dfxtp_1 u_flop (.CLK(GCLK), .D(D), .Q(Q));
endmodule
