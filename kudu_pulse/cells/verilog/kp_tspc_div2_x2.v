`timescale 1ns / 1ps
// Behavioural model; supplies VDD/VSS are inout ports with no function
// (present on every kudu_pulse cell model so the port list equals the
// schematic pin list).
// kp_tspc_div2_x2: TSPC divide-by-2: Q toggles on every CLK rising edge.
// No reset: the state starts unknown (as in silicon); a testbench may set
// the internal reg q by hierarchical assignment.
module kp_tspc_div2_x2 (
    input  wire CLK,
    output wire Q,
    output wire QB,
    inout  wire VDD,
    inout  wire VSS
);
    reg q;
    assign Q  = q;
    assign QB = ~q;
    always @(posedge CLK) q <= ~q;
endmodule
