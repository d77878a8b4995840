* kp_plat_x1: 7T static differential sense-amplifier shared pulsed latch (SSASPL), D=1 writes Q=1 while P=1; sizes from docs/sizing.md
.SUBCKT kp_plat_x1 D DB P Q QB VDD VSS
*.PININFO D:I DB:I P:I Q:O QB:O VDD:B VSS:B
* clocked foot (gate P) shared by both write branches
MN1 foot P VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1
* write branches: D=1 pulls QB low, DB=1 pulls Q low
MN2 QB D foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN3 Q DB foot VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* cross-coupled storage inverters
MN4 Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP4 Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN5 QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP5 QB Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS
