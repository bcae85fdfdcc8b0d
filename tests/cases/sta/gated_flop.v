// Two cells: the clock gate drives the flop's clock.
module gated_flop (clk, en, d, q);
  input clk;
  input en;
  input d;
  output q;
  wire gclk;

  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(en), .GCLK(gclk));
  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(gclk), .D(d), .Q(q));
endmodule
