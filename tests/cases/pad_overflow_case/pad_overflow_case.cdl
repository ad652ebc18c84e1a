* pad_overflow_case: a three-high NMOS stack and a three-high PMOS stack on DYN, six gate nets
*
* A test input whose gate pads cannot fit, not a library cell. Each stack alternates 0.50u,
* 0.93u and 0.50u fingers, and its inner nets join nothing else, so the fingers of a stack sit
* side by side and every narrow finger has a wide neighbour. No column can then be split, and the
* six gates need six columns. The pad bound counts the four narrow fingers as splits and gives
* three slots, so the model searches up to five and finds no placement.
*
.SUBCKT pad_overflow_case A B CLK D E F VDD VSS
*.PININFO A:I B:I CLK:I D:I E:I F:I VDD:B VSS:B
MNA DYN A S1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB S1 B N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNF N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPD T1 D VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPE T2 E T1 VDD sg13_lv_pmos m=1 w=0.93u l=0.13u ng=1
MPF DYN F T2 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
.ENDS
