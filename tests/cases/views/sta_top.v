module top (in, en, out);
  input in, en; output out;
  wire n1, n2;
  inv_lv_x1 u1 (.A(in), .Y(n1));
  @mid@
  inv_hv_x1 u3 (.A(n2), .Y(out));
endmodule
