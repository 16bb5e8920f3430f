// Gate-level testbench of the routed tide_block (results/.../6_final.v) with the kit's sg13g2_stdcell
// Verilog and our cells' Verilog (views/tide_step.v). Reference: q_hv[i] = cnt[i] | (iso[i] & !en_q).
`timescale 1ns/1ps
module tb_tide_block;
  reg clk = 0, rst_n = 0, en = 0, iso_en = 0;
  wire [15:0] q_hv;
  tide_block dut (.clk(clk), .rst_n(rst_n), .en(en), .iso_en(iso_en), .q_hv(q_hv));
  always #5 clk = ~clk;
  localparam [15:0] ISO = 16'b1100_1100_1100_1100;   // c2 c3 c6 c7 c10 c11 c14 c15 are isolation converters
  reg [15:0] cnt;
  reg en_q;
  integer errors = 0, checks = 0, k;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin cnt <= 0; en_q <= 0; end
    else begin en_q <= iso_en; if (en) cnt <= cnt + 1; end
  wire [15:0] expect_q = cnt | (en_q ? 16'h0000 : ISO);
  task check; begin
    checks = checks + 1;
    if (q_hv !== expect_q) begin
      errors = errors + 1;
      if (errors < 10) $display("MISMATCH t=%0t cnt=%h en_q=%b q_hv=%b expect=%b", $time, cnt, en_q, q_hv, expect_q);
    end
  end endtask
  always @(negedge clk) if (rst_n) check;
  initial begin
    #12 rst_n = 1;
    en = 1; iso_en = 1;
    for (k = 0; k < 300; k = k + 1) @(posedge clk);
    #2;                               // inputs change away from the clock edge
    iso_en = 0;                       // isolation: the iso converters clamp Y=1, so q_hv=1 on those bits
    for (k = 0; k < 40; k = k + 1) @(posedge clk);
    #2;                               // inputs change away from the clock edge
    en = 0;
    for (k = 0; k < 10; k = k + 1) @(posedge clk);
    #2;                               // inputs change away from the clock edge
    iso_en = 1; en = 1;
    for (k = 0; k < 66000; k = k + 1) @(posedge clk);  // through a full 16-bit wrap
    $display("%s: %0d checks, %0d errors", errors == 0 ? "PASS" : "FAIL", checks, errors);
    $finish;
  end
endmodule
