`timescale 1ns / 1ps
// Behavioural model; supplies VDD/VSS are inout ports with no function
// (present on every kudu_pulse cell model so the port list equals the
// schematic pin list).
// kp_pdly: non-inverting pulse-interval delay, Y = A delayed by DELAY
// (typical-corner schematic number from docs/sizing.md, transport delay).
module kp_pdly #(
    parameter real DELAY = 0.424
) (
    input  wire A,
    output reg  Y,
    inout  wire VDD,
    inout  wire VSS
);
    always @(A) Y <= #(DELAY) A;
endmodule
