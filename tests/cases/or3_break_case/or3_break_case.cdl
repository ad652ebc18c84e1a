* or3_break_case: footed domino OR3 with a PMOS keeper, Z = CLK & (A | B | C)
*
* KR = Wkeeper / Weval = 0.30u / 0.50u = 0.60
*
* A test input for the placement bound. Three evaluation devices and a two-finger footer leave
* four nets of odd degree in the NMOS row (DYN, N_FOOT, VSS and Z), so the row needs two
* diffusion chains and one break. The cell names no interchangeable pins, so the model has no
* ordering of A, B and C to help the proof.
*
.SUBCKT or3_break_case Z A B C CLK VDD VSS
*.PININFO A:I B:I C:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB DYN B N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNC DYN C N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=2
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=2
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
