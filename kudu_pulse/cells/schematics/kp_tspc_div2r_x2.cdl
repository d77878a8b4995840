* kp_tspc_div2r_x2: TSPC divide-by-2 with active-low asynchronous reset RN (11T true single-phase clock flip-flop, internal QB fed back to D) with double-drive static Q/QB buffers; sizes from docs/sizing.md
.SUBCKT kp_tspc_div2r_x2 CLK RN Q QB VDD VSS
*.PININFO CLK:I RN:I Q:O QB:O VDD:B VSS:B
* stage 1: clocked-PMOS inverter of D=qbi, transparent while CLK=0
MP1 s1p qbi VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP2 stg1 CLK s1p VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN1 stg1 qbi VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* stage 2: precharged high while CLK=0, evaluates not(stg1) on CLK=1
MP3 stg2 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN2 stg2 stg1 s2n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN3 s2n CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* stage 3: clocked-NMOS inverter, qbi = not D after the rising edge;
* RN=0 pulls qbi high (Q=0) and cuts the pull-down stack (not ratioed)
MP4 qbi stg2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2 m=1
MPR qbi RN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN4 qbi stg2 s3n VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1
MN5 s3n CLK s3r VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1
MNR s3r RN VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1
* static output buffers
MN6 Q qbi VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=2 m=1
MP6 Q qbi VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2 m=1
MN7 QB Q VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=2 m=1
MP7 QB Q VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2 m=1
.ENDS
