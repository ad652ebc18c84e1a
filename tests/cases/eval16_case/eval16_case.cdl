* eval16_case: the evaluation network of the OR16 on its own, sixteen NMOS between DYN and N_FOOT
*
* A test input for the placement model. With no footer and no inverter the NMOS row holds
* exactly the sixteen interchangeable fingers, so sixteen slots fit them and fifteen do not.
*
.SUBCKT eval16_case A B C D E F G H I J K L M N O P VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I G:I H:I I:I J:I K:I L:I M:I N:I O:I P:I VDD:B VSS:B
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
.ENDS
