* kp_cntbit: TSPC counter bit, Q toggles on CLK rising when CI=1 (D = Q xor CI), CO = CI and Q, active-low asynchronous reset RN; sizes from docs/sizing.md
.SUBCKT kp_cntbit CLK CI CO Q RN VDD VSS
*.PININFO CLK:I CI:I CO:O Q:O RN:I VDD:B VSS:B
* carry-in inverter
MNC cib CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPC cib CI VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
* stage 1: stg1 = xnor(Q, CI) = not D while CLK=0
MP1 pu qbi xa VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP2 xa cib VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP3 pu Q xb VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP4 xb CI VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP5 stg1 CLK pu VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN1 stg1 Q xc VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN2 xc cib VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN3 stg1 qbi xd VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN4 xd CI VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* stage 2: precharged while CLK=0
MP6 stg2 CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN6 stg2 stg1 s2n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN7 s2n CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* stage 3 with reset: RN=0 pulls qbi high (Q=0) and cuts the pull-down
MP8 qbi stg2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MPR qbi RN VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN8 qbi stg2 s3n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN9 s3n CLK s3r VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNR s3r RN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* Q = not qbi
MNQ Q qbi VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPQ Q qbi VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* CO = nor(cib, qbi) = CI and Q
MPO1 com cib VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MPO2 CO qbi com VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MNO1 CO cib VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MNO2 CO qbi VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS
