* ao22_standin_case: footed domino AO22 with a PMOS keeper, Z = CLK & (A1 & A2 | B1 & B2)
*
* KR = Wkeeper / Weval = 0.30u / 0.93u = 0.32
*
* A test input standing in for the plan's domino_ao22_fdl_1, not a library cell. It keeps the OR4's
* sizing and gives the placement model two series stacks, each with an inner node of its own.
*
.SUBCKT ao22_standin_case Z A1 A2 B1 B2 CLK VDD VSS
*.PININFO A1:I A2:I B1:I B2:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNA1 DYN A1 N_A VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNA2 N_A A2 N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNB1 DYN B1 N_B VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNB2 N_B B2 N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.86u l=0.13u ng=2
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=1.86u l=0.13u ng=2
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
