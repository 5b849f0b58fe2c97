// ==========================================================================
//  verilog_domino_bench.v -- test case, edge times of a domino model of the
//  verilog_good.lib cell with A1's cell_fall taken out
// ==========================================================================

`timescale 1ns/1ps

module verilog_held_bench;
    reg  a0  = 0;
    reg  a1  = 0;
    reg  clk = 0;
    wire x;

    ivdo__test_or2_1 dut (.A0(a0), .A1(a1), .CLK(clk), .X(x));

    always @(x) begin
        $display("%.3f %b", $realtime, x);
    end

    // A1 pulses in evaluation, CLK falls as A1 rises again, CLK rises with
    // no input high, then A0 rises in evaluation
    initial begin
        #10 clk = 1;
        #10 a1  = 1;
        #5  a1  = 0;
        #5  begin
            clk = 0;
            a1  = 1;
        end
        #10 a1  = 0;
        #10 clk = 1;
        #20 a0  = 1;
        #10 clk = 0;
        #5  a0  = 0;
        #5  $finish;
    end
endmodule
