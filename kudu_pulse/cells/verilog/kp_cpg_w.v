`timescale 1ns / 1fs
// Behavioural model; supplies VDD/VSS are inout ports with no function
// (present on every kudu_pulse cell model so the port list equals the
// schematic pin list).
// kp_cpg_w: clock-pulse generator, P = CLK and not(CLK delayed): P rises
// CLK_P_RISE after CLK rises and falls CLK_P_FALL after it, the typical
// Liberty's CLK -> P cell_rise and cell_fall at 80 ps, 5 fF, which `make cells`
// writes here (1 fs precision, so the model keeps the Liberty's digits).
// Transport delays, so short pulses are not swallowed.
module kp_cpg_w #(
    parameter real CLK_P_RISE = 0.14041,
    parameter real CLK_P_FALL = 0.57277
) (
    input  wire CLK,
    output wire P,
    inout  wire VDD,
    inout  wire VSS
);
    reg clk_rise, clk_fall;     // CLK as it reaches P's rising edge and P's falling edge
    initial begin
        clk_rise = 1'b0;
        clk_fall = 1'b0;
    end
    always @(CLK) clk_rise <= #(CLK_P_RISE) CLK;
    always @(CLK) clk_fall <= #(CLK_P_FALL) CLK;
    assign P = clk_rise & ~clk_fall;
endmodule
