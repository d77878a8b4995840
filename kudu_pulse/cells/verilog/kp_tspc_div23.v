`timescale 1ns / 1ps
// Behavioural model; supplies VDD/VSS are inout ports with no function
// (present on every kudu_pulse cell model so the port list equals the
// schematic pin list).
// kp_tspc_div23: TSPC divide-by-2/3.  Two flip-flops q1, q2:
//   q1 <= ~q1 & ~(q2 & MC);  q2 <= q1;  Q = q2.
// MC=0: Q has period 2 CLK; MC=1: period 3 CLK (high for one cycle).
// No reset: the state starts unknown; a testbench may set q1/q2.
module kp_tspc_div23 (
    input  wire CLK,
    input  wire MC,
    output wire Q,
    inout  wire VDD,
    inout  wire VSS
);
    reg q1, q2;
    assign Q = q2;
    always @(posedge CLK) begin
        q1 <= ~q1 & ~(q2 & MC);
        q2 <= q1;
    end
endmodule
