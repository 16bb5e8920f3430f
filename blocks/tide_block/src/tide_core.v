// tide_block v2: the 1.2 V core, plain RTL synthesised from sg13g2_stdcell. Also the reference
// model of the gate-level testbench (tb_tide_block.v compiles this file next to the routed netlist).
//   16-bit LFSR (x^16+x^15+x^13+x^4, din[0] mixed into the feedback), 16-bit counter, 8-bit accumulator ALU
//   (op: 0 a+b+cin, 1 a-b, 2 (a&b)|(acc^b), 3 acc + a[3:0]*b[3:0]), inputs from the 3.3 V side registered,
//   a registered isolation enable en_q for the isolation converters.
//   TIDE_SMALL (the CI test's reduced configuration): op 3 is acc + b, 8-bit counter, same ports.
module tide_core (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        en,
  input  wire        iso_en,
  input  wire [1:0]  op,
  input  wire [2:0]  din,     // from the down-shifters (1.2 V)
  input  wire        cin,     // from tielo_lv
  input  wire        kbit,    // from tiehi_lv
  output wire [34:0] out,
  output reg         en_q
);
  reg [15:0] lfsr, cnt;
  reg [7:0]  acc;
  reg [2:0]  din_q;
  reg [1:0]  op_q;
  wire fb = lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3];
  wire [7:0] a = lfsr[7:0];
  wire [7:0] b = cnt[7:0] ^ {kbit, 4'b0000, din_q};
  reg  [7:0] alu;
  always @* begin
    case (op_q)
      2'd0:    alu = a + b + {7'd0, cin};
      2'd1:    alu = a - b;
      2'd2:    alu = (a & b) | (acc ^ b);
`ifdef TIDE_SMALL
      default: alu = acc + b;                  // the reduced configuration of the CI test: no multiplier
`else
      default: alu = acc + a[3:0] * b[3:0];
`endif
    endcase
  end
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lfsr <= 16'hACE1; cnt <= 16'd0; acc <= 8'd0; din_q <= 3'd0; op_q <= 2'd0; en_q <= 1'b0;
    end else begin
      en_q  <= iso_en;
      din_q <= din;
      op_q  <= op;
      if (en) begin
        lfsr <= {lfsr[14:0], fb ^ din_q[0]};
`ifdef TIDE_SMALL
        cnt  <= {8'd0, cnt[7:0] + 8'd1};
`else
        cnt  <= cnt + 16'd1;
`endif
        acc  <= alu;
      end
    end
  assign out = {cnt[15:5] ^ lfsr[10:0], acc, lfsr ^ {cnt[7:0], cnt[15:8]}};
endmodule
