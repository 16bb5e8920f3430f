// tide_step.flow.block.sta case: the worst setup slack is on the output port path (r2 -> q, 2 ns output delay),
// the worst hold slack on the register path through c21 (the probe cell); clock 10 ns (6_final.sdc).
module tide_block (clk, d, q);
  input clk;
  input d;
  output q;
  wire n1;
  wire n2;
  sg13g2_dfrbp_1 r1 (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(n1), .Q_N());
  cclc_x1 c21 (.A(n1), .Y(n2));
  sg13g2_dfrbp_1 r2 (.CLK(clk), .D(n2), .RESET_B(1'b1), .Q(q), .Q_N());
endmodule
