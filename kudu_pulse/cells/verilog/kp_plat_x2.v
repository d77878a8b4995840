`timescale 1ns / 1ps
// Behavioural model; supplies VDD/VSS are inout ports with no function
// (present on every kudu_pulse cell model so the port list equals the
// schematic pin list).
// kp_plat_x2: SSASPL pulsed latch, transparent while P=1.
// D=1,DB=0 writes Q=1; D=0,DB=1 writes Q=0; D=DB=0 leaves the state;
// D=DB=1 during the pulse pulls both sides low: the state is unknown.
module kp_plat_x2 (
    input  wire D,
    input  wire DB,
    input  wire P,
    output reg  Q,
    output wire QB,
    inout  wire VDD,
    inout  wire VSS
);
    assign QB = ~Q;
    always @* begin
        if (P === 1'b1) begin
            case ({D, DB})
                2'b10:   Q = 1'b1;
                2'b01:   Q = 1'b0;
                2'b00:   Q = Q;
                default: Q = 1'bx;
            endcase
        end else if (P !== 1'b0) begin
            if (!(({D, DB} == 2'b10 && Q === 1'b1) || ({D, DB} == 2'b01 && Q === 1'b0) || {D, DB} == 2'b00))
                Q = 1'bx;
        end
    end
endmodule
