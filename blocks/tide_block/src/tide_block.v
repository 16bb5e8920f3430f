// tide-step block v2: a 1.2 V core (blocks/tide_block/src/tide_core.v, synthesised from
// sg13g2_stdcell) between two 3.3 V sides, through every cell kind of ours. Our cells are instantiated here;
// the placer places them (in the rows of our SITE that flow/orfs/ makes), filler_placement adds our fill.
//   3.3 V in : d_hv[i] -> dnlc_x1/x2/x4 -> buf_lv_x1 / inv_lv_x2 / buf_lv_x4 -> core (registered)
//   3.3 V out: core out[i] -> (inv_lv_x1 / buf_lv_x2 / inv_lv_x4 on bits 0..2) -> converter c<i> -> hv driver h<i>
//              -> q_hv[i]; converters: cclc tgblc tgblcg spblc cmlc, x1 x2 x4, plain (even i) and iso (odd i),
//              the iso cells (Y = A | !EN) enabled by the core's registered en_q; hv drivers buf_hv/inv_hv x1 x2 x4;
//              bits 30..34: the sizing pass's *_lv_x1 variants into buf_hv_x1
//   ties: tielo_lv -> core cin, tiehi_lv -> core kbit; tiehi_hv -> t_hv[0], tielo_hv -> t_hv[1]; one tap
// The reference model (tb_tide_block.v): ISO = 35'h02aaaaaaa, DRVINV = 35'h038e38e38, LVINV = 35'h5, DININV = 3'b010.
module tide_block (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        en,
  input  wire        iso_en,
  input  wire [1:0]  op,
  input  wire [2:0]  d_hv,
  output wire [34:0] q_hv,
  output wire [1:0]  t_hv
);
  wire [34:0] out, y;
  wire [2:0]  pre, dl, din;
  wire        en_q, cin, kbit;

  dnlc_x1        d0 (.A(d_hv[0]), .Y(dl[0]));
  dnlc_x2        d1 (.A(d_hv[1]), .Y(dl[1]));
  dnlc_x4        d2 (.A(d_hv[2]), .Y(dl[2]));
  buf_lv_x1      b0 (.A(dl[0]), .X(din[0]));
  inv_lv_x2      b1 (.A(dl[1]), .Y(din[1]));
  buf_lv_x4      b2 (.A(dl[2]), .X(din[2]));
  tielo_lv       tl0 (.LO(cin));
  tiehi_lv       th0 (.HI(kbit));
  tiehi_hv       th1 (.HI(t_hv[0]));
  tielo_hv       tl1 (.LO(t_hv[1]));
  (* keep *) tap tap0 ();

  tide_core core (.clk(clk), .rst_n(rst_n), .en(en), .iso_en(iso_en), .op(op), .din(din), .cin(cin),
                  .kbit(kbit), .out(out), .en_q(en_q));

  inv_lv_x1      l0 (.A(out[0]), .Y(pre[0]));
  cclc_x1        c0 (.A(pre[0]), .Y(y[0]));
  buf_hv_x1      h0 (.A(y[0]), .X(q_hv[0]));
  buf_lv_x2      l1 (.A(out[1]), .X(pre[1]));
  cclc_iso_x1    c1 (.A(pre[1]), .EN(en_q), .Y(y[1]));
  buf_hv_x2      h1 (.A(y[1]), .X(q_hv[1]));
  inv_lv_x4      l2 (.A(out[2]), .Y(pre[2]));
  cclc_x2        c2 (.A(pre[2]), .Y(y[2]));
  buf_hv_x4      h2 (.A(y[2]), .X(q_hv[2]));
  cclc_iso_x2    c3 (.A(out[3]), .EN(en_q), .Y(y[3]));
  inv_hv_x1      h3 (.A(y[3]), .Y(q_hv[3]));
  cclc_x4        c4 (.A(out[4]), .Y(y[4]));
  inv_hv_x2      h4 (.A(y[4]), .Y(q_hv[4]));
  cclc_iso_x4    c5 (.A(out[5]), .EN(en_q), .Y(y[5]));
  inv_hv_x4      h5 (.A(y[5]), .Y(q_hv[5]));
  tgblc_x1       c6 (.A(out[6]), .Y(y[6]));
  buf_hv_x1      h6 (.A(y[6]), .X(q_hv[6]));
  tgblc_iso_x1   c7 (.A(out[7]), .EN(en_q), .Y(y[7]));
  buf_hv_x2      h7 (.A(y[7]), .X(q_hv[7]));
  tgblc_x2       c8 (.A(out[8]), .Y(y[8]));
  buf_hv_x4      h8 (.A(y[8]), .X(q_hv[8]));
  tgblc_iso_x2   c9 (.A(out[9]), .EN(en_q), .Y(y[9]));
  inv_hv_x1      h9 (.A(y[9]), .Y(q_hv[9]));
  tgblc_x4       c10 (.A(out[10]), .Y(y[10]));
  inv_hv_x2      h10 (.A(y[10]), .Y(q_hv[10]));
  tgblc_iso_x4   c11 (.A(out[11]), .EN(en_q), .Y(y[11]));
  inv_hv_x4      h11 (.A(y[11]), .Y(q_hv[11]));
  tgblcg_x1      c12 (.A(out[12]), .Y(y[12]));
  buf_hv_x1      h12 (.A(y[12]), .X(q_hv[12]));
  tgblcg_iso_x1  c13 (.A(out[13]), .EN(en_q), .Y(y[13]));
  buf_hv_x2      h13 (.A(y[13]), .X(q_hv[13]));
  tgblcg_x2      c14 (.A(out[14]), .Y(y[14]));
  buf_hv_x4      h14 (.A(y[14]), .X(q_hv[14]));
  tgblcg_iso_x2  c15 (.A(out[15]), .EN(en_q), .Y(y[15]));
  inv_hv_x1      h15 (.A(y[15]), .Y(q_hv[15]));
  tgblcg_x4      c16 (.A(out[16]), .Y(y[16]));
  inv_hv_x2      h16 (.A(y[16]), .Y(q_hv[16]));
  tgblcg_iso_x4  c17 (.A(out[17]), .EN(en_q), .Y(y[17]));
  inv_hv_x4      h17 (.A(y[17]), .Y(q_hv[17]));
  spblc_x1       c18 (.A(out[18]), .Y(y[18]));
  buf_hv_x1      h18 (.A(y[18]), .X(q_hv[18]));
  spblc_iso_x1   c19 (.A(out[19]), .EN(en_q), .Y(y[19]));
  buf_hv_x2      h19 (.A(y[19]), .X(q_hv[19]));
  spblc_x2       c20 (.A(out[20]), .Y(y[20]));
  buf_hv_x4      h20 (.A(y[20]), .X(q_hv[20]));
  spblc_iso_x2   c21 (.A(out[21]), .EN(en_q), .Y(y[21]));
  inv_hv_x1      h21 (.A(y[21]), .Y(q_hv[21]));
  spblc_x4       c22 (.A(out[22]), .Y(y[22]));
  inv_hv_x2      h22 (.A(y[22]), .Y(q_hv[22]));
  spblc_iso_x4   c23 (.A(out[23]), .EN(en_q), .Y(y[23]));
  inv_hv_x4      h23 (.A(y[23]), .Y(q_hv[23]));
  cmlc_x1        c24 (.A(out[24]), .Y(y[24]));
  buf_hv_x1      h24 (.A(y[24]), .X(q_hv[24]));
  cmlc_iso_x1    c25 (.A(out[25]), .EN(en_q), .Y(y[25]));
  buf_hv_x2      h25 (.A(y[25]), .X(q_hv[25]));
  cmlc_x2        c26 (.A(out[26]), .Y(y[26]));
  buf_hv_x4      h26 (.A(y[26]), .X(q_hv[26]));
  cmlc_iso_x2    c27 (.A(out[27]), .EN(en_q), .Y(y[27]));
  inv_hv_x1      h27 (.A(y[27]), .Y(q_hv[27]));
  cmlc_x4        c28 (.A(out[28]), .Y(y[28]));
  inv_hv_x2      h28 (.A(y[28]), .Y(q_hv[28]));
  cmlc_iso_x4    c29 (.A(out[29]), .EN(en_q), .Y(y[29]));
  inv_hv_x4      h29 (.A(y[29]), .Y(q_hv[29]));
  // the sizing pass's variants (tide-step size: low-VDDL x1 cells, cells/*_lv_x1.cir)
  cclc_lv_x1     c30 (.A(out[30]), .Y(y[30]));
  buf_hv_x1      h30 (.A(y[30]), .X(q_hv[30]));
  tgblc_lv_x1    c31 (.A(out[31]), .Y(y[31]));
  buf_hv_x1      h31 (.A(y[31]), .X(q_hv[31]));
  tgblcg_lv_x1   c32 (.A(out[32]), .Y(y[32]));
  buf_hv_x1      h32 (.A(y[32]), .X(q_hv[32]));
  spblc_lv_x1    c33 (.A(out[33]), .Y(y[33]));
  buf_hv_x1      h33 (.A(y[33]), .X(q_hv[33]));
  cmlc_lv_x1     c34 (.A(out[34]), .Y(y[34]));
  buf_hv_x1      h34 (.A(y[34]), .X(q_hv[34]));
endmodule
