module low (input a, output y);
  sg13g2_inv_1 u0 (.A(a), .Y(y));
endmodule
module top (input a, input iso_n, output z);
  wire y;
  low u_low (.a(a), .y(y));
  sg13g2_buf_1 u1 (.A(y), .X(z));
endmodule
