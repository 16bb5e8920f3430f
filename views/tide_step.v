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

// cclc_iso_x1: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp latched); Y = A | !EN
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
    reg Y_q;
    always @* begin
        if (!pwr_VDDH) Y_q = 1'bx;
        else if (pwr_VDDL && EN === 1'b0) Y_q = 1'b1;
        else if (pwr_VDDL) Y_q = A | ~EN;
        // else: the input supply is off: the latch keeps Y_q
    end
    assign Y = Y_q;
    specify
        (A => Y) = (0.584, 0.642);
        (EN => Y) = (0.660, 0.702);
    endspecify
endmodule
`endcelldefine

// cclc_iso_x2: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp latched); Y = A | !EN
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
    reg Y_q;
    always @* begin
        if (!pwr_VDDH) Y_q = 1'bx;
        else if (pwr_VDDL && EN === 1'b0) Y_q = 1'b1;
        else if (pwr_VDDL) Y_q = A | ~EN;
        // else: the input supply is off: the latch keeps Y_q
    end
    assign Y = Y_q;
    specify
        (A => Y) = (0.572, 0.665);
        (EN => Y) = (0.641, 0.719);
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
        (A => Y) = (0.663, 0.778);
        (EN => Y) = (0.728, 0.831);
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
        (A => Y) = (0.416, 0.823);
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
        (A => Y) = (0.525, 0.576);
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
        (A => Y) = (0.445, 0.629);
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
        (A => Y) = (0.474, 0.753);
    endspecify
endmodule
`endcelldefine

// cmlc_iso_x1: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp latched); Y = A | !EN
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
    reg Y_q;
    always @* begin
        if (!pwr_VDDH) Y_q = 1'bx;
        else if (pwr_VDDL && EN === 1'b0) Y_q = 1'b1;
        else if (pwr_VDDL) Y_q = A | ~EN;
        // else: the input supply is off: the latch keeps Y_q
    end
    assign Y = Y_q;
    specify
        (A => Y) = (0.693, 0.689);
        (EN => Y) = (0.768, 0.744);
    endspecify
endmodule
`endcelldefine

// cmlc_iso_x2: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp latched); Y = A | !EN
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
    reg Y_q;
    always @* begin
        if (!pwr_VDDH) Y_q = 1'bx;
        else if (pwr_VDDL && EN === 1'b0) Y_q = 1'b1;
        else if (pwr_VDDL) Y_q = A | ~EN;
        // else: the input supply is off: the latch keeps Y_q
    end
    assign Y = Y_q;
    specify
        (A => Y) = (0.655, 0.725);
        (EN => Y) = (0.733, 0.784);
    endspecify
endmodule
`endcelldefine

// cmlc_iso_x4: logic, level shifter LH, isolation (EN=0 clamps to 1, clamp latched); Y = A | !EN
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
    reg Y_q;
    always @* begin
        if (!pwr_VDDH) Y_q = 1'bx;
        else if (pwr_VDDL && EN === 1'b0) Y_q = 1'b1;
        else if (pwr_VDDL) Y_q = A | ~EN;
        // else: the input supply is off: the latch keeps Y_q
    end
    assign Y = Y_q;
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
        (A => Y) = (0.057, 0.215);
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
        (A => Y) = (0.070, 0.220);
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
        (A => Y) = (0.083, 0.269);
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
        (A => Y) = (0.762, 1.109);
        (EN => Y) = (1.263, 0.801);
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
        (A => Y) = (0.809, 1.214);
        (EN => Y) = (1.388, 0.904);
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
        (A => Y) = (0.939, 1.214);
        (EN => Y) = (1.372, 0.883);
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
        (A => Y) = (0.806, 1.151);
        (EN => Y) = (1.289, 0.813);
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
        (A => Y) = (0.889, 1.328);
        (EN => Y) = (1.414, 0.917);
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
        (A => Y) = (0.977, 1.250);
        (EN => Y) = (1.436, 0.914);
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
        (A => Y) = (0.799, 1.177);
        (EN => Y) = (1.295, 0.820);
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
        (A => Y) = (0.840, 1.270);
        (EN => Y) = (1.389, 0.909);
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
        (A => Y) = (0.969, 1.274);
        (EN => Y) = (1.441, 0.920);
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
