// ==========================================================================
//  views_good.v -- test case, dfd model with VREF as an input port
// ==========================================================================

`timescale 1ns/1ps

`celldefine
module ivdo__dfd_or8_1 (
    CLK,
    A0,
    VREF,
    X
);
    input  CLK;
    input  A0;
    input  VREF;
    output X;

    assign X = CLK & A0;
endmodule
`endcelldefine
