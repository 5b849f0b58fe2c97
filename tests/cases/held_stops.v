// ==========================================================================
//  held_stops.v -- test case, an fd_or8 model that ends the run at once
// ==========================================================================

`timescale 1ns/1ps

module ivdo__fd_or8_1 (CLK, A0, A1, A2, A3, A4, A5, A6, A7, X);
    input  CLK, A0, A1, A2, A3, A4, A5, A6, A7;
    output X;

    assign X = 1'b0;
    initial $finish;
endmodule
