// ==========================================================================
//  ivdo__dfd_or8_1.v -- functional model with delays from its Liberty
// ==========================================================================
// Generated from build/lib/ivdo__tt_025C_1v80.lib by char/verilog.tcl; do
// not edit. Each specify delay is the cell_rise or cell_fall entry at the
// middle input transition and middle load (index_1 entry 2 of 0..4 and
// index_2 entry 2 of 0..4), converted from time_unit "1ns" to ns.

`timescale 1ns/1ps

`celldefine
module ivdo__dfd_or8_1 (
    CLK,
    A0,
    A1,
    A2,
    A3,
    A4,
    A5,
    A6,
    A7,
    VREF,
    X
);
    input  CLK;
    input  A0;
    input  A1;
    input  A2;
    input  A3;
    input  A4;
    input  A5;
    input  A6;
    input  A7;
    input  VREF;
    output X;

    assign X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7);

    specify
        (A0 +=> X) = (0.796239, 0.796239);
        (A1 +=> X) = (0.797358, 0.797358);
        (A2 +=> X) = (0.797091, 0.797091);
        (A3 +=> X) = (0.797366, 0.797366);
        (A4 +=> X) = (0.797099, 0.797099);
        (A5 +=> X) = (0.79737, 0.79737);
        (A6 +=> X) = (0.797107, 0.797107);
        (A7 +=> X) = (0.797575, 0.797575);
        (CLK => X) = (0.279233, 0.205287);
    endspecify
endmodule
`endcelldefine
