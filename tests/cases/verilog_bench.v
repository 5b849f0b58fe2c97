// ==========================================================================
//  verilog_bench.v -- test case, edge times of the verilog_good.lib model
// ==========================================================================

`timescale 1ns/1ps

module verilog_bench;
    reg  a0  = 0;
    reg  a1  = 0;
    reg  clk = 0;
    wire x;

    ivdo__test_or2_1 dut (.A0(a0), .A1(a1), .CLK(clk), .X(x));

    always @(x) begin
        $display("%.3f %b", $realtime, x);
    end

    // A1 rises in evaluation, CLK falls, then CLK rises with A0 high
    initial begin
        #10 clk = 1;
        #10 a1  = 1;
        #10 clk = 0;
        #5  a1  = 0;
        #5  a0  = 1;
        #10 clk = 1;
        #10 $finish;
    end
endmodule
