* kp_pdly: pulse-interval delay (non-inverting, two long-L inverters L=0.7u plus two-inverter output buffer) spacing successive pulses of the chain; sizes from docs/sizing.md
.SUBCKT kp_pdly A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 dly1 A VSS VSS sg13_lv_nmos w=0.30u l=0.70u ng=1 m=1
MP1 dly1 A VDD VDD sg13_lv_pmos w=0.30u l=0.70u ng=1 m=1
MN2 dly2 dly1 VSS VSS sg13_lv_nmos w=0.30u l=0.70u ng=1 m=1
MP2 dly2 dly1 VDD VDD sg13_lv_pmos w=0.30u l=0.70u ng=1 m=1
MN3 yb dly2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3 yb dly2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN4 Y yb VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP4 Y yb VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ENDS
