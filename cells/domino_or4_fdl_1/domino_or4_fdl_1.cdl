* domino_or4_fdl_1: footed domino OR4 with a PMOS keeper, Z = CLK & (A | B | C | D)
*
* KR = Wkeeper / Weval = 0.30u / 0.93u = 0.32
*
* The rows keep two Metal1 levels in the channel and hold fingers of up to 0.935u in both rows, so
* each evaluation device is one finger of 0.93u, and the footer (1.86u) and the inverter PMOS (1.86u)
* are two fingers each. The inverter is skewed high, with a 0.50u NMOS, because Z only has to rise
* fast in evaluate, while its fall comes in precharge. The precharge stays at 0.50u and the keeper at 0.30u,
* the narrowest contacted finger.
*
* The sizing is variant or4_size_b of the study in doc/studies/or4_sizing, picked there on extracted
* netlists at both corners. Only it and or4_size_d, which has a 0.74u inverter NMOS, beat the rising
* edge of sg13g2_or4_1 at both corners, and or4_size_b does so by the wider margin. A single-finger
* footer fits 10 sites but slows the evaluate edge by 14 %, and a 0.50u keeper slows it by 7 to 9 %
* for about 0.05 V of noise gain that the cell does not need.
*
.SUBCKT domino_or4_fdl_1 Z A B C D CLK VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I Z:O VDD:B VSS:B
MPPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPKEEP DYN Z VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNA DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNB DYN B N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNC DYN C N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MND DYN D N_FOOT VSS sg13_lv_nmos m=1 w=0.93u l=0.13u ng=1
MNFOOT N_FOOT CLK VSS VSS sg13_lv_nmos m=1 w=1.86u l=0.13u ng=2
MPOUT Z DYN VDD VDD sg13_lv_pmos m=1 w=1.86u l=0.13u ng=2
MNOUT Z DYN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
