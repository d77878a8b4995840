* kp_cpg_w: clock-pulse generator, wide pulse: P = CLK and not(delayed CLK), delay = 3 long-L inverters (L=0.45u); sizes from docs/sizing.md
.SUBCKT kp_cpg_w CLK P VDD VSS
*.PININFO CLK:I P:O VDD:B VSS:B
* delay chain: clkdn = not(CLK) delayed by three long-channel inverters
MN1 dly1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.45u ng=1 m=1
MP1 dly1 CLK VDD VDD sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
MN2 dly2 dly1 VSS VSS sg13_lv_nmos w=0.30u l=0.45u ng=1 m=1
MP2 dly2 dly1 VDD VDD sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
MN3 clkdn dly2 VSS VSS sg13_lv_nmos w=0.30u l=0.45u ng=1 m=1
MP3 clkdn dly2 VDD VDD sg13_lv_pmos w=0.30u l=0.45u ng=1 m=1
* AND = NAND2 + inverter
MNA pb CLK nand_m VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MNB nand_m clkdn VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MPA pb CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MPB pb clkdn VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MNO P pb VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3 m=1
MPO P pb VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=3 m=1
.ENDS
