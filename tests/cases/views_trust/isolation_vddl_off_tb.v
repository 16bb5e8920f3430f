`timescale 1ns/1ps
module tb;
  reg a, en, vddl_r; wire yf, yl;
  wire vddl = vddl_r;
  supply1 VDDH; supply0 VSS;
  tgblc_iso_x1 f (.A(a), .EN(en), .Y(yf), .VDDL(vddl), .VDDH(VDDH), .VSS(VSS));
  cclc_iso_x1 l (.A(a), .EN(en), .Y(yl), .VDDL(vddl), .VDDH(VDDH), .VSS(VSS));
  initial begin
    vddl_r = 1; en = 1; a = 0; #5;
    $display("ON_FOLLOW %b %b", yf, yl);
    vddl_r = 0; a = 1'bx; en = 1'bx; #5;
    $display("OFF_UNISOLATED %b %b", yf, yl);
    vddl_r = 1; en = 1; a = 0; #5; en = 0; #5;
    $display("ON_CLAMP %b %b", yf, yl);
    vddl_r = 0; a = 1'bx; en = 1'bx; #5; a = 0; #5;
    $display("OFF_ISOLATED %b %b", yf, yl);
    $finish;
  end
endmodule
