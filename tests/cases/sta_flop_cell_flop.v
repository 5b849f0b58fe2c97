// ==========================================================================
//  sta_flop_cell_flop.v -- flop, fd_or8 and flop on one clock
// ==========================================================================

module sta_flop_cell_flop (clk, d, q);
    input  clk;
    input  d;
    output q;
    wire   a0;
    wire   x;

    sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(a0));

    ivdo__fd_or8_1 dut (
        .A0(a0),   .A1(1'b0), .A2(1'b0), .A3(1'b0),
        .A4(1'b0), .A5(1'b0), .A6(1'b0), .A7(1'b0),
        .CLK(clk), .X(x)
    );

    sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(x), .Q(q));
endmodule
