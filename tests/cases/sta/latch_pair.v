// Two kp_plat_x1 in series, each on its own pulse: the smallest latch-to-latch path.
module latch_pair (input P1, input P2, input D, input DB, output Q2);
    wire q1, qb1, qb2;
    kp_plat_x1 u1 (.D(D), .DB(DB), .P(P1), .Q(q1), .QB(qb1));
    kp_plat_x1 u2 (.D(q1), .DB(qb1), .P(P2), .Q(Q2), .QB(qb2));
endmodule
