// tide-step behavioural models (generated; do not edit).
// Define USE_POWER_PINS for the VDDL/VDDH/VSS ports; outputs are X unless their supply is 1 and VSS 0.
// specify delays (ns): cell_rise, cell_fall at the middle slew/load index of tide_step_typ.lib.
`timescale 1ns/1ps

// buf_hv_x1: logic; X = A
`celldefine
module buf_hv_x1 (
    input A,
    output X
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
`endif
    assign X = pwr_VDDH ? (A) : 1'bx;
    specify
        (A => X) = (0.191, 0.213);
    endspecify
endmodule
`endcelldefine

// buf_hv_x2: logic; X = A
`celldefine
module buf_hv_x2 (
    input A,
    output X
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
`endif
    assign X = pwr_VDDH ? (A) : 1'bx;
    specify
        (A => X) = (0.208, 0.232);
    endspecify
endmodule
`endcelldefine

// buf_hv_x4: logic; X = A
`celldefine
module buf_hv_x4 (
    input A,
    output X
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
`endif
    assign X = pwr_VDDH ? (A) : 1'bx;
    specify
        (A => X) = (0.255, 0.277);
    endspecify
endmodule
`endcelldefine

// buf_lv_x1: logic; X = A
`celldefine
module buf_lv_x1 (
    input A,
    output X
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDL = 1'b1;
`endif
    assign X = pwr_VDDL ? (A) : 1'bx;
    specify
        (A => X) = (0.163, 0.157);
    endspecify
endmodule
`endcelldefine

// buf_lv_x2: logic; X = A
`celldefine
module buf_lv_x2 (
    input A,
    output X
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDL = 1'b1;
`endif
    assign X = pwr_VDDL ? (A) : 1'bx;
    specify
        (A => X) = (0.174, 0.175);
    endspecify
endmodule
`endcelldefine

// buf_lv_x4: logic; X = A
`celldefine
module buf_lv_x4 (
    input A,
    output X
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDL = 1'b1;
`endif
    assign X = pwr_VDDL ? (A) : 1'bx;
    specify
        (A => X) = (0.201, 0.208);
    endspecify
endmodule
`endcelldefine

// cclc_iso_x1: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp latched, powers up clamped); Y = A | !EN
`celldefine
module cclc_iso_x1 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    reg Y_q, Y_pu;
    always @* begin
        if (!pwr_VDDH) begin Y_q = 1'bx; Y_pu = 1'b1; end
        else if (pwr_VDDL && EN === 1'b0) begin Y_q = 1'b1; Y_pu = 1'b0; end
        else if (pwr_VDDL) begin Y_q = A | ~EN; Y_pu = 1'b0; end
        else if (Y_pu !== 1'b0) Y_q = 1'b1;
        // else: the input supply went off after it was on: the latch keeps Y_q
    end
    assign Y = Y_q;
    specify
        (A => Y) = (0.639, 0.706);
        (EN => Y) = (0.714, 0.738);
    endspecify
endmodule
`endcelldefine

// cclc_iso_x2: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp latched, powers up clamped); Y = A | !EN
`celldefine
module cclc_iso_x2 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    reg Y_q, Y_pu;
    always @* begin
        if (!pwr_VDDH) begin Y_q = 1'bx; Y_pu = 1'b1; end
        else if (pwr_VDDL && EN === 1'b0) begin Y_q = 1'b1; Y_pu = 1'b0; end
        else if (pwr_VDDL) begin Y_q = A | ~EN; Y_pu = 1'b0; end
        else if (Y_pu !== 1'b0) Y_q = 1'b1;
        // else: the input supply went off after it was on: the latch keeps Y_q
    end
    assign Y = Y_q;
    specify
        (A => Y) = (0.638, 0.888);
        (EN => Y) = (0.707, 0.914);
    endspecify
endmodule
`endcelldefine

// cclc_iso_x4: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp latched); Y = A | !EN
`celldefine
module cclc_iso_x4 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    reg Y_q;
    always @* begin
        if (!pwr_VDDH) Y_q = 1'bx;
        else if (pwr_VDDL && EN === 1'b0) Y_q = 1'b1;
        else if (pwr_VDDL) Y_q = A | ~EN;
        // else: the input supply is off: the latch keeps Y_q
    end
    assign Y = Y_q;
    specify
        (A => Y) = (0.747, 1.056);
        (EN => Y) = (0.811, 1.084);
    endspecify
endmodule
`endcelldefine

// cclc_lv_x1: logic, level shifter LH; Y = A
`celldefine
module cclc_lv_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.453, 0.796);
    endspecify
endmodule
`endcelldefine

// cclc_x1: logic, level shifter LH; Y = A
`celldefine
module cclc_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.548, 0.582);
    endspecify
endmodule
`endcelldefine

// cclc_x2: logic, level shifter LH; Y = A
`celldefine
module cclc_x2 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.470, 0.665);
    endspecify
endmodule
`endcelldefine

// cclc_x4: logic, level shifter LH; Y = A
`celldefine
module cclc_x4 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.487, 0.807);
    endspecify
endmodule
`endcelldefine

// cmlc_iso_x1: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp none); Y = A | !EN
`celldefine
module cmlc_iso_x1 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (0.693, 0.689);
        (EN => Y) = (0.768, 0.744);
    endspecify
endmodule
`endcelldefine

// cmlc_iso_x2: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp none); Y = A | !EN
`celldefine
module cmlc_iso_x2 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (0.655, 0.725);
        (EN => Y) = (0.733, 0.784);
    endspecify
endmodule
`endcelldefine

// cmlc_iso_x4: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp none); Y = A | !EN
`celldefine
module cmlc_iso_x4 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (0.725, 0.790);
        (EN => Y) = (0.807, 0.832);
    endspecify
endmodule
`endcelldefine

// cmlc_lv_x1: logic, level shifter LH; Y = A
`celldefine
module cmlc_lv_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.628, 0.646);
    endspecify
endmodule
`endcelldefine

// cmlc_x1: logic, level shifter LH; Y = A
`celldefine
module cmlc_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.628, 0.646);
    endspecify
endmodule
`endcelldefine

// cmlc_x2: logic, level shifter LH; Y = A
`celldefine
module cmlc_x2 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.680, 0.687);
    endspecify
endmodule
`endcelldefine

// cmlc_x4: logic, level shifter LH; Y = A
`celldefine
module cmlc_x4 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.672, 0.737);
    endspecify
endmodule
`endcelldefine

// dnlc_x1: logic, level shifter HL; Y = A
`celldefine
module dnlc_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.083, 0.255);
    endspecify
endmodule
`endcelldefine

// dnlc_x2: logic, level shifter HL; Y = A
`celldefine
module dnlc_x2 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.088, 0.242);
    endspecify
endmodule
`endcelldefine

// dnlc_x4: logic, level shifter HL; Y = A
`celldefine
module dnlc_x4 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.102, 0.294);
    endspecify
endmodule
`endcelldefine

// fill_1: fill
`celldefine
module fill_1 (
`ifdef USE_POWER_PINS
    inout VDDL, inout VDDH, inout VSS
`endif
);
endmodule
`endcelldefine

// fill_2: fill
`celldefine
module fill_2 (
`ifdef USE_POWER_PINS
    inout VDDL, inout VDDH, inout VSS
`endif
);
endmodule
`endcelldefine

// fill_4: fill
`celldefine
module fill_4 (
`ifdef USE_POWER_PINS
    inout VDDL, inout VDDH, inout VSS
`endif
);
endmodule
`endcelldefine

// fill_8: fill
`celldefine
module fill_8 (
`ifdef USE_POWER_PINS
    inout VDDL, inout VDDH, inout VSS
`endif
);
endmodule
`endcelldefine

// inv_hv_x1: logic; Y = !A
`celldefine
module inv_hv_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
`endif
    assign Y = pwr_VDDH ? (~A) : 1'bx;
    specify
        (A => Y) = (0.187, 0.159);
    endspecify
endmodule
`endcelldefine

// inv_hv_x2: logic; Y = !A
`celldefine
module inv_hv_x2 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
`endif
    assign Y = pwr_VDDH ? (~A) : 1'bx;
    specify
        (A => Y) = (0.165, 0.136);
    endspecify
endmodule
`endcelldefine

// inv_hv_x4: logic; Y = !A
`celldefine
module inv_hv_x4 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
`endif
    assign Y = pwr_VDDH ? (~A) : 1'bx;
    specify
        (A => Y) = (0.149, 0.119);
    endspecify
endmodule
`endcelldefine

// inv_lv_x1: logic; Y = !A
`celldefine
module inv_lv_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDL ? (~A) : 1'bx;
    specify
        (A => Y) = (0.167, 0.158);
    endspecify
endmodule
`endcelldefine

// inv_lv_x2: logic; Y = !A
`celldefine
module inv_lv_x2 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDL ? (~A) : 1'bx;
    specify
        (A => Y) = (0.149, 0.142);
    endspecify
endmodule
`endcelldefine

// inv_lv_x4: logic; Y = !A
`celldefine
module inv_lv_x4 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDL ? (~A) : 1'bx;
    specify
        (A => Y) = (0.135, 0.130);
    endspecify
endmodule
`endcelldefine

// spblc_iso_x1: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp forced); Y = A | !EN
`celldefine
module spblc_iso_x1 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = !pwr_VDDH ? 1'bx : (!pwr_VDDL || EN === 1'b0) ? 1'b1 : (pwr_VDDL) ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (0.868, 0.745);
        (EN => Y) = (0.940, 0.775);
    endspecify
endmodule
`endcelldefine

// spblc_iso_x2: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp forced); Y = A | !EN
`celldefine
module spblc_iso_x2 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = !pwr_VDDH ? 1'bx : (!pwr_VDDL || EN === 1'b0) ? 1'b1 : (pwr_VDDL) ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (0.929, 0.819);
        (EN => Y) = (1.001, 0.850);
    endspecify
endmodule
`endcelldefine

// spblc_iso_x4: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp forced); Y = A | !EN
`celldefine
module spblc_iso_x4 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = !pwr_VDDH ? 1'bx : (!pwr_VDDL || EN === 1'b0) ? 1'b1 : (pwr_VDDL) ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (1.027, 0.854);
        (EN => Y) = (1.100, 0.884);
    endspecify
endmodule
`endcelldefine

// spblc_lv_x1: logic, level shifter LH; Y = A
`celldefine
module spblc_lv_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.434, 1.036);
    endspecify
endmodule
`endcelldefine

// spblc_x1: logic, level shifter LH; Y = A
`celldefine
module spblc_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.602, 0.894);
    endspecify
endmodule
`endcelldefine

// spblc_x2: logic, level shifter LH; Y = A
`celldefine
module spblc_x2 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.705, 0.991);
    endspecify
endmodule
`endcelldefine

// spblc_x4: logic, level shifter LH; Y = A
`celldefine
module spblc_x4 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.753, 1.114);
    endspecify
endmodule
`endcelldefine

// tap: tap
`celldefine
module tap (
`ifdef USE_POWER_PINS
    inout VDDL, inout VDDH, inout VSS
`endif
);
endmodule
`endcelldefine

// tgblc_iso_x1: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp forced); Y = A | !EN
`celldefine
module tgblc_iso_x1 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = !pwr_VDDH ? 1'bx : (!pwr_VDDL || EN === 1'b0) ? 1'b1 : (pwr_VDDL) ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (0.927, 0.803);
        (EN => Y) = (0.999, 0.833);
    endspecify
endmodule
`endcelldefine

// tgblc_iso_x2: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp forced); Y = A | !EN
`celldefine
module tgblc_iso_x2 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = !pwr_VDDH ? 1'bx : (!pwr_VDDL || EN === 1'b0) ? 1'b1 : (pwr_VDDL) ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (0.993, 0.877);
        (EN => Y) = (1.065, 0.907);
    endspecify
endmodule
`endcelldefine

// tgblc_iso_x4: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp forced); Y = A | !EN
`celldefine
module tgblc_iso_x4 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = !pwr_VDDH ? 1'bx : (!pwr_VDDL || EN === 1'b0) ? 1'b1 : (pwr_VDDL) ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (1.084, 0.911);
        (EN => Y) = (1.156, 0.941);
    endspecify
endmodule
`endcelldefine

// tgblc_lv_x1: logic, level shifter LH; Y = A
`celldefine
module tgblc_lv_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.458, 1.130);
    endspecify
endmodule
`endcelldefine

// tgblc_x1: logic, level shifter LH; Y = A
`celldefine
module tgblc_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.639, 0.979);
    endspecify
endmodule
`endcelldefine

// tgblc_x2: logic, level shifter LH; Y = A
`celldefine
module tgblc_x2 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.788, 1.180);
    endspecify
endmodule
`endcelldefine

// tgblc_x4: logic, level shifter LH; Y = A
`celldefine
module tgblc_x4 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.763, 1.130);
    endspecify
endmodule
`endcelldefine

// tgblcg_iso_x1: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp forced); Y = A | !EN
`celldefine
module tgblcg_iso_x1 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = !pwr_VDDH ? 1'bx : (!pwr_VDDL || EN === 1'b0) ? 1'b1 : (pwr_VDDL) ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (1.061, 0.771);
        (EN => Y) = (1.146, 0.810);
    endspecify
endmodule
`endcelldefine

// tgblcg_iso_x2: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp forced); Y = A | !EN
`celldefine
module tgblcg_iso_x2 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = !pwr_VDDH ? 1'bx : (!pwr_VDDL || EN === 1'b0) ? 1'b1 : (pwr_VDDL) ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (1.204, 0.879);
        (EN => Y) = (1.288, 0.917);
    endspecify
endmodule
`endcelldefine

// tgblcg_iso_x4: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp forced); Y = A | !EN
`celldefine
module tgblcg_iso_x4 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = !pwr_VDDH ? 1'bx : (!pwr_VDDL || EN === 1'b0) ? 1'b1 : (pwr_VDDL) ? (A | ~EN) : 1'bx;
    specify
        (A => Y) = (1.370, 0.992);
        (EN => Y) = (1.454, 1.029);
    endspecify
endmodule
`endcelldefine

// tgblcg_lv_x1: logic, level shifter LH; Y = A
`celldefine
module tgblcg_lv_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.505, 1.081);
    endspecify
endmodule
`endcelldefine

// tgblcg_x1: logic, level shifter LH; Y = A
`celldefine
module tgblcg_x1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.682, 1.070);
    endspecify
endmodule
`endcelldefine

// tgblcg_x2: logic, level shifter LH; Y = A
`celldefine
module tgblcg_x2 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.785, 1.168);
    endspecify
endmodule
`endcelldefine

// tgblcg_x4: logic, level shifter LH; Y = A
`celldefine
module tgblcg_x4 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
    wire pwr_VDDL = 1'b1;
`endif
    assign Y = pwr_VDDH && pwr_VDDL ? (A) : 1'bx;
    specify
        (A => Y) = (0.793, 1.155);
    endspecify
endmodule
`endcelldefine

// tiehi_hv: tie; HI = 1
`celldefine
module tiehi_hv (
    output HI
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
`endif
    assign HI = pwr_VDDH ? (1'b1) : 1'bx;
endmodule
`endcelldefine

// tiehi_lv: tie; HI = 1
`celldefine
module tiehi_lv (
    output HI
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDL = 1'b1;
`endif
    assign HI = pwr_VDDL ? (1'b1) : 1'bx;
endmodule
`endcelldefine

// tielo_hv: tie; LO = 0
`celldefine
module tielo_hv (
    output LO
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDH = (VDDH === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDH = 1'b1;
`endif
    assign LO = pwr_VDDH ? (1'b0) : 1'bx;
endmodule
`endcelldefine

// tielo_lv: tie; LO = 0
`celldefine
module tielo_lv (
    output LO
`ifdef USE_POWER_PINS
    , inout VDDL, inout VDDH, inout VSS
`endif
);
`ifdef USE_POWER_PINS
    wire pwr_VDDL = (VDDL === 1'b1) && (VSS === 1'b0);
`else
    wire pwr_VDDL = 1'b1;
`endif
    assign LO = pwr_VDDL ? (1'b0) : 1'bx;
endmodule
`endcelldefine
