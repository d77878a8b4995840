`timescale 1ns / 1ps
// Behavioural model; supplies VDD/VSS are inout ports with no function
// (present on every kudu_pulse cell model so the port list equals the
// schematic pin list).
// kp_cpg_n: clock-pulse generator, P = CLK and not(CLK delayed by WIDTH),
// P follows CLK rising after DELAY.  WIDTH and DELAY are the typical-corner
// schematic numbers from docs/sizing.md (transport delays, so short
// pulses are not swallowed).
module kp_cpg_n #(
    parameter real WIDTH = 0.180,
    parameter real DELAY = 0.119
) (
    input  wire CLK,
    output reg  P,
    inout  wire VDD,
    inout  wire VSS
);
    reg clk_dly;
    initial begin
        clk_dly = 1'b0;
        P = 1'b0;
    end
    always @(CLK) clk_dly <= #(WIDTH) CLK;
    always @(CLK or clk_dly) P <= #(DELAY) (CLK & ~clk_dly);
endmodule
