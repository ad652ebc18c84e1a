* or4_size_b: footed domino OR4 with a PMOS keeper, a sizing variant of domino_or4_fdl_1
*
* KR = Wkeeper / Weval = 0.30u / 0.93u = 0.32
*
.SUBCKT or4_size_b Z A B C D CLK VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNB DYN B N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNC DYN C N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MND DYN D N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.86u l=0.13u ng=2
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=1.86u l=0.13u ng=2
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
