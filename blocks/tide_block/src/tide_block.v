// tide-step block (issue 7): a 1.2 V core (16-bit counter, kit sg13g2_stdcell, synthesised) whose outputs
// cross into the 3.3 V domain through tide_step level converters and leave through a tide_step 3.3 V
// buffer. Our cells are instantiated by hand; the placer never sees them (floorplan.tcl places them in
// rows of our own SITE).
//
// Converters: every release-1 topology at two drives, plain and isolation (EN from the core, registered):
//   CCLC | TGBLC | TGBLC-G | SPBLC, each x1 x2 and iso_x1 iso_x2 (16 converters).
// Isolation cells are isolation-high: Y = A | !EN (EN=0 clamps Y=1). Output driver: buf_hv_x2, so
// q_hv = cnt, and on the isolation bits q_hv = cnt | !en_q.
module tide_block (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        en,
  input  wire        iso_en,
  output wire [15:0] q_hv
);
  reg [15:0] cnt;
  reg        en_q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin cnt <= 16'd0; en_q <= 1'b0; end
    else begin
      en_q <= iso_en;
      if (en) cnt <= cnt + 16'd1;
    end

  wire [15:0] y;
  cclc_x1        c0  (.A(cnt[0]),  .Y(y[0]));
  cclc_x2        c1  (.A(cnt[1]),  .Y(y[1]));
  cclc_iso_x1    c2  (.A(cnt[2]),  .EN(en_q), .Y(y[2]));
  cclc_iso_x2    c3  (.A(cnt[3]),  .EN(en_q), .Y(y[3]));
  tgblc_x1       c4  (.A(cnt[4]),  .Y(y[4]));
  tgblc_x2       c5  (.A(cnt[5]),  .Y(y[5]));
  tgblc_iso_x1   c6  (.A(cnt[6]),  .EN(en_q), .Y(y[6]));
  tgblc_iso_x2   c7  (.A(cnt[7]),  .EN(en_q), .Y(y[7]));
  tgblcg_x1      c8  (.A(cnt[8]),  .Y(y[8]));
  tgblcg_x2      c9  (.A(cnt[9]),  .Y(y[9]));
  tgblcg_iso_x1  c10 (.A(cnt[10]), .EN(en_q), .Y(y[10]));
  tgblcg_iso_x2  c11 (.A(cnt[11]), .EN(en_q), .Y(y[11]));
  spblc_x1       c12 (.A(cnt[12]), .Y(y[12]));
  spblc_x2       c13 (.A(cnt[13]), .Y(y[13]));
  spblc_iso_x1   c14 (.A(cnt[14]), .EN(en_q), .Y(y[14]));
  spblc_iso_x2   c15 (.A(cnt[15]), .EN(en_q), .Y(y[15]));

  genvar i;
  generate for (i = 0; i < 16; i = i + 1) begin : o
    buf_hv_x2 drv (.A(y[i]), .X(q_hv[i]));
  end endgenerate
endmodule
