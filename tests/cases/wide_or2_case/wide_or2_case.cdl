* wide_or2_case: footed domino OR2 with a PMOS keeper, Z = CLK & (A | B)
*
* KR = Wkeeper / Weval = 0.93u / 0.93u = 1.00
*
* A test input for the floor, not a library cell, whose optimum is its floor. Every finger is
* 0.93u, wider than a column shared by gates of different nets allows, so only the CLK and the
* DYN gates of the two rows pair up. The pads then need one slot more than the NMOS row's single
* diffusion chain of four fingers, and the spare slots leave the router room.
*
.SUBCKT wide_or2_case Z A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.93u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.93u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNB DYN B N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=0.93u l=0.13u ng=1
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
.ENDS
