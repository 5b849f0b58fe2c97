// ==========================================================================
//  ivdo__fd_or8_1.v -- functional model with delays from its Liberty
// ==========================================================================
// Generated from build/lib/ivdo__tt_025C_1v80.lib by char/verilog.tcl; do
// not edit. Each specify delay is the cell_rise or cell_fall entry at the
// middle input transition and middle load (index_1 entry 2 of 0..4 and
// index_2 entry 2 of 0..4), converted from time_unit "1ns" to ns. Liberty
// lowers X only on CLK's falling edge, so the model holds X: it rises with
// its function and stays high until CLK falls. A data path to X is taken
// only while CLK is high, starts at the input's edge and has its cell_rise
// entry as its one delay.

`timescale 1ns/1ps

`ifndef IVDO__UDP_DOMINO_V
`define IVDO__UDP_DOMINO_V
primitive ivdo__udp_domino (Q, C, F);
    output Q;
    reg    Q;
    input  C, F;

    table
    //  C  F  :  Q  :  Q+
        0  ?  :  ?  :  0;
        1  1  :  ?  :  1;
        1  0  :  ?  :  -;
        1  x  :  1  :  1;
        x  0  :  0  :  0;
    endtable
endprimitive
`endif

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

    // X rises with its function and stays high until CLK falls
    ivdo__udp_domino domino_X (X, CLK, CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7));

    specify
        if (CLK) (posedge A0 => (X +: A0)) = 0.261691;
        if (CLK) (posedge A1 => (X +: A1)) = 0.261661;
        if (CLK) (posedge A2 => (X +: A2)) = 0.261659;
        if (CLK) (posedge A3 => (X +: A3)) = 0.261641;
        if (CLK) (posedge A4 => (X +: A4)) = 0.261658;
        if (CLK) (posedge A5 => (X +: A5)) = 0.26164;
        if (CLK) (posedge A6 => (X +: A6)) = 0.261657;
        if (CLK) (posedge A7 => (X +: A7)) = 0.261578;
        (CLK => X)                         = (0.266758, 0.316506);
    endspecify
endmodule
`endcelldefine
