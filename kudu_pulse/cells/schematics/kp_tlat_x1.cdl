* kp_tlat_x1: temporary (slice-boundary) latch: SSASPL core with buffered differential outputs for a long wire; sizes from docs/sizing.md
.SUBCKT kp_tlat_x1 D DB P Q QB VDD VSS
*.PININFO D:I DB:I P:I Q:O QB:O VDD:B VSS:B
* SSASPL core on internal storage nodes q_int/qb_int
MN1 foot P VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1
MN2 qb_int D foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN3 q_int DB foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN4 q_int qb_int VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP4 q_int qb_int VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN5 qb_int q_int VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP5 qb_int q_int VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* output buffers: Q = not qb_int, QB = not q_int
MN6 Q qb_int VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP6 Q qb_int VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN7 QB q_int VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP7 QB q_int VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ENDS
