* or16_cmf_case: test input standing in for the plan's domino_or16_cmf_1, Z = CLK & (A | ... | P)
*
* KR = Wkeeper / Weval = 0.30u / 0.50u = 0.60
*
* This is the footed OR4 widened to sixteen evaluation devices, without the current-mirror
* devices M7 to M9, which wait for the CMFDL study. It gives the placement model the OR16's
* sixteen interchangeable devices in one NMOS row and is not a library cell.
*
.SUBCKT or16_cmf_case Z A B C D E F G H I J K L M N O P CLK VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I G:I H:I I:I J:I K:I L:I M:I N:I O:I P:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB DYN B N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNC DYN C N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MND DYN D N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNE DYN E N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNF DYN F N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNG DYN G N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNH DYN H N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNI DYN I N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNJ DYN J N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNK DYN K N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNL DYN L N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNM DYN M N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNN DYN N N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNO DYN O N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNP DYN P N_FOOT VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=2
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=2
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
