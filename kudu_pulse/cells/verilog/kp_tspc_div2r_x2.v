`timescale 1ns / 1ps
// Behavioural model; supplies VDD/VSS are inout ports with no function
// (present on every kudu_pulse cell model so the port list equals the
// schematic pin list).
// kp_tspc_div2r_x2: TSPC divide-by-2 with active-low asynchronous reset:
// RN=0 forces Q=0; otherwise Q toggles on every CLK rising edge.
// (Recovery: release RN while CLK=0, see docs/sizing.md.)
module kp_tspc_div2r_x2 (
    input  wire CLK,
    input  wire RN,
    output wire Q,
    output wire QB,
    inout  wire VDD,
    inout  wire VSS
);
    reg q;
    assign Q  = q;
    assign QB = ~q;
    always @(posedge CLK or negedge RN)
        if (!RN) q <= 1'b0;
        else     q <= ~q;
endmodule
