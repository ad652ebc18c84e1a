* strap_cut_case: footed domino buffer with a PMOS keeper, Z = CLK & A
*
* KR = Wkeeper / Weval = 0.30u / 0.93u = 0.32
*
* A test input for the routing resources of the NMOS row, not a library cell. MNA and MNFOOT are
* 0.93u, so the strap of N_FOOT between them may stop below the NMOS row level and leave that
* level to a wire of another net, as long as it crosses the inner track instead. MNOUT is 0.50u
* and its Z strap always crosses the inner track, which Z leaves by a jog where the row has no
* diffusion. The wide gates of A and CLK also give the jog checks pads to keep clear of.
*
.SUBCKT strap_cut_case Z A CLK VDD VSS
*.PININFO A:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=0.93u l=0.13u ng=1
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
