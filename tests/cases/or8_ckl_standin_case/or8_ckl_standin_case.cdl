* or8_ckl_standin_case: footed domino OR8 with a conditional keeper, Z = CLK & (A | ... | H)
*
* KR = (Wk1 + Wk2) / Weval = (0.30u + 0.50u) / 0.93u = 0.86
*
* A test input standing in for the plan's domino_or8_ckl_1, not a library cell. The small keeper K1
* holds DYN from the start of evaluate. The large keeper K2 takes its gate from KG, the NAND of DYN and
* CLKD, which is CLK through two inverters, so K2 comes on only once CLKD has risen with DYN still high.
*
.SUBCKT or8_ckl_standin_case Z A B C D E F G H CLK VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I G:I H:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPK1 DYN Z VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPK2 DYN KG VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNB DYN B N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNC DYN C N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MND DYN D N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNE DYN E N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNF DYN F N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNG DYN G N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNH DYN H N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.86u l=0.13u ng=2
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=1.86u l=0.13u ng=2
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPINV1 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNINV1 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPINV2 CLKD CLKB VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNINV2 CLKD CLKB VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPNAND1 KG CLKD VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPNAND2 KG DYN VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNNAND1 KG CLKD N_NAND VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNNAND2 N_NAND DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
