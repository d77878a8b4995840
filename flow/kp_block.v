// kp_block: the library's test block, a small design that uses every laid-out
// kudu_pulse row cell next to kit cells (sg13g2_stdcell), for OpenROAD.
//
// Shift register ("Low-Power and Area-Efficient Shift Register Using Digital
// Pulsed Latches", Section II.A, Figs. 5 and 6): N = 6 bits in
// two K = 3 sub-registers, each of K pulsed latches plus one temporary latch,
// clocked by K + 1 = 4 pulses fired in the reverse order of the latches:
//   pulse  tap                      latches
//   p_t    sclk                     a_t, b_t   (temporary latches, first)
//   p3     sclk + 1 kp_pdly         a_l3, b_l3
//   p2     sclk + 2 kp_pdly         a_l2, b_l2
//   p1     sclk + 3 kp_pdly         a_l1, b_l1 (last)
// Each pulse comes from its own generator (kp_cpg_w / kp_cpg_n) on a tap of the
// kp_pdly chain.  A latch is pulsed before the latch that feeds it, so inside a
// sub-register it takes its source's value of the previous sclk cycle; the first
// latch of sub-register b (b_l1, pulse p1) takes the temporary latch a_t of the
// same cycle (pulse p_t came first).  Data enter through a kit flip-flop (in_ff,
// its Q/Q_N give the latch's D/DB) and leave through one (out_ff):
//   dout after sclk rise n  =  din sampled at sclk rise n - 7.
//
// Clock divider: clk -> kp_tspc_div2r_x1 -> kp_tspc_div2r_x2 -> kp_tspc_div2_x1
// -> kp_tspc_div2_x2 -> kit flip-flop div_ff toggling: div_q = clk / 32.
// Counter: two counter bits on clk (cnt = cycles since reset, mod 4).
// Prescaler: divide-by-2/3 on clk, mc = 1 divides by 3.
//
// Every kudu_pulse cell is an instance written out one by one below, kept (keep
// here, dont_touch in the flow) and never inferred by synthesis.
`timescale 1ns / 1ps

module kp_block (
    input  wire       clk,     // fast clock: dividers, counter, prescaler
    input  wire       rst_n,   // active-low reset (release while clk = 0)
    input  wire       sclk,    // shift clock: the pulse generators
    input  wire       din,     // shift-register input
    input  wire       mc,      // prescaler: 1 = divide by 3, 0 = by 2
    output wire       dout,    // shift-register output
    output wire       div_q,   // clk / 32
    output wire       d23_q,   // clk / 2 or / 3
    output wire [1:0] cnt      // counter bits
);
    // ---- delayed pulses, reverse order -------------------------------------
    wire c1, c2, c3;              // sclk taps, one kp_pdly apart
    wire p_t, p3, p2, p1;         // the four pulses
    (* keep *) kp_pdly  dly1 (.A(sclk), .Y(c1));
    (* keep *) kp_pdly  dly2 (.A(c1),   .Y(c2));
    (* keep *) kp_pdly  dly3 (.A(c2),   .Y(c3));
    (* keep *) kp_cpg_w pg_t (.CLK(sclk), .P(p_t));
    (* keep *) kp_cpg_n pg_3 (.CLK(c1),   .P(p3));
    (* keep *) kp_cpg_w pg_2 (.CLK(c2),   .P(p2));
    (* keep *) kp_cpg_n pg_1 (.CLK(c3),   .P(p1));

    // ---- shift register ----------------------------------------------------
    wire s0, s0b;                 // registered input, differential
    wire a1, a1b, a2, a2b, a3, a3b, at, atb;
    wire b1, b1b, b2, b2b, b3, b3b, bt, btb;
    (* keep *) sg13g2_dfrbp_1 in_ff (.CLK(sclk), .D(din), .RESET_B(rst_n), .Q(s0), .Q_N(s0b));
    // sub-register a
    (* keep *) kp_plat_x1 a_l1 (.D(s0), .DB(s0b), .P(p1),  .Q(a1), .QB(a1b));
    (* keep *) kp_plat_x1 a_l2 (.D(a1), .DB(a1b), .P(p2),  .Q(a2), .QB(a2b));
    (* keep *) kp_plat_x2 a_l3 (.D(a2), .DB(a2b), .P(p3),  .Q(a3), .QB(a3b));
    (* keep *) kp_tlat_x1 a_t  (.D(a3), .DB(a3b), .P(p_t), .Q(at), .QB(atb));
    // sub-register b: its first latch takes a's temporary latch
    (* keep *) kp_plat_x2 b_l1 (.D(at), .DB(atb), .P(p1),  .Q(b1), .QB(b1b));
    (* keep *) kp_plat_x1 b_l2 (.D(b1), .DB(b1b), .P(p2),  .Q(b2), .QB(b2b));
    (* keep *) kp_plat_x1 b_l3 (.D(b2), .DB(b2b), .P(p3),  .Q(b3), .QB(b3b));
    (* keep *) kp_tlat_x1 b_t  (.D(b3), .DB(b3b), .P(p_t), .Q(bt), .QB(btb));
    (* keep *) sg13g2_dfrbp_1 out_ff (.CLK(sclk), .D(bt), .RESET_B(rst_n), .Q(dout), .Q_N());

    // ---- TSPC divider chain ------------------------------------------------
    wire d1, d2, d3, d4, d5b;
    (* keep *) kp_tspc_div2r_x1 div_1 (.CLK(clk), .RN(rst_n), .Q(d1), .QB());
    (* keep *) kp_tspc_div2r_x2 div_2 (.CLK(d1),  .RN(rst_n), .Q(d2), .QB());
    (* keep *) kp_tspc_div2_x1  div_3 (.CLK(d2),  .Q(d3), .QB());
    (* keep *) kp_tspc_div2_x2  div_4 (.CLK(d3),  .Q(d4), .QB());
    (* keep *) sg13g2_dfrbp_1   div_ff (.CLK(d4), .D(d5b), .RESET_B(rst_n), .Q(div_q), .Q_N(d5b));

    // ---- counter bits --------------------------------------------------------
    wire co0;
    (* keep *) kp_cntbit cnt_0 (.CLK(clk), .CI(1'b1), .CO(co0), .Q(cnt[0]), .RN(rst_n));
    (* keep *) kp_cntbit cnt_1 (.CLK(clk), .CI(co0),  .CO(),    .Q(cnt[1]), .RN(rst_n));

    // ---- divide-by-2/3 prescaler ----------------------------------------------
    (* keep *) kp_tspc_div23 d23 (.CLK(clk), .MC(mc), .Q(d23_q));
endmodule
