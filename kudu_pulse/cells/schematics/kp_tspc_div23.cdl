* kp_tspc_div23: TSPC divide-by-2/3 (two TSPC flip-flops, NOR/AND logic merged into the first stage), MC=1 divides by 3; sizes from docs/sizing.md
.SUBCKT kp_tspc_div23 CLK MC Q VDD VSS
*.PININFO CLK:I MC:I Q:O VDD:B VSS:B
* modulus control inverter
MNM mcb MC VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPM mcb MC VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* flip-flop A: D1 = qb1 AND (qb2 OR mcb) = not(Q1 OR (Q2 AND MC))
* stage 1: a_s1 = not D1 while CLK=0
MPA1 a_pu qb1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MPA2 a_pm qb2 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MPA3 a_pu mcb a_pm VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MPA4 a_s1 CLK a_pu VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MNA1 a_s1 qb1 a_nm VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNA2 a_nm qb2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNA3 a_nm mcb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* stage 2: precharged while CLK=0
MPA5 a_s2 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MNA5 a_s2 a_s1 a_s2n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNA6 a_s2n CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* stage 3: qb1 = not D1 after the rising edge
MPA7 qb1 a_s2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MNA7 qb1 a_s2 a_s3n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNA8 a_s3n CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* q1 = not qb1 (data input of flip-flop B)
MNQ1 q1 qb1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPQ1 q1 qb1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* flip-flop B: D2 = q1
MPB1 b_pu q1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MPB2 b_s1 CLK b_pu VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MNB1 b_s1 q1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPB3 b_s2 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MNB3 b_s2 b_s1 b_s2n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNB4 b_s2n CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MPB5 qb2 b_s2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MNB5 qb2 b_s2 b_s3n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNB6 b_s3n CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* output buffer Q = Q2 = not qb2
MNO Q qb2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPO Q qb2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
.ENDS
