// ==========================================================================
//  views_no_vref.v -- test case, dfd model that drops VREF
// ==========================================================================
// Deliberate failing case: the model a writer gives when VREF is a pg_pin.

`timescale 1ns/1ps

`celldefine
module ivdo__dfd_or8_1 (
    CLK,
    A0,
    X
);
    input  CLK;
    input  A0;
    output X;

    assign X = CLK & A0;
endmodule
`endcelldefine
