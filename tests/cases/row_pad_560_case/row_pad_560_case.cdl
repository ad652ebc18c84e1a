* row_pad_560_case: footed domino buffer with a PMOS keeper, Z = CLK & A
*
* KR = Wkeeper / Weval = 0.30u / 0.50u = 0.60
*
* A test input for a gate pad on the NMOS row level, not a library cell. Such a pad keeps the
* poly and contact rules to the diffusion only where the fingers of its own slot and of the two
* beside it are at most 0.56u wide. Here the footer MNFOOT is 0.56u and sits beside the pad of
* MNOUT. row_pad_565_case is the same cell with the footer 5 nm wider, which refuses the pad.
*
.SUBCKT row_pad_560_case Z A CLK VDD VSS
*.PININFO A:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=0.56u l=0.13u ng=1
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=0.93u l=0.13u ng=1
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
