`timescale 1ns / 1fs
// Behavioural model; supplies VDD/VSS are inout ports with no function
// (present on every kudu_pulse cell model so the port list equals the
// schematic pin list).
// kp_pdly: non-inverting pulse-interval delay: Y rises A_Y_RISE after A rises
// and falls A_Y_FALL after A falls, the typical Liberty's A -> Y cell_rise and
// cell_fall at 80 ps, 5 fF, which `make cells` writes here (1 fs precision, so
// the model keeps the Liberty's digits).  Transport delays; Y is the OR of A
// delayed each way, which gives each edge its own delay while the rise is the
// shorter (the Liberty's at both corners); a low pulse of A shorter than the
// difference does not reach Y.
module kp_pdly #(
    parameter real A_Y_RISE = 0.58254,
    parameter real A_Y_FALL = 0.67105
) (
    input  wire A,
    output wire Y,
    inout  wire VDD,
    inout  wire VSS
);
    reg a_rise, a_fall;         // A as it reaches Y's rising edge and Y's falling edge
    always @(A) a_rise <= #(A_Y_RISE) A;
    always @(A) a_fall <= #(A_Y_FALL) A;
    assign Y = a_rise | a_fall;
endmodule
