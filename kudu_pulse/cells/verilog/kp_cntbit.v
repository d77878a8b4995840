`timescale 1ns / 1ps
// Behavioural model; supplies VDD/VSS are inout ports with no function
// (present on every kudu_pulse cell model so the port list equals the
// schematic pin list).
// kp_cntbit: counter bit.  Q toggles on CLK rising when CI=1 (Q <= Q ^ CI),
// CO = CI & Q, RN=0 forces Q=0 asynchronously.
// (Recovery: release RN while CLK=0, see docs/sizing.md.)
module kp_cntbit (
    input  wire CLK,
    input  wire CI,
    output wire CO,
    output wire Q,
    input  wire RN,
    inout  wire VDD,
    inout  wire VSS
);
    reg q;
    assign Q  = q;
    assign CO = CI & q;
    always @(posedge CLK or negedge RN)
        if (!RN) q <= 1'b0;
        else     q <= q ^ CI;
endmodule
