// tide-step block (issue 7): a 1.2 V core (12-bit counter, kit sg13g2_stdcell, synthesised) whose outputs
// cross into the 3.3 V domain through tide_step level converters and leave through a tide_step 3.3 V
// driver. Our cells are instantiated by hand; the placer never sees them (floorplan.tcl places them in
// rows of our own SITE).
//
// Converters: every topology, two drives each, isolation versions with EN from the core (iso_en,
// registered), as far as the cells allow (reports/block.md lists why the others are left out):
//   CCLC x1 x2 | TGBLC x1 x2, iso x1 x2 | TGBLC-G iso x1 x2 | SPBLC x1 x2, iso x1 x2
//   not used: cclc_iso_* (pins A and EN have no Via1 access), tgblcg_x* (pin A has no Via1 access).
// Output driver: inv_hv_x2, not buf_hv_x*: the buffers' input A has no Via1 access (the cell's own AN
// Metal2 strap runs over it; the router stops with DRT-0073). Hence q_hv = !cnt (iso: !(cnt & en_q)).
module tide_block (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        en,
  input  wire        iso_en,
  output wire [11:0] q_hv
);
  reg [11:0] cnt;
  reg        en_q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin cnt <= 12'd0; en_q <= 1'b0; end
    else begin
      en_q <= iso_en;
      if (en) cnt <= cnt + 12'd1;
    end

  wire [11:0] y;
  cclc_x1        c0  (.A(cnt[0]),  .Y(y[0]));
  cclc_x2        c1  (.A(cnt[1]),  .Y(y[1]));
  tgblc_x1       c2  (.A(cnt[2]),  .Y(y[2]));
  tgblc_x2       c3  (.A(cnt[3]),  .Y(y[3]));
  tgblc_iso_x1   c4  (.A(cnt[4]),  .EN(en_q), .Y(y[4]));
  tgblc_iso_x2   c5  (.A(cnt[5]),  .EN(en_q), .Y(y[5]));
  tgblcg_iso_x1  c6  (.A(cnt[6]),  .EN(en_q), .Y(y[6]));
  tgblcg_iso_x2  c7  (.A(cnt[7]),  .EN(en_q), .Y(y[7]));
  spblc_x1       c8  (.A(cnt[8]),  .Y(y[8]));
  spblc_x2       c9  (.A(cnt[9]),  .Y(y[9]));
  spblc_iso_x1   c10 (.A(cnt[10]), .EN(en_q), .Y(y[10]));
  spblc_iso_x2   c11 (.A(cnt[11]), .EN(en_q), .Y(y[11]));

  genvar i;
  generate for (i = 0; i < 12; i = i + 1) begin : o
    inv_hv_x2 drv (.A(y[i]), .Y(q_hv[i]));
  end endgenerate
endmodule
