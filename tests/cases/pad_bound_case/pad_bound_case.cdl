* pad_bound_case: footed domino buffer with a PMOS keeper, Z = CLK & A
*
* A test input for the gate pad bound (R12 of the design review), not a library cell. Every
* finger is 0.93u, wider than a split column allows (0.875u), so no column holds an NMOS and a
* PMOS gate of different nets. Each row is one diffusion chain of three fingers and needs three
* slots, but the NMOS gates A, CLK and DYN and the PMOS gates CLK, Z and DYN share only CLK and
* DYN, so the pads need 3 + 3 - 2 = 4 gate columns.
*
.SUBCKT pad_bound_case Z A CLK VDD VSS
*.PININFO A:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.93u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.93u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=0.93u l=0.13u ng=1
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
.ENDS
