// ==========================================================================
//  ivdo__fd_or8_1.v -- functional model with delays from its Liberty
// ==========================================================================
// Generated from build/lib/ivdo__tt_025C_1v80.lib by char/verilog.tcl; do
// not edit. Each specify delay is the cell_rise or cell_fall entry at the
// middle input transition and middle load (index_1 entry 2 of 0..4 and
// index_2 entry 2 of 0..4), converted from time_unit "1ns" to ns.

`timescale 1ns/1ps

`celldefine
module ivdo__fd_or8_1 (
    CLK,
    A0,
    A1,
    A2,
    A3,
    A4,
    A5,
    A6,
    A7,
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
    output X;

    assign X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7);

    specify
        (A0 +=> X) = (0.261691, 0.261691);
        (A1 +=> X) = (0.261661, 0.261661);
        (A2 +=> X) = (0.261659, 0.261659);
        (A3 +=> X) = (0.261641, 0.261641);
        (A4 +=> X) = (0.261658, 0.261658);
        (A5 +=> X) = (0.26164, 0.26164);
        (A6 +=> X) = (0.261657, 0.261657);
        (A7 +=> X) = (0.261578, 0.261578);
        (CLK => X) = (0.266758, 0.316506);
    endspecify
endmodule
`endcelldefine
